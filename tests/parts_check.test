package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing parts_check.tcl]
set work [file join $root build parts_check test]
file delete -force $work
file mkdir $work

set table [sizing::table [file join $root layout sizes limiting_amp.tcl]]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc near {value expected {share 1e-6}} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# fF to two places, for comparing sums
proc femto {value} {
    format %.2f [expr {$value * 1e15}]
}

proc sides {share} {
    list [femto [dict get $share P]] [femto [dict get $share N]]
}

# made-up cells

set pair_cell {* pair_test, extracted by Magic
.subckt pair_test D1 D2 G1 G2 S B
X0 D1__a G1__a S__a B__a sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 D2__a G2__a S__a B__a sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Rw0 D1 D1__a 5.0
C0 B D1__a 1e-15
C1 B D2__a 2e-15
C2 D1__a D2__a 0.5e-15
C3 G1__a B 3e-15
C4 G2 B 4e-15
C5 G1__a G2__a 0.25e-15
.ends pair_test
}

# Leg 1 runs P1, a, b, N1 and leg 2 P2, c, d, N2, three segments each.
set load_cell {* load_test, extracted by Magic
.subckt load_test P1 N1 P2 N2 B
X0 P1__t0 a__t0 B__t1 sky130_fd_pr__res_high_po_2p85 l=2
X1 a b__t0 B sky130_fd_pr__res_high_po_2p85 l=2
X2 b N1__t0 B sky130_fd_pr__res_high_po_2p85 l=2
X3 P2 c B sky130_fd_pr__res_high_po_2p85 l=2
X4 c d B sky130_fd_pr__res_high_po_2p85 l=2
X5 d N2 B sky130_fd_pr__res_high_po_2p85 l=2
X6 B B B sky130_fd_pr__res_high_po_2p85 l=2
Rw0 a a__t0 3.0
C0 B a__t0 9e-15
C1 B b 18e-15
.ends load_test
}

set block {.subckt block_test INP INN OUTP OUTN VDD VSS
xs1 INP INN MIDP MIDN VDD VSS stage_test
xs2 MIDP MIDN OUTP OUTN VDD VSS stage_test
.ends block_test
.subckt stage_test INP INN OUTP OUTN VDD VSS
xload VDD OUTP VDD OUTN VSS load_test
xpair OUTN OUTP INP INN TAIL VSS pair_test
.ends stage_test
.subckt load_test P1 N1 P2 N2 B
XR1_1 P1 n1_1 B sky130_fd_pr__res_high_po_2p85 l=2
.ends load_test
.subckt pair_test D1 D2 G1 G2 S B
XA1 D1 G1 S B sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends pair_test
}

set cells [file join $work cells]
file mkdir $cells
write_file [file join $cells pair_test.spice] $pair_cell
write_file [file join $cells load_test.spice] $load_cell

set rails {VDD VSS}
set load_wiring {P1 VDD N1 OUTP P2 VDD N2 OUTN B VSS}

# net names

test net-piece {a piece is named for its net} -body {
    lmap piece {D1__label2xn2 net_4_48_7_96__a_896_1592t0 S2} {parts_check::net $piece}
} -result {D1 net_4_48_7_96 S2}

test ports {the ports come from the .subckt line} -body {
    parts_check::ports $pair_cell pair
} -result {name pair_test ports {D1 D2 G1 G2 S B}}

test ports-missing {a cell without a .subckt line fails} -body {
    parts_check::ports "* nothing\nC0 a b 1e-15\n" nothing
} -returnCodes error -result {nothing has no .subckt line}

# capacitors

test capacitors {every C line by its nets and value} -body {
    parts_check::capacitors "C0 B D1__a 1e-15\nRw0 D1 D1__a 5\nc1 D2__b B 2.5e-15\n" cell
} -result {{B D1 1e-15} {D2 B 2.5e-15}}

test capacitors-garbled-value {a capacitance that is not a number fails} -body {
    parts_check::capacitors "C0 B D1__a 1e-15\nC1 B D2__a 2e-15x\n" cell
} -returnCodes error -match glob -result {cell, line 2: capacitance*not a number}

test capacitors-garbled-nets {a C line without two nets fails} -body {
    parts_check::capacitors "C0 B 1e-15\n" cell
} -returnCodes error -match glob -result {*is not a capacitor between two nets}

