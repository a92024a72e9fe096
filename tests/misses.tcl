# The list of known misses and its judgement against a tcltest report

namespace eval misses {}

# One miss a line, four fields split by " | ": the case's name, the figure
# it failed with (a number and a unit), the bound it failed, and the reason.
proc misses::read_list {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set misses {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set fields [lmap field [split [string map [list " | " \x1f] $line] \x1f] {string trim $field}]
        if {[llength $fields] != 4} {
            error "$path, line $number: [llength $fields] fields where 4 were expected (name | figure | bound | reason)"
        }
        lassign $fields name figure bound reason
        if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
            error "$path, line $number: '$name' is not a test name"
        }
        if {![regexp {^(\S+) (\S+)$} $figure -> value unit] || ![string is double -strict $value]
                || $value ne [string trim $value] || [string is double $unit]} {
            error "$path, line $number: the figure '$figure' is not a number and a unit"
        }
        if {![regexp {[0-9]} $bound]} {
            error "$path, line $number: the bound '$bound' holds no number"
        }
        if {$reason eq ""} {
            error "$path, line $number: no reason"
        }
        if {[dict exists $misses $name]} {
            error "$path, line $number: $name is listed twice"
        }
        dict set misses $name [dict create value $value unit $unit bound $bound reason $reason]
    }
    return $misses
}

# Every case of a report run with -verbose {body pass skip}, by outcome. A
# name that appears more than once is counted as often.
proc misses::cases {output} {
    set cases [dict create passed {} failed {} skipped {}]
    set counts {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            set outcome passed
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            set outcome failed
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: } $line -> name]} {
            set outcome skipped
        } else {
            continue
        }
        dict lappend cases $outcome $name
        dict incr counts $name
    }
    return [dict set cases counts $counts]
}

# The lines "figure: NAME VALUE UNIT" that the cases print
proc misses::figures {output} {
    set figures {}
    set garbled {}
    foreach line [split $output \n] {
        if {![string match "figure: *" $line]} {
            continue
        }
        if {![regexp {^figure: (\S+) (\S+) (\S+)$} $line -> name value unit] || ![string is double -strict $value]} {
            lappend garbled $line
            continue
        }
        dict lappend figures $name [list $value $unit]
    }
    return [dict create figures $figures garbled $garbled]
}

# The listed misses against the cases. Returns the lines to print, the
# problems that fail the run, and the failed cases that are not listed.
proc misses::judge {misses cases figures selected} {
    set lines {}
    set problems {}

    dict for {name count} [dict get $cases counts] {
        if {$count > 1} {
            lappend problems "the test name $name is used $count times"
        }
    }
    foreach line [dict get $figures garbled] {
        lappend problems "a garbled figure line: $line"
    }

    set failed [lsort -unique [dict get $cases failed]]
    set passed [dict get $cases passed]
    set skipped [dict get $cases skipped]
    dict for {name miss} $misses {
        if {$name in $failed} {
            set listed "[dict get $miss value] [dict get $miss unit]"
            if {![dict exists $figures figures $name]} {
                lappend problems "the listed miss $name printed no figure"
                continue
            }
            set printed [dict get $figures figures $name]
            if {[llength $printed] != 1} {
                lappend problems "the listed miss $name printed [llength $printed] figures"
                continue
            }
            lassign [lindex $printed 0] value unit
            if {$unit ne [dict get $miss unit]} {
                lappend problems "the listed miss $name printed its figure in $unit, listed in [dict get $miss unit]"
                continue
            }
            lappend lines "listed miss $name: $value $unit in this run, $listed when listed, bound [dict get $miss bound]"
        } elseif {$name in $passed} {
            lappend problems "the listed miss $name passes, so it comes off the list"
        } elseif {$name in $skipped || $selected} {
            lappend lines "listed miss $name: not run"
        } else {
            lappend problems "the listed miss $name has no test"
        }
    }
    set broken [lmap name $failed {expr {[dict exists $misses $name] ? [continue] : $name}}]
    return [dict create lines $lines problems $problems broken $broken]
}

# A case prints the figure that its miss is listed with
proc misses::figure {name value unit} {
    if {![string is double -strict $value]} {
        error "figure of $name: '$value' is not a number"
    }
    puts "figure: $name [format %.4g $value] $unit"
}

# Prints the figure of a comparison row and returns its verdict: ngspice
# less hand in dB for a row in dB, the ratio for a row with a band, and
# otherwise ngspice's departure from hand in per cent of hand.
proc misses::compared {name row} {
    foreach key {hand ngspice verdict} {
        if {![dict exists $row $key]} {
            error "figure of $name: the row has no $key"
        }
    }
    set hand [dict get $row hand]
    set simulated [dict get $row ngspice]
    if {[dict exists $row band]} {
        misses::figure $name [expr {double($simulated) / $hand}] ratio
    } elseif {[dict exists $row unit] && [dict get $row unit] eq "dB"} {
        misses::figure $name [expr {double($simulated) - $hand}] dB
    } else {
        misses::figure $name [expr {100.0 * ($simulated - $hand) / abs($hand)}] %
    }
    return [dict get $row verdict]
}
