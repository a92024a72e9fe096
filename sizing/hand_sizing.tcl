#!/usr/bin/env tclsh
# Hand sizing of the limiting amplifier, set beside ngspice
#
#   tclsh sizing/hand_sizing.tcl ?-table PATH? ?-out FOLDER? ?-report FILE?
#
# Prints the notes' equations against their behavioural and one-stage
# decks, and the design's budget lines (headroom and tail margin, the
# five-stage cut, the bias and supply currents, the stage-1 noise line and
# the offset loop line) as Markdown tables. A row that disagrees or misses
# its bound is printed as a miss. The script fails only when a check cannot
# run.

set here [file dirname [file normalize [info script]]]
foreach part {spice netlist cut budget cascade degeneration ampm noise loop gbw} {
    source [file join $here $part.tcl]
}

namespace eval hand {
    variable corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

    # schematic targets, which leave room for the layout below the rows.
    # The parts view loses under 1.2 dB of gain, and the bandwidth target
    # holds with the wiring budget as well.
    variable gain_target 42
    variable bandwidth_target 1100
    variable supply_limit 6

    # Each stage's output is the next one's input, and must stay at or above
    # this at the slow corners with high resistance.
    variable headroom_floor 1.35
    variable headroom_corners {ss_cold ss_hot}
}

proc hand::row {name corner value unit limit verdict} {
    return [dict create name $name corner $corner value $value unit $unit limit $limit verdict $verdict]
}

proc hand::at_least {value bound} {
    expr {$value >= $bound ? "pass" : "miss"}
}

proc hand::at_most {value bound} {
    expr {$value <= $bound ? "pass" : "miss"}
}

# The cut at every corner: corner -> figures
proc hand::cuts {table folder} {
    variable corners
    set cuts [dict create]
    foreach corner $corners {
        dict set cuts $corner [cut::run $table $corner $folder]
    }
    return $cuts
}

# R1: each stage's output common mode and the least tail margin
proc hand::headroom {cuts} {
    variable headroom_floor
    variable headroom_corners
    set rows {}
    dict for {corner cut} $cuts {
        set levels [dict create]
        set margins [dict create]
        foreach index {1 2 3 4 5} {
            dict set levels "stage $index" [dict get $cut out_cm_$index]
            dict set margins "stage $index" [dict get $cut tail_margin_mv_$index]
        }
        lassign [sizing::extreme $levels least] stage level
        if {$corner in $headroom_corners} {
            lappend rows [hand::row "least output common mode ($stage)" $corner $level V \
                ">= $headroom_floor" [hand::at_least $level $headroom_floor]]
        } else {
            lappend rows [hand::row "least output common mode ($stage)" $corner $level V - reported]
        }
        lassign [sizing::extreme $margins least] stage margin
        lappend rows [hand::row "least tail V_DS - V_DSAT ($stage)" $corner $margin mV ">= 0" \
            [hand::at_least $margin 0]]
    }
    return $rows
}

# R2: the five-stage cut with its real tails and bias
proc hand::cut_lines {cuts} {
    variable gain_target
    variable bandwidth_target
    set rows {}
    set gains [dict create]
    set bandwidths [dict create]
    set budgets [dict create]
    dict for {corner cut} $cuts {
        dict set gains $corner [dict get $cut gain_db]
        dict set bandwidths $corner [dict get $cut bw_mhz]
        lappend rows [hand::row "gain at 100 MHz" $corner [dict get $cut gain_db] dB ">= $gain_target" \
            [hand::at_least [dict get $cut gain_db] $gain_target]]
        lappend rows [hand::row "bandwidth" $corner [dict get $cut bw_mhz] MHz ">= $bandwidth_target" \
            [hand::at_least [dict get $cut bw_mhz] $bandwidth_target]]
        lappend rows [hand::row "peaking" $corner [dict get $cut peaking_db] dB - reported]
        dict set budgets $corner [dict get $cut bw_budget_mhz]
        lappend rows [hand::row "bandwidth with the wiring budget" $corner [dict get $cut bw_budget_mhz] MHz \
            ">= $bandwidth_target" [hand::at_least [dict get $cut bw_budget_mhz] $bandwidth_target]]
        lappend rows [hand::row "peaking with the wiring budget" $corner [dict get $cut peaking_budget_db] dB - reported]
    }
    lassign [sizing::extreme $gains least] corner value
    lappend rows [hand::row "least gain" $corner $value dB ">= $gain_target" [hand::at_least $value $gain_target]]
    lassign [sizing::extreme $bandwidths least] corner value
    lappend rows [hand::row "least bandwidth" $corner $value MHz ">= $bandwidth_target" \
        [hand::at_least $value $bandwidth_target]]
    lassign [sizing::extreme $budgets least] corner value
    lappend rows [hand::row "least bandwidth with the wiring budget" $corner $value MHz ">= $bandwidth_target" \
        [hand::at_least $value $bandwidth_target]]
    return $rows
}

# the constant-gm current and the supply current
proc hand::current_lines {cuts} {
    variable supply_limit
    set rows {}
    set nominal [dict get $cuts tt bias_core_ua]
    set supplies [dict create]
    dict for {corner cut} $cuts {
        set core [dict get $cut bias_core_ua]
        lappend rows [hand::row "constant-gm core current" $corner $core uA - reported]
        lappend rows [hand::row "core current against tt" $corner [expr {$core / $nominal}] - - reported]
        set total [dict get $cut idd_ma]
        dict set supplies $corner $total
        lappend rows [hand::row "supply current" $corner $total mA "<= $supply_limit" \
            [hand::at_most $total $supply_limit]]
    }
    lassign [sizing::extreme $supplies greatest] corner value
    lappend rows [hand::row "largest supply current" $corner $value mA "<= $supply_limit" \
        [hand::at_most $value $supply_limit]]
    return $rows
}