test capacitors-negative {a negative capacitance fails} -body {
    parts_check::capacitors "C0 B D1 -1e-15\n" cell
} -returnCodes error -match glob -result {*below zero}

# legs of the load

test segments {resistor devices by their nets, no dummies, no transistors} -body {
    list [parts_check::segments $load_cell] [parts_check::segments $pair_cell]
} -result {{{P1 a} {a b} {b N1} {P2 c} {c d} {d N2}} {}}

test legs {each leg once, from port to port} -body {
    parts_check::legs [parts_check::segments $load_cell] {P1 N1 P2 N2 B}
} -result {{N1 b a P1} {N2 d c P2}}

test legs-branch {a net that joins three segments fails} -body {
    parts_check::legs {{P1 a} {a N1} {a N2}} {P1 N1 N2}
} -returnCodes error -result {net a joins 3 segments, not two}

test swings-held-rail {inner nets swing by their distance from the rail end} -body {
    set swings [parts_check::swings $load_wiring [parts_check::legs [parts_check::segments $load_cell] {P1 N1 P2 N2 B}] \
        {OUTP OUTN} $rails]
    lsort -stride 2 [dict map {net swing} $swings {format %.3f $swing}]
} -result {N1 1.000 N2 -1.000 a 0.333 b 0.667 c -0.333 d -0.667}

test swings-held-other-end {the same leg placed the other way round} -body {
    set swings [parts_check::swings {P1 OUTP N1 VDD P2 OUTN N2 VDD B VSS} \
        [parts_check::legs [parts_check::segments $load_cell] {P1 N1 P2 N2 B}] {OUTP OUTN} $rails]
    lsort -stride 2 [dict map {net swing} $swings {format %.3f $swing}]
} -result {P1 1.000 P2 -1.000 a 0.667 b 0.333 c -0.667 d -0.333}

test swings-not-a-load {a leg to a net other than a rail leaves its inner nets quiet} -body {
    parts_check::swings {P1 RFP N1 OUTP P2 RFN N2 OUTN B VSS} \
        [parts_check::legs [parts_check::segments $load_cell] {P1 N1 P2 N2 B}] {OUTP OUTN} $rails
} -result {N1 1.0 N2 -1.0}

# what each side sees

test seen-sides {unequal capacitors on the two sides, both ways round} -body {
    list [sides [parts_check::seen {{P 0 1e-15} {N 0 2e-15}} {P 1.0 N -1.0}]] \
        [sides [parts_check::seen {{P 0 2e-15} {N 0 1e-15}} {P 1.0 N -1.0}]]
} -result {{1.00 2.00} {2.00 1.00}}

test seen-across {a capacitor from P to N counts twice on each side} -body {
    sides [parts_check::seen {{P N 1e-15}} {P 1.0 N -1.0}]
} -result {2.00 2.00}

test seen-quiet {capacitors away from the node and within one net count nothing} -body {
    sides [parts_check::seen {{G 0 1e-15} {P P 3e-15}} {P 1.0 N -1.0}]
} -result {0.00 0.00}

# 9 fF at a third of the leg gives 1 fF and 18 fF at two thirds 8 fF, and
# the other way round 2 and 4.
test seen-leg {inner nets of a load count the square of their swing, both ways round} -body {
    set legs [parts_check::legs [parts_check::segments $load_cell] {P1 N1 P2 N2 B}]
    set swings [parts_check::swings $load_wiring $legs {OUTP OUTN} $rails]
    list [sides [parts_check::seen {{a B 9e-15} {b B 18e-15}} $swings]] \
        [sides [parts_check::seen {{a B 18e-15} {b B 9e-15}} $swings]]
} -result {{9.00 0.00} {6.00 0.00}}

test cell-share {a placed pair's drains on the node} -body {
    sides [parts_check::cell_share $cells pair_test {OUTN OUTP INP INN TAIL VSS} {OUTP OUTN} $rails]
} -result {3.00 2.00}

test cell-share-missing {a cell without its file fails} -body {
    parts_check::cell_share $cells pair_other {OUTN OUTP INP INN TAIL VSS} {OUTP OUTN} $rails
} -returnCodes error -match glob -result {no file *pair_other.spice}

test cell-share-ports {an instance with too few nets fails} -body {
    parts_check::cell_share $cells pair_test {OUTN OUTP INP INN TAIL} {OUTP OUTN} $rails
} -returnCodes error -result {pair_test has 6 ports and its instance 5 nets}

