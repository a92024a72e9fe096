package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] generators.tcl]
source [file join $root layout junctions.tcl]

proc netlist_of {generator params} {
    lassign [generate $generator [list kit sky130A cell case {*}$params] netlist_runs] status output
    if {$status ne "0"} {
        error "$generator exited $status: $output"
    }
    set channel [open [file join $::folder spice case.spice]]
    set text [read $channel]
    close $channel
    return $text
}

# port list and device count per model, and every fet with its junctions
proc summary {text} {
    set ports ""
    set counts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} {
            set ports [string trim $ports]
        } elseif {[regexp {^X\S+\s} $line]} {
            set model [lsearch -inline -glob $line sky130_fd_pr__*]
            if {$model eq ""} {
                error "device line without a kit model: $line"
            }
            if {[string match *fet_* $model] && !([regexp {\sw=(\S+)} $line -> w]
                    && [string match "* [hc::junctions $w]" $line])} {
                error "fet without the junctions of its width: $line"
            }
            dict incr counts $model
        } elseif {[regexp {\sm\s*=} $line]} {
            error "m= on a line: $line"
        }
    }
    return [list $ports $counts]
}

set channel [open [file join $root tests cases netlists.txt]]
set index 0
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq "" || [string match #* $line]} {
        continue
    }
    lassign $line generator params ports counts
    incr index
    test netlist-1.$index "$generator $params: port order and device count" -body {
        summary [netlist_of $generator $params]
    } -result [list $ports $counts]
}
close $channel

test netlist-2.1 {the summary refuses a device line that names no kit model} -body {
    summary ".subckt x A B\nX1 A B resistor_of_our_own\n.ends"
} -returnCodes error -match glob -result {device line without a kit model*}

test netlist-2.2 {the summary refuses a fet without junctions} -body {
    summary ".subckt x D G S B\nX1 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends"
} -returnCodes error -match glob -result {fet without the junctions of its width*}

test netlist-2.3 {the summary refuses a fet with the junctions of another width} -body {
    summary ".subckt x D G S B\nX1 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.15 [hc::junctions 5]\n.ends"
} -returnCodes error -match glob -result {fet without the junctions of its width*}

# junctions of one finger

test netlist-3.1 {a 2 um finger has the junctions that Magic extracts} -body {
    hc::junctions 2
} -result {ad=0.58 as=0.58 pd=4.58 ps=4.58}

test netlist-3.2 {a 5 um finger has the junctions that Magic extracts} -body {
    hc::junctions 5
} -result {ad=1.45 as=1.45 pd=10.58 ps=10.58}

foreach {index width} {3 2um 4 0 5 -2} {
    test netlist-3.$index "a finger width of '$width' fails" -body {
        hc::junctions $width
    } -returnCodes error -result "finger width '$width' is not a positive number"
}

proc file_text {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# one rule from the kit's ruleset lines, such as
# "dict set ruleset gate_to_diffcont 0.145"
proc ruleset_rule {text key} {
    set pattern [format {^[ \t]*dict set ruleset %s[ \t]+([^ \t]+)} $key]
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] == 0} {
        error "no ruleset line for $key"
    }
    if {[llength $found] > 2} {
        error "more than one ruleset line for $key"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "ruleset $key = '$value' is not a number"
    }
    return $value
}

proc diffusion_length {text} {
    expr {[ruleset_rule $text gate_to_diffcont] + [ruleset_rule $text contact_size] / 2.0 \
        + [ruleset_rule $text diff_surround]}
}

test netlist-3.6 {the diffusion length follows the kit's Magic ruleset} -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set length [diffusion_length [file_text [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tcl]]]
    list [format %.6g $length] [expr {abs($length - $hc::diffusion_length) < 1e-9}]
} -result {0.29 1}

set rules [join {
    "    dict set ruleset diff_surround    0.05      ;# Diffusion surrounds contact"
    "    dict set ruleset gate_to_diffcont 0.1"
    "    dict set ruleset contact_size     0.2"
} \n]\n

test netlist-3.7 {the ruleset reader sums a made-up ruleset} -body {
    format %.6g [diffusion_length $rules]
} -result 0.25

test netlist-3.8 {a ruleset without contact_size fails} -body {
    diffusion_length [string map {contact_size contact_width} $rules]
} -returnCodes error -result {no ruleset line for contact_size}

test netlist-3.9 {a garbled ruleset value fails} -body {
    diffusion_length [string map {0.1 0.1um} $rules]
} -returnCodes error -result {ruleset gate_to_diffcont = '0.1um' is not a number}

