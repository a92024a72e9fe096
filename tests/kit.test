package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] generators.tcl]

set pair {cell dp w 2 l 0.15 fingers 4 dummies 1 source shared}
set resistor {cell ra w 0.35 l 4 segments 2 legs 2}

test kit-1.1 {the diff pair generator refuses nokit and names it} -body {
    refused [generate diff_pair [list kit nokit {*}$pair]] {kit 'nokit'}
} -result 1

test kit-1.2 {the res array generator refuses nokit and names it} -body {
    refused [generate res_array [list kit nokit {*}$resistor]] {kit 'nokit'}
} -result 1

test kit-1.3 {a generator given no kit at all exits non-zero} -body {
    refused [generate diff_pair $pair] {missing parameter 'kit'}
} -result 1

test kit-2.1 {a finger width outside the table is refused} -body {
    refused [generate diff_pair [list kit sky130A {*}[dict replace $pair w 1.7]]] {not in the finger-width table}
} -result 1

test kit-2.2 {a width that is not a number is refused} -body {
    refused [generate diff_pair [list kit sky130A {*}[dict replace $pair w 2u]]] {not a number}
} -result 1

test kit-2.3 {an odd finger count is refused} -body {
    refused [generate diff_pair [list kit sky130A {*}[dict replace $pair fingers 3]]] {even finger count}
} -result 1

test kit-2.4 {an unknown source mode is refused} -body {
    refused [generate diff_pair [list kit sky130A {*}[dict replace $pair source both]]] {not one of}
} -result 1

test kit-2.5 {an unknown parameter is refused} -body {
    refused [generate diff_pair [list kit sky130A {*}$pair colour red]] {unknown parameter}
} -result 1

test kit-2.6 {a res_high_po width the kit lacks is refused} -body {
    refused [generate res_array [list kit sky130A {*}[dict replace $resistor w 0.5]]] {0.5}
} -result 1

test kit-2.7 {a garbled segment count is refused} -body {
    refused [generate res_array [list kit sky130A {*}[dict replace $resistor segments two]]] {segments}
} -result 1

test kit-3.1 {a good diff pair run exits 0 and writes GDS and netlist} -body {
    lassign [generate diff_pair [list kit sky130A {*}$pair]] status output
    list $status [file exists [file join $::folder gds dp.gds]] [file exists [file join $::folder spice dp.spice]]
} -result {0 1 1}

cleanupTests