# the schematic

test placed {every primitive by its path, on the block's nets} -body {
    parts_check::placed [parts_check::subcircuits $block] block_test
} -result {{xs1.xload load_test {VDD MIDP VDD MIDN VSS}} {xs1.xpair pair_test {MIDN MIDP INP INN xs1.TAIL VSS}}\
 {xs2.xload load_test {VDD OUTP VDD OUTN VSS}} {xs2.xpair pair_test {OUTN OUTP MIDP MIDN xs2.TAIL VSS}}}

test placed-missing {a block that is not there fails} -body {
    parts_check::placed [parts_check::subcircuits $block] block_other
} -returnCodes error -result {no subcircuit block_other}

# MID: drains P 2 + 1 and N 1 + 1, the next gates P 3 + 0.5 and N 4 + 0.5,
# the load's leg P 9. OUT: drains as above and the load.
test node-share {the cells on each node, summed per side} -body {
    set placed [parts_check::placed [parts_check::subcircuits $block] block_test]
    set middle [parts_check::node_share $placed {MIDP MIDN} $cells $rails]
    set output [parts_check::node_share $placed {OUTP OUTN} $cells $rails]
    list [dict keys [dict get $middle cells]] [sides $middle] [dict keys [dict get $output cells]] [sides $output]
} -result {{xs1.xload xs1.xpair xs2.xpair} {15.50 6.50} {xs2.xload xs2.xpair} {12.00 2.00}}

test node-share-none {a node that no cell touches fails} -body {
    parts_check::node_share [parts_check::placed [parts_check::subcircuits $block] block_test] {XP XN} $cells $rails
} -returnCodes error -result {no cell on XP/XN}

test node-share-missing {a node whose cell has no file fails} -body {
    set folder [file join $work no_load]
    file mkdir $folder
    write_file [file join $folder pair_test.spice] $pair_cell
    parts_check::node_share [parts_check::placed [parts_check::subcircuits $block] block_test] {OUTP OUTN} $folder $rails
} -returnCodes error -match glob -result {no file *load_test.spice}

# the hand cascade

set small_table {
    stages {
        1 {pair {fingers 2} load {segments 3}}
        2 {pair {fingers 4} load {segments 3}}
        3 {pair {fingers 4} load {segments 3}}
        4 {pair {fingers 4} load {segments 3}}
        5 {pair {fingers 1} load {segments 2}}
    }
    loop {feedback {fingers 2}}
}
set small_probe [dict create capbd_fb 0.5e-15 cgdo_fb 0.5e-15]
foreach index {1 2 3 4 5} {
    foreach {name value} {capbd 1e-15 cgdo 1e-15 cgd 0 cgs 2e-15 cgso 2e-15 cgb 0.5e-15 cgbo 0.5e-15 res_end 1.5e-15 cs 1e-12 cn 0} {
        dict set small_probe ${name}_$index $value
    }
}
set small_stages [dict create]
foreach index {1 2 3 4 5} {
    dict set small_stages $index {factor 1.5 gain 3 load_ohm 1000 gds_ms 1e-9 rs_ohm 250 gm_ms 4}
}

test poles-none {with nothing added the poles are block_check's} -body {
    set ours [parts_check::poles $small_table $small_probe $small_stages {0 0 0 0 0}]
    set theirs [block_check::poles $small_table $small_probe $small_stages]
    lmap one $ours two $theirs {near $one $two}
} -result {1 1 1 1 1}

test poles-added {a node's own capacitance added again halves its pole alone} -body {
    set own [block_check::node_capacitance $small_table $small_probe $small_stages 2]
    set plain [parts_check::poles $small_table $small_probe $small_stages {0 0 0 0 0}]
    set loaded [parts_check::poles $small_table $small_probe $small_stages [list 0 $own 0 0 0]]
    lmap one $plain two $loaded {format %.4f [expr {$two / $one}]}
} -result {1.0000 0.5000 1.0000 1.0000 1.0000}

test poles-count {four added capacitances fail} -body {
    parts_check::poles $small_table $small_probe $small_stages {0 0 0 0}
} -returnCodes error -result {4 added capacitances, not 5}

test poles-garbled {a garbled added capacitance fails} -body {
    parts_check::poles $small_table $small_probe $small_stages {0 0 x 0 0}
} -returnCodes error -match glob -result {added capacitance of stage 3*not a number}

