package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests misses.tcl]
set work [file join $root build hand sizing_test]
foreach part {spice netlist cut budget} {
    source [file join $root sizing $part.tcl]
}
namespace eval hand {}
source [file join $root sizing hand_sizing.tcl]
file mkdir $work

set table [sizing::table [file join $root layout sizes limiting_amp.tcl]]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc verdicts {rows} {
    lmap row $rows {dict get $row verdict}
}

# options

test options-given {a given option replaces its default, the others stay} -body {
    sizing::options {-out a -report ""} {-report r.md}
} -result {-out a -report r.md}

test options-unknown {an unknown option is refused} -body {
    sizing::options {-out a} {-outt b}
} -returnCodes error -result {unknown option -outt (known: -out)}

test options-odd {an option without its value is refused} -body {
    sizing::options {-out a} {-out}
} -returnCodes error -result {options come in pairs: -out}

# corner header

test header-files {the header loads the paired parameter and rescap files} -body {
    set text [sizing::header ss_cold]
    list [regexp {parameters_res_high\.spice} $text] [regexp {parameters_cap_high\.spice} $text] \
        [regexp {corners/ss\.spice} $text] [regexp {res_high__cap_high\.spice} $text] \
        [regexp {\.temp -40} $text] [regexp {\.lib} $text]
} -result {1 1 1 1 1 0}

test header-fast {the fast corner takes low resistance and capacitance} -body {
    set text [sizing::header ff_hot]
    list [regexp {parameters_res_low\.spice} $text] [regexp {res_low__cap_low__lin\.spice} $text] \
        [regexp {\.temp 125} $text]
} -result {1 1 1}

test header-unknown {an unknown corner is refused} -body {
    sizing::header ss_warm
} -returnCodes error -match glob -result {unknown corner 'ss_warm'*}

test header-rc {an unknown resistance corner is refused} -body {
    sizing::header tt medium
} -returnCodes error -match glob -result {unknown resistance*}

# The header of a run.sp that signoff writes, from a short signoff sim of the
# res bench, must load the same files in the same order.
proc signoff_includes {corner} {
    global root
    set status [catch {exec sh -c {cd "$1" && exec signoff sim signoff/primitives.toml res --corner "$2" --samples 0} \
        sh $root $corner 2>@1} output]
    if {$status} {
        error "signoff sim failed: [string range $output end-400 end]"
    }
    set path [file join $root build signoff primitives.sim.res spec res $corner run.sp]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [regexp -all -inline -line {^\.include \S+$} $text]
}

test header-signoff {the header loads what signoff's run.sp loads, at ss_cold and ff_hot} -body {
    set result {}
    foreach corner {ss_cold ff_hot} {
        set ours [regexp -all -inline -line {^\.include \S+$} [sizing::header $corner]]
        set theirs [lrange [signoff_includes $corner] 0 [expr {[llength $ours] - 1}]]
        lappend result [expr {$ours eq $theirs ? "same" : "differs: $ours vs $theirs"}]
    }
    set result
} -result {same same}

# One stage-1 load at ss_cold and ff_hot, from our own deck and from
# signoff sim, which must agree within 1 %.
proc load_deck {{cell 0}} {
    global table
    set text "* one stage-1 load leg at the corner\n"
    append text [sizing::res_leg load top 0 0 [dict get $table stages 1 load]]

    # signoff sim wants one of the configuration's cells in the deck
    if {$cell} {
        append text "Vcell cell 0 1\nXcell cell 0 cell 0 0 res_array_w2p85_l2_s4_k2\n"
    }
    append text "Vtop top 0 1\n.control\nop\nlet r_load = -1 / i(vtop)\necho \"r_load = \$&r_load\"\n.endc\n.end\n"
    return $text
}

proc signoff_load {corner} {
    global root
    file mkdir [file join $root build hand l1]
    write_file [file join $root build hand l1 load.sp] [load_deck 1]
    set status [catch {exec sh -c {cd "$1" && make -s build/gds/res_array_w2p85_l2_s4_k2.gds \
        && exec signoff sim tests/cases/l1_load.toml load --corner "$2" --schematic --samples 0} \
        sh $root $corner 2>@1} output]
    if {$status || ![regexp -line "^load $corner: r_load=(\\S+)" $output -> value]} {
        error "signoff sim gave no load resistance: [string range $output end-400 end]"
    }
    return $value
}

proc own_load {corner} {
    global work
    set deck [string map [list "* one stage-1 load leg at the corner\n" \
        "* one stage-1 load leg at the corner\n[sizing::header $corner]"] [load_deck]]
    sizing::value [sizing::run [file join $work l1_$corner] load $deck] r_load
}