test netlist-3.10 {a ruleset with a rule given twice fails} -body {
    diffusion_length "$rules    dict set ruleset diff_surround 0.08\n"
} -returnCodes error -result {more than one ruleset line for diff_surround}

# junctions per net

# Per net, the drain area of every fet whose drain is on it plus the source
# area of every fet whose source is on it, and the perimeters the same way:
# net -> {area perimeter}. Magic names a terminal NET__labelNxtM, so the net
# is the name before "__".
proc junction_sums {path} {
    set text [file_text $path]
    regsub -all {\n\+} $text " " text
    set sums [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words name drain gate source body model
        if {![string match -nocase x* $name] || ![string match -nocase sky130_fd_pr__*fet_* $model]} {
            continue
        }
        set values [dict create]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            }
        }
        foreach key {ad as pd ps} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                error "[file tail $path]: $name has no $key"
            }
        }
        foreach {node area perimeter} [list $drain ad pd $source as ps] {
            regsub {__.*$} $node "" net
            if {![dict exists $sums $net]} {
                dict set sums $net {0 0}
            }
            lassign [dict get $sums $net] total_area total_perimeter
            dict set sums $net [list [expr {$total_area + [dict get $values $area]}] \
                [expr {$total_perimeter + [dict get $values $perimeter]}]]
        }
    }
    return $sums
}

proc rounded {sums} {
    dict map {net pair} $sums {lmap value $pair {format %.6g $value}}
}

set sums_folder [file join $root build netlist_runs sums]

test netlist-4.1 {junctions are summed per net, drain and source sides alike} -body {
    write_text [file join $sums_folder made_up.spice] [join {
        ".subckt made_up A B G S"
        "X1 A G S__label0xt1 S sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=4 w=1 l=0.15"
        "X2 S__label0xt2 G B S sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        "+ ad=0.5 as=0.25 pd=5 ps=6"
        "R1 A B 100"
        ".ends made_up"
    } \n]\n
    rounded [junction_sums [file join $sums_folder made_up.spice]]
} -result {A {1 3} S {2.5 9} B {0.25 6}}

test netlist-4.2 {a fet line without ad fails} -body {
    write_text [file join $sums_folder no_ad.spice] \
        ".subckt no_ad D G S B\nX1 D G S B sky130_fd_pr__nfet_01v8 as=0.58 pd=4.58 ps=4.58 w=2 l=0.15\n.ends no_ad\n"
    junction_sums [file join $sums_folder no_ad.spice]
} -returnCodes error -result {no_ad.spice: X1 has no ad}

test netlist-4.3 {a missing netlist fails} -body {
    junction_sums [file join $sums_folder missing.spice]
} -returnCodes error -match glob -result {no file at *missing.spice}

# The cell must have been drawn by make. Its extraction goes to a folder of
# our own, because signoff empties its --out folder first.
proc extraction_of {cell} {
    global root
    foreach path [list build/gds/$cell.gds build/spice/$cell.spice] {
        if {![file exists [file join $root $path]]} {
            error "no $path, run make first"
        }
    }
    set folder build/netlist_runs/extract
    file delete -force [file join $root $folder]
    set status [catch {
        exec sh -c {cd "$1" && shift && exec "$@"} sh $root signoff extract -j 1 signoff/primitives.toml $cell \
            --out $folder/out --to $folder/extracted 2>@1
    } output]
    set path [file join $root $folder extracted $cell.spice]
    if {$status || ![file exists $path]} {
        error "signoff extract of $cell failed: [string range $output end-600 end]"
    }
    return $path
}

# The extraction writes a dummy with drain and source on B with its area on
# one side only, so only the signal nets are compared.
test netlist-4.4 {the split f8 pair's junctions per signal net are within 3 % of its extraction} -body {
    set cell diff_pair_w2_f8_split
    set drawn [junction_sums [file join $root build spice $cell.spice]]
    set extracted [junction_sums [extraction_of $cell]]
    set misses {}
    foreach net {D1 D2 S1 S2} {
        lassign [dict get $drawn $net] area perimeter
        lassign [dict get $extracted $net] extracted_area extracted_perimeter
        puts [format "%s %s: area %.4g against %.4g um2 extracted, perimeter %.4g against %.4g um" \
            $cell $net $area $extracted_area $perimeter $extracted_perimeter]
        foreach {ours theirs what} [list $area $extracted_area area $perimeter $extracted_perimeter perimeter] {
            if {$ours <= 0 || abs($theirs - $ours) > 0.03 * $ours} {
                lappend misses "$net $what"
            }
        }
    }
    return $misses
} -result {}

cleanupTests
