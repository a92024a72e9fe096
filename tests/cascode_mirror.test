package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] generators.tcl]

set mirror {cell cm type nfet w 2 l 0.5 ref 2 ratio 2 cw 2 cl 0.5 dummies 1 source shared}

proc run_mirror {params} {
    generate cascode_mirror [list kit sky130A {*}$params]
}

# refusals

test cascode_mirror-1.1 {nokit is refused and named} -body {
    refused [generate cascode_mirror [list kit nokit {*}$mirror]] {kit 'nokit'}
} -result 1

test cascode_mirror-1.2 {a garbled ratio is refused} -body {
    refused [run_mirror [dict replace $mirror ratio four]] {ratio = 'four' is not a whole number}
} -result 1

test cascode_mirror-1.3 {a garbled length is refused} -body {
    refused [run_mirror [dict replace $mirror l 0.5u]] {l = '0.5u' is not a number}
} -result 1

test cascode_mirror-1.4 {a ratio of zero is out of range} -body {
    refused [run_mirror [dict replace $mirror ratio 0]] {ratio = 0 is outside 1 to 16}
} -result 1

test cascode_mirror-1.5 {a cascode length past 8 um is out of range} -body {
    refused [run_mirror [dict replace $mirror cl 9]] {cl = 9 is outside 0.15 to 8}
} -result 1

test cascode_mirror-1.6 {a mirror width outside the table is refused} -body {
    refused [run_mirror [dict replace $mirror w 1.7]] {finger width 1.7 um of nfet_01v8 is not in the finger-width table}
} -result 1

test cascode_mirror-1.7 {a cascode width outside the table is refused} -body {
    refused [run_mirror [dict replace $mirror cw 2.2]] {finger width 2.2 um of nfet_01v8 is not in the finger-width table}
} -result 1

test cascode_mirror-1.8 {an nfet width that the pfet table lacks is refused for a pfet} -body {
    refused [run_mirror [dict replace $mirror type pfet w 1]] {finger width 1 um of pfet_01v8}
} -result 1

test cascode_mirror-1.9 {an unknown device type is refused} -body {
    refused [run_mirror [dict replace $mirror type lvt]] {type = 'lvt' is not one of: nfet, pfet}
} -result 1

test cascode_mirror-1.10 {a length off the 0.01 um grid is refused} -body {
    refused [run_mirror [dict replace $mirror l 0.505]] {not a multiple of 0.01 um}
} -result 1

test cascode_mirror-1.11 {a fractional reference count is refused} -body {
    refused [run_mirror [dict replace $mirror ref 1.5]] {ref = '1.5' is not a whole number}
} -result 1

test cascode_mirror-1.12 {a missing parameter is refused} -body {
    refused [run_mirror [dict remove $mirror dummies]] {missing parameter 'dummies'}
} -result 1

test cascode_mirror-1.13 {a garbled source is refused} -body {
    refused [run_mirror [dict replace $mirror source splits]] {source = 'splits' is not one of: shared, split}
} -result 1

test cascode_mirror-1.14 {a missing source is refused} -body {
    refused [run_mirror [dict remove $mirror source]] {missing parameter 'source'}
} -result 1

# good runs

test cascode_mirror-2.1 {an nfet run exits 0 and writes GDS and netlist} -body {
    lassign [run_mirror $mirror] status output
    list $status [file size [file join $::folder gds cm.gds]] [file exists [file join $::folder spice cm.spice]]
} -match glob -result {0 [1-9]* 1}

test cascode_mirror-2.2 {a pfet run with both counts odd exits 0 and writes GDS and netlist} -body {
    lassign [run_mirror [dict replace $mirror type pfet ref 1 ratio 1 cl 0.15]] status output
    list $status [file size [file join $::folder gds cm.gds]] [file exists [file join $::folder spice cm.spice]]
} -match glob -result {0 [1-9]* 1}

# the netlist's port list, then each device line's name and source node
proc source_nodes {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports]} {
        error "$path has no .subckt line"
    }
    set nodes {}
    foreach line [split $text \n] {
        if {[string match X* $line]} {
            lappend nodes [lindex $line 0] [lindex $line 3]
        }
    }
    return [list [string trim $ports] $nodes]
}

