package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] generators.tcl]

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

# port list and device count per model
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

cleanupTests