foreach corner {ss_cold ff_hot} {
    test load-$corner "a stage-1 load at $corner agrees with signoff sim within 1 %" -body {
        set ours [own_load $corner]
        set theirs [signoff_load $corner]
        puts "stage-1 load at $corner: [format %.1f $ours] Ohm here, [format %.1f $theirs] Ohm from signoff sim"
        dict get [sizing::compare "stage-1 load" $theirs $ours 0.01] verdict
    } -result pass
}

# figures and comparisons

test value-missing {a figure missing from a log fails} -body {
    sizing::value "gain_db = 47\n" bw_mhz
} -returnCodes error -result {no value of bw_mhz in the log}

test value-garbled {a garbled figure fails} -body {
    sizing::value "bw_mhz = nan\n" bw_mhz
} -returnCodes error -match glob -result {*not a number}

test value-twice {a figure printed twice fails} -body {
    sizing::value "bw_mhz = 1\nbw_mhz = 2\n" bw_mhz
} -returnCodes error -match glob -result {*more than once}

test compare-edges {just inside and just past the tolerance, both sides} -body {
    list [dict get [sizing::compare x 100.0 109.99 0.1] verdict] [dict get [sizing::compare x 100.0 110.01 0.1] verdict] \
        [dict get [sizing::compare x 100.0 90.01 0.1] verdict] [dict get [sizing::compare x 100.0 89.99 0.1] verdict]
} -result {pass miss pass miss}

test compare-factor-sign {a factor of two and a swapped sign are misses} -body {
    list [dict get [sizing::compare x 1.0 2.0 0.15] verdict] [dict get [sizing::compare x 1.0 0.5 0.15] verdict] \
        [dict get [sizing::compare x 1.0 -1.0 0.15] verdict]
} -result {miss miss miss}

test compare-garbled {a garbled value fails} -body {
    sizing::compare x 1.0 nan 0.1
} -returnCodes error -match glob -result {*not a number}

test extreme-orders {the least and greatest corner, in both orders} -body {
    list [sizing::extreme {a 1 b 2}] [sizing::extreme {b 2 a 1}] \
        [sizing::extreme {a 1 b 2} greatest] [sizing::extreme {b 2 a 1} greatest]
} -result {{a 1} {a 1} {b 2} {b 2}}

test extreme-garbled {an empty or garbled set fails} -body {
    list [catch {sizing::extreme {}}] [catch {sizing::extreme {a x}}]
} -result {1 1}

test fill-left-over {a deck field without a value fails} -body {
    sizing::fill "{{header}}\n{{netlist}}" {header x}
} -returnCodes error -result {no value for the field netlist}

# size table

test table-missing {a missing table fails} -body {
    sizing::table [file join $work none.tcl]
} -returnCodes error -match glob -result {no size table*}

test table-garbled {a table entry that is not a number fails} -body {
    set text [string map {{fingers 16} {fingers sixteen}} \
        [read [set channel [open [file join $root layout sizes limiting_amp.tcl]]]]]
    close $channel
    write_file [file join $work garbled.tcl] $text
    sizing::table [file join $work garbled.tcl]
} -returnCodes error -match glob -result {stage 1 pair: fingers = 'sixteen'*}

test table-stage-missing {a table without stage 5 fails} -body {
    write_file [file join $work short.tcl] "namespace eval limiting_amp {variable stages {1 {} 2 {} 3 {} 4 {}}; variable bias {}; variable loop {}}"
    sizing::table [file join $work short.tcl]
} -returnCodes error -match glob -result {*the stages are 1 2 3 4, not 1 to 5}

test table-widths {every finger width, stages, bias and loop, is one of the table's} -body {
    source [file join $root layout finger_widths.tcl]
    set nfet [dict get $hc::finger_widths nfet_01v8]
    set pfet [dict get $hc::finger_widths pfet_01v8]
    set checks {}
    dict for {index stage} [dict get $table stages] {
        foreach {part key} {pair w tail w tail cw} {
            lappend checks "stage $index $part $key" [dict get $stage $part $key] $nfet
        }
    }
    set bias [dict get $table bias]
    foreach {part key widths} [list core w $nfet core cw $nfet vcasn w $nfet vcasn cw $nfet \
            vcasp w $pfet vcasp cw $pfet mirror w $pfet mirror cw $pfet feed w $pfet feed cw $pfet] {
        lappend checks "bias $part $key" [dict get $bias $part $key] $widths
    }
    set loop [dict get $table loop]
    foreach {part key} {sense w feedback w sense_tail w sense_tail cw feedback_tail w feedback_tail cw} {
        lappend checks "loop $part $key" [dict get $loop $part $key] $nfet
    }
    set bad {}
    foreach {what width widths} $checks {
        if {$width ni $widths} {
            lappend bad $what
        }
    }
    list [expr {[llength $checks] / 3}] $bad
} -setup {namespace eval hc {}} -result {31 {}}