# fingers grouped by the source node they stand on
proc by_source {nodes} {
    set groups [dict create]
    dict for {name node} $nodes {
        dict lappend groups $node $name
    }
    return [lsort -stride 2 -index 0 $groups]
}

test cascode_mirror-2.3 {a split run exits 0 and writes GDS and a netlist with SO on exactly the output fingers} -body {
    lassign [run_mirror [dict replace $mirror ref 1 ratio 3 source split]] status output
    lassign [source_nodes [file join $::folder spice cm.spice]] ports nodes
    list $status [file size [file join $::folder gds cm.gds]] $ports [by_source $nodes]
} -match glob -result {0 [1-9]* {IN OUT VCAS S SO B} {B {XDUMMY1 XDUMMY2 XDUMMY3 XDUMMY4} S XMR1\
    SO {XMO1 XMO2 XMO3} inner_out {XCO1 XCO2 XCO3} inner_ref XCR1}}

test cascode_mirror-2.4 {a shared run keeps every mirror finger on S} -body {
    lassign [run_mirror [dict replace $mirror ref 1 ratio 3]] status output
    lassign [source_nodes [file join $::folder spice cm.spice]] ports nodes
    list $status $ports [by_source $nodes]
} -result {0 {IN OUT VCAS S B} {B {XDUMMY1 XDUMMY2 XDUMMY3 XDUMMY4} S {XMR1 XMO1 XMO2 XMO3}\
    inner_out {XCO1 XCO2 XCO3} inner_ref XCR1}}

test cascode_mirror-2.5 {a pfet split run with both counts odd exits 0 and writes GDS and netlist} -body {
    lassign [run_mirror [dict replace $mirror type pfet ref 1 ratio 1 cl 0.15 source split]] status output
    list $status [file size [file join $::folder gds cm.gds]] [lindex [source_nodes [file join $::folder spice cm.spice]] 0]
} -match glob -result {0 [1-9]* {IN OUT VCAS S SO B}}

# finger order

# The generator ends by running itself, so it is read into an interpreter
# of its own whose exit raises an error instead of leaving the test.
proc finger_order {ref ratio} {
    set child [interp create]
    $child eval {
        proc exit {code} { error "exit $code" }
        proc puts {args} {}
        set argv {}
    }
    catch {$child eval [list source [file join $::root layout cascode_mirror.tcl]]}
    set order [$child eval [list cascode_mirror::order $ref $ratio]]
    interp delete $child
    return $order
}

# counts of R and O, then each branch's mean place along the row
proc centroids {order} {
    set sums {R 0 O 0}
    set counts {R 0 O 0}
    set index 0
    foreach branch $order {
        dict incr sums $branch $index
        dict incr counts $branch
        incr index
    }
    return [list [dict get $counts R] [dict get $counts O] \
        [expr {double([dict get $sums R]) / [dict get $counts R]}] \
        [expr {double([dict get $sums O]) / [dict get $counts O]}]]
}

test cascode_mirror-3.1 {four to four is a palindrome with both centroids central} -body {
    list [finger_order 4 1] [centroids [finger_order 4 1]]
} -result {{O R O R R O R O} {4 4 3.5 3.5}}

test cascode_mirror-3.2 {two to eight puts the reference fingers in the middle of each half} -body {
    list [finger_order 2 4] [centroids [finger_order 2 4]]
} -result {{O O R O O O O R O O} {2 8 4.5 4.5}}

test cascode_mirror-3.3 {one to two puts the reference finger in the middle} -body {
    centroids [finger_order 1 2]
} -result {1 2 1.0 1.0}

test cascode_mirror-3.4 {both counts odd leave the centroids 1/(2 ref) + 1/(2 out) pitches apart} -body {
    list [finger_order 3 1] [centroids [finger_order 3 1]]
} -result {{O R R O R O} {3 3 2.3333333333333335 2.6666666666666665}}

test cascode_mirror-3.5 {one to one} -body {
    finger_order 1 1
} -result {R O}

cleanupTests