test hand-bandwidth {the degenerated cascade, and less of it with more capacitance} -body {
    set plain [parts_check::hand_bandwidth $small_table $small_probe $small_stages {0 0 0 0 0}]
    set theirs [block_check::degenerated_bandwidth [block_check::stage_responses $small_table $small_probe $small_stages \
        [block_check::poles $small_table $small_probe $small_stages]]]
    set loaded [parts_check::hand_bandwidth $small_table $small_probe $small_stages {10e-15 10e-15 10e-15 10e-15 10e-15}]
    list [near $plain $theirs] [expr {$loaded < 0.9 * $plain}]
} -result {1 1}

test estimate {the junction view's figure scaled by the hand ratio, both ways round} -body {
    list [parts_check::estimate 1000 400 800] [parts_check::estimate 1000 800 400]
} -result {500.0 2000.0}

test estimate-garbled {a garbled figure fails} -body {
    parts_check::estimate 1000 nan 800
} -returnCodes error -match glob -result {hand bandwidth with the added capacitance*not a number}

test parts-compare-bound {20 % off either way passes, a factor of two either way misses} -body {
    lmap simulated {600 400 1000 250} {dict get [block_check::compare x 500.0 $simulated $parts_check::tolerance] verdict}
} -result {pass pass miss miss}

test parts-tolerance-edges {the 30 %, just inside and just past, both sides} -body {
    lmap simulated {649.9 650.1 350.1 349.9} {dict get [block_check::compare x 500.0 $simulated $parts_check::tolerance] verdict}
} -result {pass miss pass miss}

# 100 fF on the P side: the N side may differ by under 5 fF either way
test parts-balance-edges {the 5 % between the two sides, just inside and just past, N above and below} -body {
    lmap negative {104.9e-15 105.1e-15 95.1e-15 94.9e-15} {parts_check::balanced 100e-15 $negative}
} -result {pass miss pass miss}

test parts-balance-floor {a side at or under 5 fF misses, however balanced} -body {
    list [parts_check::balanced 5.1e-15 5.1e-15] [parts_check::balanced 5e-15 5e-15] [parts_check::balanced 0 0]
} -result {pass miss miss}

test parts-balance-garbled {a garbled or missing side fails} -body {
    list [catch {parts_check::balanced 60e-15 x} one] $one [catch {parts_check::balanced {} 60e-15} two] $two
} -match glob -result {1 {added capacitance, N side*not a number} 1 {added capacitance, P side*not a number}}

test table-text {one line a node, fF, with each cell's mean} -body {
    set added [dict create 5 [dict create cells {xs5.xpair {P 4e-15 N 2e-15}} P 4e-15 N 2e-15]]
    lindex [split [parts_check::table_text $added] \n] end
} -result {OUT       4.00    2.00   xs5.xpair 3.00}

# the block at tt

proc measured {} {
    global table work measured_cache
    if {![info exists measured_cache]} {
        set measured_cache [parts_check::measure $table [file join [file dirname $work] block]]
    }
    return $measured_cache
}

test block-added {every stage output gains wiring capacitance, on both sides alike} -body {
    set added [dict get [measured] added]
    puts [parts_check::table_text $added]
    lmap index {1 2 3 4 5} {parts_check::balanced [dict get $added $index P] [dict get $added $index N]}
} -result {pass pass pass pass pass}

test block-bandwidth-tt {the parts view's bandwidth against the hand estimate} -body {
    set figures [measured]
    set row [dict get $figures row]
    puts [format "hand poles without and with the added capacitance (MHz): %s / %s" \
        [join [lmap pole [dict get $figures poles_without] {format %.0f $pole}] { }] \
        [join [lmap pole [dict get $figures poles_with] {format %.0f $pole}] { }]]
    puts [format "hand cascade %.1f MHz without, %.1f MHz with, ratio %.3f" [dict get $figures hand_without] \
        [dict get $figures hand_with] [expr {[dict get $figures hand_with] / [dict get $figures hand_without]}]]
    puts [format "junction view %.1f MHz, parts view %.1f MHz, estimate %.1f MHz, ngspice / hand %.3f, %s" \
        [dict get $figures junction bw_mhz] [dict get $figures parts bw_mhz] [dict get $row hand] \
        [expr {[dict get $row ngspice] / [dict get $row hand]}] [dict get $row bound]]
    dict get $row verdict
} -result pass

cleanupTests