# hand lines on fixed numbers

test cascade-equal {two equal poles give 0.644 of one} -body {
    format %.4f [expr {[budget::cascade_bandwidth {1000 1000}] / 1000.0}]
} -result 0.6436

test cascade-orders {unequal poles in both orders give one answer} -body {
    expr {abs([budget::cascade_bandwidth {1000 3000 2000}] - [budget::cascade_bandwidth {3000 2000 1000}]) < 1e-6}
} -result 1

test cascade-garbled {a missing or garbled stage bandwidth fails} -body {
    list [catch {budget::cascade_bandwidth {}}] [catch {budget::cascade_bandwidth {1000 x}}] \
        [catch {budget::cascade_bandwidth {1000 -5}}]
} -result {1 1 1}

test curve-garbled {a garbled, short or falling curve fails} -body {
    write_file [file join $work garbled.txt] "0.1 1e-9\n0.2 abc\n"
    set lines ""
    for {set step 0} {$step < 20} {incr step} {
        append lines "[expr {0.1 * $step}] [expr {1e-6 * (20 - $step)}]\n"
    }
    write_file [file join $work falling.txt] $lines
    write_file [file join $work short.txt] "0.1 1e-9\n0.2 2e-9\n"
    list [catch {budget::read_curve [file join $work garbled.txt]}] \
        [catch {budget::read_curve [file join $work falling.txt]}] \
        [catch {budget::read_curve [file join $work short.txt]}] \
        [catch {budget::read_curve [file join $work none.txt]}]
} -result {1 1 1 1}

test curve-lookup {interpolation both ways on a straight curve, and a current past the sweep} -body {
    set curve [list {0.0 0.1 0.2 0.3} {0.0 1e-6 2e-6 3e-6}]
    list [format %.3g [budget::current $curve 0.15]] [format %.3g [budget::vgs $curve 2.5e-6]] \
        [format %.3g [budget::gm $curve 0.15]] [catch {budget::vgs $curve 5e-6}]
} -result {1.5e-06 0.25 1e-05 1}

# In weak inversion I = I0 exp(V / (n V_T)), and the constant-gm core runs at
# n V_T ln(K) / R_B, with K the density ratio p n_core / n_ref. Here n V_T is
# 40 mV, and the pfet mirror gives the line p = 18/3 = 6 times the core
# current. Sixteen core fingers and nine reference fingers (two a stage for
# three stages, the loop's two tails and the core's own reference) give
# K = 6 * 16 / 9 = 10.67 and ln K = 2.367, so 1 kOhm gives 94.7 uA.
proc weak_curve {} {
    set voltages {}
    set currents {}
    for {set step 0} {$step <= 500} {incr step} {
        set v [expr {0.2 + 0.002 * $step}]
        lappend voltages $v
        lappend currents [expr {1e-9 * exp($v / 0.040)}]
    }
    return [list $voltages $currents]
}

proc weak_case {r_bias} {
    set curve [weak_curve]
    set stage {tail {w 5 l 0.5 ref 1 ratio 1 cw 5 cl 0.5}}
    set table [dict create stages [dict create 1 $stage 2 $stage 3 $stage] \
        loop [dict create sense_tail [dict get $stage tail] feedback_tail [dict get $stage tail]] \
        bias {core {w 5 l 0.5 ref 1 ratio 16 cw 5 cl 0.5} mirror {ref 2 ratio 9} feed {ref 1 ratio 1}
            vcasn {ratio 1} resistor {legs 2} startup {legs 1}}]
    set data [dict create r [dict create resistor [expr {$r_bias / 2}] startup 1e15]]
    foreach key [list [budget::key n 5 0.5] [budget::key raised 5 0.5]] {
        dict set data curve $key $curve
    }
    return [budget::bias $table $data]
}

test bias-weak {the hand bias meets n V_T ln K / R_B} -body {
    format %.1f [expr {[dict get [weak_case 1000.0] core] * 1e6}]
} -result 94.7

test bias-resistor {twice the resistor gives half the current} -body {
    format %.3f [expr {[dict get [weak_case 1000.0] core] / [dict get [weak_case 2000.0] core]}]
} -result 2.000

# budget lines on fixed numbers

proc cut_case {args} {
    set cut [dict create gain_db 46 bw_mhz 1200 peaking_db 0.1 bw_budget_mhz 1150 peaking_budget_db 0 \
        bias_core_ua 30 idd_ma 3.6]
    foreach index {1 2 3 4 5} {
        dict set cut out_cm_$index 1.4
        dict set cut tail_margin_mv_$index 50
    }
    return [dict merge $cut $args]
}