# All rows: comparisons (hand against ngspice) and budget lines
proc hand::run {table folder} {
    variable corners
    file mkdir $folder
    set cuts [hand::cuts $table [file join $folder cut]]

    set comparisons {}
    foreach corner $corners {
        lassign [budget::rows $table $corner [file join $folder budget] [dict get $cuts $corner]] rows bias stages
        lappend comparisons {*}$rows
        if {$corner eq "tt"} {
            set design [hand::design $table $stages [dict get $cuts tt]]
        }
    }
    set sections [dict create]
    dict set sections cascade [cascade::rows $table [file join $folder cascade]]
    dict set sections degeneration [degeneration::rows $table [file join $folder degeneration]]
    dict set sections ampm [ampm::rows $table [file join $folder ampm]]
    dict set sections noise [noise::rows $table [file join $folder noise]]
    dict set sections loop [loop::rows $table [file join $folder loop]]
    dict set sections gbw [gbw::rows $table [file join $folder gbw]]
    dict set sections budget $comparisons

    dict set sections headroom [hand::headroom $cuts]
    dict set sections cut [hand::cut_lines $cuts]
    dict set sections currents [hand::current_lines $cuts]
    return [list $sections $cuts $design]
}

# The stages as sized, at tt: by hand, and gain and bandwidth in the cut
proc hand::design {table stages cut} {
    set text "| stage | pair fingers | half-tail (uA) | R_D (Ohm) | R_S (Ohm) | D | C_S (fF) |\
        gain by hand | gain in the cut | bandwidth in the cut (MHz) |\n"
    append text "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n"
    dict for {index line} $stages {
        set stage [dict get $table stages $index]
        set pair [dict get $stage pair]
        append text "| $index | [dict get $pair fingers] x [dict get $pair w] / [dict get $pair l] |\
            [format %.0f [dict get $line half_tail_ua]] | [format %.0f [dict get $line load_ohm]] |\
            [format %.1f [dict get $line rs_ohm]] | [format %.2f [dict get $line factor]] |\
            [format %.0f [expr {[degeneration::table_mim $stage] * 1e15}]] | [format %.2f [dict get $line gain]] |\
            [format %.2f [expr {pow(10, [dict get $cut stage_db_$index] / 20.0)}]] |\
            [format %.0f [dict get $cut stage_bw_mhz_$index]] |\n"
    }
    return $text
}

proc hand::number {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    if {$value == 0} {
        return 0
    }
    return [format %.4g $value]
}

# one Markdown table of rows, comparisons and budget lines apart
proc hand::table {rows} {
    set comparisons [lmap row $rows {expr {[dict exists $row hand] ? $row : [continue]}}]
    set lines [lmap row $rows {expr {[dict exists $row hand] ? [continue] : $row}}]
    set text ""
    if {[llength $comparisons]} {
        append text "| quantity | hand | ngspice | tolerance | result |\n| --- | --- | --- | --- | --- |\n"
        foreach row $comparisons {
            append text "| [dict get $row name] | [hand::number [dict get $row hand]] |\
                [hand::number [dict get $row ngspice]] | [format %g [expr {100 * [dict get $row tolerance]}]] % |\
                [dict get $row verdict] |\n"
        }
    }
    if {[llength $lines]} {
        if {$text ne ""} {
            append text "\n"
        }
        append text "| line | corner | value | unit | bound | result |\n| --- | --- | --- | --- | --- | --- |\n"
        foreach row $lines {
            append text "| [dict get $row name] | [dict get $row corner] | [hand::number [dict get $row value]] |\
                [dict get $row unit] | [dict get $row limit] | [dict get $row verdict] |\n"
        }
    }
    return $text
}

proc hand::report {sections design} {
    set text "## design at tt\n\n$design\n"
    dict for {name rows} $sections {
        append text "## $name\n\n[hand::table $rows]\n"
    }
    set misses {}
    dict for {name rows} $sections {
        foreach row $rows {
            if {[dict get $row verdict] eq "miss"} {
                lappend misses "$name: [dict get $row name][expr {[dict exists $row corner] && [dict get $row corner] ni {- ""} && ![string match *[dict get $row corner]* [dict get $row name]] ? ", [dict get $row corner]" : ""}]"
            }
        }
    }
    append text "misses: [llength $misses]\n"
    foreach miss $misses {
        append text "- $miss\n"
    }
    return $text
}

proc hand::main {arguments} {
    global here
    set options [sizing::options [dict create -table [file join [file dirname $here] layout sizes limiting_amp.tcl] \
        -out [file join [file dirname $here] build hand sizing] -report ""] $arguments]
    set table [sizing::table [dict get $options -table]]
    lassign [hand::run $table [file normalize [dict get $options -out]]] sections cuts design
    set text [hand::report $sections $design]
    puts -nonewline $text
    if {[dict get $options -report] ne ""} {
        set channel [open [dict get $options -report] w]
        puts -nonewline $channel $text
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hand::main $argv} message]} {
        puts stderr "hand_sizing: $message"
        exit 1
    }
}