test headroom-edge {just past the common-mode floor and the tail margin} -body {
    set cuts [dict create ss_cold [cut_case out_cm_3 1.3499 tail_margin_mv_2 -0.01] \
        ss_hot [cut_case out_cm_4 1.35] ff_hot [cut_case out_cm_1 1.2 tail_margin_mv_5 0]]
    lmap row [hand::headroom $cuts] {list [dict get $row name] [dict get $row verdict]}
} -result {{{least output common mode (stage 3)} miss} {{least tail V_DS - V_DSAT (stage 2)} miss} {{least output common mode (stage 4)} pass} {{least tail V_DS - V_DSAT (stage 1)} pass} {{least output common mode (stage 1)} reported} {{least tail V_DS - V_DSAT (stage 5)} pass}}

test cut-edges {just past the gain and bandwidth targets} -body {
    set cuts [dict create ss_cold [cut_case bw_mhz 1099.9] ff_hot [cut_case gain_db 41.99 bw_budget_mhz 1099.9]]
    verdicts [hand::cut_lines $cuts]
} -result {pass miss reported pass reported miss pass reported miss reported miss miss miss}

test cut-edges-inside {on the gain and bandwidth targets} -body {
    set cuts [dict create ss_cold [cut_case bw_mhz 1100] ff_hot [cut_case gain_db 42 bw_budget_mhz 1100]]
    lsort -unique [verdicts [hand::cut_lines $cuts]]
} -result {pass reported}

test cut-orders {the least gain and bandwidth, in both orders} -body {
    set one [dict create a [cut_case gain_db 45 bw_mhz 1300 bw_budget_mhz 1100] b [cut_case gain_db 47 bw_mhz 1150]]
    set two [dict create b [cut_case gain_db 47 bw_mhz 1150] a [cut_case gain_db 45 bw_mhz 1300 bw_budget_mhz 1100]]
    lmap cuts [list $one $two] {
        lmap row [lrange [hand::cut_lines $cuts] end-2 end] {dict get $row corner}
    }
} -result {{a b a} {a b a}}

test supply-edge {just past the supply current, and the largest corner in both orders} -body {
    set rows [hand::current_lines [dict create tt [cut_case idd_ma 3.5] ff_hot [cut_case idd_ma 6.01]]]
    set swapped [hand::current_lines [dict create ff_hot [cut_case idd_ma 6.01] tt [cut_case idd_ma 3.5]]]
    set inside [hand::current_lines [dict create tt [cut_case idd_ma 3.5] ff_hot [cut_case idd_ma 6.0]]]
    list [dict get [lindex $rows end] corner] [dict get [lindex $rows end] verdict] \
        [dict get [lindex $swapped end] corner] [dict get [lindex $inside end] verdict]
} -result {ff_hot miss ff_hot pass}

test supply-garbled {a corner without its supply current fails} -body {
    hand::current_lines [dict create tt [dict remove [cut_case] idd_ma]]
} -returnCodes error -match glob -result {*not known*}

# the five-stage cut at every corner

set cuts [hand::cuts $table [file join $work cut]]

test cut-runs {the cut runs at every corner} -body {
    dict keys $cuts
} -result {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

test cut-gain {at least 42 dB at every corner, ff_hot included} -body {
    lmap row [hand::cut_lines $cuts] {
        expr {[string match gain* [dict get $row name]] && [dict get $row verdict] ne "pass" ? [dict get $row corner] : [continue]}
    }
} -result {}

test cut-bandwidth {at least 1.1 GHz at every corner, with the wiring budget too} -body {
    lmap row [hand::cut_lines $cuts] {
        expr {[string match bandwidth* [dict get $row name]] && [dict get $row verdict] ne "pass" ? [dict get $row corner] : [continue]}
    }
} -result {}

test cut-tail-margin {every tail keeps V_DS above V_DSAT at every corner} -body {
    lmap row [hand::headroom $cuts] {
        expr {[string match *tail* [dict get $row name]] && [dict get $row verdict] ne "pass" ? [dict get $row corner] : [continue]}
    }
} -result {}

foreach corner {ss_cold ss_hot} {
    test cut-headroom-$corner "every stage output stays at or above 1.35 V at $corner" -body {
        lmap row [hand::headroom [dict create $corner [dict get $cuts $corner]]] {
            expr {[string match *common* [dict get $row name]] ? [dict get $row verdict] : [continue]}
        }
    } -result pass
}

# hand against the cut

foreach corner {tt ss_cold ff_hot} {
    lassign [budget::rows $table $corner [file join $work budget] [dict get $cuts $corner]] rows
    foreach row $rows {
        set name [string trim [regsub -all {[^a-z0-9]+} [string tolower [dict get $row name]] -] -]
        test budget-$name "[dict get $row name]: hand within [dict get $row tolerance] of ngspice" \
            -body [list misses::compared budget-$name $row] -result pass
    }
}

cleanupTests
