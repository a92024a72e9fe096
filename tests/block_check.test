package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests misses.tcl]
set work [file join $root build hand block_check_test]
foreach part {spice netlist cut budget noise block_check} {
    source [file join $root sizing $part.tcl]
}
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

# synthetic inputs

# dec 50 from 1 kHz to 10 GHz, a complex value per point from a script
proc sweep {script} {
    set rows {}
    for {set step 0} {$step <= 350} {incr step} {
        set frequency [expr {1e3 * 10 ** ($step / 50.0)}]
        lappend rows [list $frequency {*}[apply [list f $script] $frequency]]
    }
    return $rows
}

# Stage 1 and 5 by hand in the capacitance case below:
#   stage 1: own 2 x (1 + 2 + 0) = 6, leg 2 x 3 x 1.5 / 3 = 3,
#            next 4 x (4 / 2 + 1 x (1 + 3) + 1) = 28, feedback 2 x (0.5 + 0.5) = 2,
#            39 fF in all
#   stage 5: own 1 x (1 + 1 + 0) = 2, leg 2 x 2 x 3 / 3 = 4, load 200, 206 fF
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
    dict set small_probe capbd_$index 1e-15
    dict set small_probe cgdo_$index [expr {$index == 1 ? 2e-15 : 1e-15}]
    dict set small_probe cgd_$index 0
    dict set small_probe cgs_$index 2e-15
    dict set small_probe cgso_$index 2e-15
    dict set small_probe cgb_$index 0.5e-15
    dict set small_probe cgbo_$index 0.5e-15
    dict set small_probe res_end_$index [expr {$index == 5 ? 3e-15 : 1.5e-15}]
    dict set small_probe cn_$index 0
}
set small_stages [dict create]
foreach index {1 2 3 4 5} {
    dict set small_stages $index {factor 2 gain 3 load_ohm 1000 gds_ms 1e-9 rs_ohm 250 gm_ms 4}
}

# bench parts

test bench-parts {the ac bench splits into its title, circuit and body} -body {
    set parts [block_check::bench_parts]
    list [string match ac:* [dict get $parts title]] [regexp {\.control} [dict get $parts circuit]] \
        [regexp {Xdut .* limiting_amp} [dict get $parts circuit]] [regexp {\.control} [dict get $parts body]]
} -result {1 0 1 1}

test bench-no-title {a deck that begins with a dot line fails} -body {
    write_file [file join $work notitle.sp] ".include x\n.control\n.endc\n.end\n"
    block_check::bench_parts [file join $work notitle.sp]
} -returnCodes error -match glob -result {*title line}

test bench-no-control {a deck without .control fails} -body {
    write_file [file join $work nocontrol.sp] "* title\nR1 a 0 1\n.end\n"
    block_check::bench_parts [file join $work nocontrol.sp]
} -returnCodes error -match glob -result {*no .control*}

test bench-missing {a missing deck fails} -body {
    block_check::bench_parts [file join $work nowhere.sp]
} -returnCodes error -match glob -result {no file*}

test ac-header {the corner header file holds the corner's models and temperature} -body {
    set header [sizing::read_text [block_check::header_file ss_cold [file join $work header]]]
    list [regexp {parameters_res_high\.spice} $header] [regexp {\.temp -40} $header]
} -result {1 1}

# the bench's differential sweep alone

test block-dm-bench {the bench's set-up lines and its ac_dm.txt sweep, nothing else} -body {
    set deck [block_check::dm_bench]
    set control [string range $deck [string first .control $deck] end]
    list [string match ac:* $deck] [regexp {\nXdut .* limiting_amp\n} $deck] [regexp -line {^option gminsteps=0$} $deck] \
        [regexp -all -line -nocase {^\s*(op|ac|noise|alter)\s} $control] [regexp -line {^ac dec 20 1e3 1e10$} $deck] \
        [regexp -all -line {^wrdata } $deck] [regexp -line {^wrdata ac_dm\.txt out$} $deck] [string match *\n.endc\n.end\n $deck]
} -result {1 1 1 1 1 1 1 1}

test block-dm-bench-no-sweep {a bench that writes no ac_dm.txt fails} -body {
    write_file [file join $work nodm.sp] "* title\nR1 a 0 1\n.control\nop\nac dec 20 1e3 1e10\nwrdata ac_dd.txt out\n.endc\n.end\n"
    block_check::dm_bench [file join $work nodm.sp]
} -returnCodes error -match glob -result {*writes no ac_dm.txt}

test block-dm-bench-no-ac {a bench whose ac_dm.txt comes from no ac analysis fails} -body {
    write_file [file join $work noac.sp] "* title\nR1 a 0 1\n.control\nop\nwrdata ac_dm.txt out\n.endc\n.end\n"
    block_check::dm_bench [file join $work noac.sp]
} -returnCodes error -match glob -result {*no ac analysis before*}

test block-dm-bench-altered {a bench that alters the circuit before the sweep fails} -body {
    write_file [file join $work altered.sp] "* title\nR1 a 0 1\n.control\nalter r1 = 2\nac dec 20 1e3 1e10\nwrdata ac_dm.txt out\n.endc\n.end\n"
    block_check::dm_bench [file join $work altered.sp]
} -returnCodes error -match glob -result {*'alter r1 = 2' comes before*}

# planted imbalance

# R = 100 + 200 l a segment: 500 at l = 2, 300 at l = 1, and 495 at l = 1.975
test planted-length {the planted length takes the leg down by the share} -body {
    set length [block_check::planted_length 2.0 500.0 300.0 0.01]
    list [near $length 1.975] [near [expr {100 + 200 * $length}] 495.0]
} -result {1 1}

test planted-length-order {a half-length leg that is not below the full one fails} -body {
    block_check::planted_length 2.0 300.0 500.0 0.01
} -returnCodes error -match glob -result {*not below*}

test planted-length-garbled {a garbled resistance fails} -body {
    block_check::planted_length 2.0 nan 300.0 0.01
} -returnCodes error -match glob -result {*not a number}

set cells {.subckt la_stage1 INP INN OUTP OUTN VDD VSS VBN VCASN
xload VDD OUTP VDD OUTN VSS res_array_test
.ends
.subckt res_array_test P1 N1 P2 N2 B
XR1_1 P1 n1_1 B sky130_fd_pr__res_high_po_2p85 l=2.05
XR1_2 n1_1 N1 B sky130_fd_pr__res_high_po_2p85 l=2.05
XR2_1 P2 n2_1 B sky130_fd_pr__res_high_po_2p85 l=2.05
XR2_2 n2_1 N2 B sky130_fd_pr__res_high_po_2p85 l=2.05
.ends res_array_test}

test plant-leg {only the segments of leg 1 change} -body {
    set text [block_check::plant $cells res_array_test 1 2.0169]
    list [regexp -all {l=2\.0169} $text] [regexp -all {l=2\.05} $text] \
        [regexp -line {^XR2_1 .* l=2\.05$} $text]
} -result {2 2 1}

test plant-no-cell {a cell that is not there fails} -body {
    block_check::plant $cells res_array_other 1 2.0
} -returnCodes error -match glob -result {no segment*}

test plant-no-length {a segment without a length fails} -body {
    block_check::plant [string map {{n1_1 N1 B sky130_fd_pr__res_high_po_2p85 l=2.05} {n1_1 N1 B sky130_fd_pr__res_high_po_2p85}} $cells] \
        res_array_test 1 2.0
} -returnCodes error -match glob -result {*no length*}

test load-cell {the stage's load cell is found} -body {
    block_check::load_cell $cells la_stage1
} -result res_array_test

test load-cell-missing {a stage without a load fails} -body {
    block_check::load_cell $cells la_stage2
} -returnCodes error -result {no load cell in la_stage2}

# sweeps

test sweep-read {a wrdata file reads back} -body {
    set path [file join $work sweep.txt]
    write_file $path [join [lmap row [sweep {list 2.0 0.0}] {join $row " "}] \n]
    set rows [block_check::read_sweep $path 3]
    list [llength $rows] [block_check::magnitude_at $rows 1e8]
} -result {351 2.0}

test sweep-garbled {a garbled line fails} -body {
    set path [file join $work garbled.txt]
    write_file $path "[join [lmap row [sweep {list 2.0 0.0}] {join $row " "}] \n]\n1e11 2.0 x\n"
    block_check::read_sweep $path 3
} -returnCodes error -match glob -result {*not a number}

test sweep-columns {a line with the wrong column count fails} -body {
    set path [file join $work columns.txt]
    write_file $path [join [lmap row [sweep {list 2.0 0.0}] {join $row " "}] \n]
    block_check::read_sweep $path 2
} -returnCodes error -match glob -result {*3 columns where 2 were expected}

test sweep-order {a frequency that does not rise fails} -body {
    set path [file join $work order.txt]
    write_file $path "[join [lmap row [sweep {list 2.0 0.0}] {join $row " "}] \n]\n1e3 2.0 0.0\n"
    block_check::read_sweep $path 3
} -returnCodes error -match glob -result {*does not rise*}

test sweep-short {a sweep of a few points fails} -body {
    set path [file join $work short.txt]
    write_file $path "1e3 1 0\n1e4 1 0\n"
    block_check::read_sweep $path 3
} -returnCodes error -match glob -result {*holds 2 rows}

test magnitude-off-grid {a frequency off the grid fails} -body {
    block_check::magnitude_at [sweep {list 1.0 0.0}] 1.5e8
} -returnCodes error -result {no point at 1.5e8 Hz}

# PSRR readings

test least-ratio-low-end {the least ratio at the low end of the band} -body {
    set dm [sweep {list 100.0 0.0}]
    set dd [sweep {list [expr {$f < 1e4 ? 1.0 : 0.1}] 0.0}]
    block_check::least_ratio_db $dm $dd 1e3 1e8
} -result 40.0

test least-ratio-high-end {the least ratio at the high end of the band} -body {
    set dm [sweep {list 100.0 0.0}]
    set dd [sweep {list [expr {$f > 5e7 ? 1.0 : 0.1}] 0.0}]
    block_check::least_ratio_db $dm $dd 1e3 1e8
} -result 40.0

test least-ratio-outside {points outside the band do not count} -body {
    set dm [sweep {list 100.0 0.0}]
    set dd [sweep {list [expr {$f > 1.1e8 ? 100.0 : 0.1}] 0.0}]
    block_check::least_ratio_db $dm $dd 1e3 1e8
} -result 60.0

test least-ratio-zero {a supply gain of zero fails} -body {
    block_check::least_ratio_db [sweep {list 100.0 0.0}] [sweep {list 0.0 0.0}] 1e3 1e8
} -returnCodes error -match glob -result {supply gain*not positive}

test least-ratio-unequal {sweeps of different grids fail} -body {
    block_check::least_ratio_db [sweep {list 100.0 0.0}] [lrange [sweep {list 1.0 0.0}] 1 end] 1e3 1e8
} -returnCodes error -match glob -result {*points between*}

test least-ratio-longer {a signal sweep that runs on past the band pairs with one that stops at it} -body {
    set dd [block_check::in_band [sweep {list 1.0 0.0}] 1e3 1e8]
    block_check::least_ratio_db [sweep {list 100.0 0.0}] $dd 1e3 1e8
} -result 40.0

test least-ratio-shifted {a supply sweep on another grid in the band fails} -body {
    set dd [sweep {list 1.0 0.0}]
    lset dd 100 0 1.01e5
    block_check::least_ratio_db [sweep {list 100.0 0.0}] $dd 1e3 1e8
} -returnCodes error -match glob -result {the sweeps differ at*}

test ratio-at {the ratio at one frequency} -body {
    block_check::ratio_db [sweep {list 30.0 40.0}] [sweep {list 0.05 0.0}] 1e6
} -result 60.0

# (4 mS / 2) 1000 / (0.01 x 0.02) = 1e4, 80 dB
test psrr-hand {the hand PSRR of a planted imbalance} -body {
    near [block_check::psrr_db {gm_ms 4 factor 2 load_ohm 1000} 0.01 0.02] 80.0
} -result 1

test psrr-hand-garbled {a missing drop fails} -body {
    block_check::psrr_db {gm_ms 4 factor 2 load_ohm 1000} 0.01 ""
} -returnCodes error -match glob -result {drop across the load*}

# gain and bandwidth

test gain-sum {the hand gain is the sum of the stages' dB} -body {
    near [block_check::gain_db {1 {gain 2.0} 2 {gain 5.0}}] 20.0
} -result 1

test gain-zero {a stage gain of zero fails} -body {
    block_check::gain_db {1 {gain 2.0} 2 {gain 0}}
} -returnCodes error -match glob -result {stage 2 gain*}

test node-capacitance {the hand capacitance at stages 1 and 5} -body {
    list [near [block_check::node_capacitance $small_table $small_probe $small_stages 1] 39e-15] \
        [near [block_check::node_capacitance $small_table $small_probe $small_stages 5] 206e-15]
} -result {1 1}

# Stage 1's own 3 fF swings 1 - 1/3 against the node and stage 2's 1.5 fF
# 1 - 3, so the node loses 1 fF: 39 + 2 - 3 = 38 fF.
test node-capacitance-neutralised {neutralisation at the node, own and next} -body {
    set probe [dict replace $small_probe cn_1 3e-15 cn_2 1.5e-15]
    near [block_check::node_capacitance $small_table $probe $small_stages 1] 38e-15
} -result 1

test node-capacitance-no-neutralisation {a missing neutralisation value fails} -body {
    block_check::node_capacitance $small_table [dict remove $small_probe cn_2] $small_stages 1
} -returnCodes error -result {no cn_2 among the values}

test node-capacitance-missing {a missing probe value fails} -body {
    block_check::node_capacitance $small_table [dict remove $small_probe capbd_1] $small_stages 1
} -returnCodes error -result {no capbd_1 among the values}

# one pole at 1 GHz, D = 1: the -3 dB point against 100 MHz is 1000 sqrt(1.02)
test degenerated-single {with D = 1 the zero cancels and a single pole is left} -body {
    near [block_check::degenerated_bandwidth {{500 1 1000}}] [expr {1000 * sqrt(1.02)}] 1e-9
} -result 1

test degenerated-lift {a degeneration zero widens the cascade} -body {
    set flat [block_check::degenerated_bandwidth {{500 1 1000} {500 1 1000}}]
    set lifted [block_check::degenerated_bandwidth {{500 1.5 1000} {500 1.5 1000}}]
    list [near $flat [budget::cascade_bandwidth {1000 1000}] 0.02] [expr {$lifted > 1.2 * $flat}]
} -result {1 1}

test degenerated-garbled {a response that is not three numbers fails} -body {
    block_check::degenerated_bandwidth {{500 1} {500 1 1000}}
} -returnCodes error -match glob -result {*not {zero D pole}}

# input capacitance

# g_m = 4 mS, g_mb = 0, R_S = 250, C_S negligible: Z_s = 500 ohm and the
# source takes 2/3 of the gate swing, so C_in = 2 x (5 + 5) / 3 fF.
test cin-bootstrap {the degenerated source bootstraps C_gs} -body {
    set probe $small_probe
    foreach {key value} {gm_1 2e-3 gmbs_1 0 cgs_1 5e-15 cgso_1 5e-15 cgd_1 0 cgdo_1 0 cgb_1 0 cgbo_1 0 cs_1 1e-24} {
        dict set probe $key $value
    }
    near [block_check::input_capacitance $small_table $probe $small_stages 625e6] [expr {20.0 / 3}] 1e-4
} -result 1

# At 1 Hz the drain sees 1000 ohm: a_d = -(4 mS / 3) 1000 = -4/3 and
# C_in = 2 x 3 fF x 7/3 = 14 fF.
test cin-miller {the drain gain multiplies C_gd} -body {
    set probe $small_probe
    foreach {key value} {gm_1 2e-3 gmbs_1 0 cgs_1 0 cgso_1 0 cgd_1 0 cgdo_1 3e-15 cgb_1 0 cgbo_1 0 cs_1 1e-24} {
        dict set probe $key $value
    }
    near [block_check::input_capacitance $small_table $probe $small_stages 1.0] 14.0 1e-4
} -result 1

# The same drain, C_n = 3 fF alone: side B's drain swings +4/3, so
# C_in = 3 fF x (1 - 4/3) = -1 fF.
test cin-neutralised {the neutralising capacitor sees side B's drain} -body {
    set probe $small_probe
    foreach {key value} {gm_1 2e-3 gmbs_1 0 cgs_1 0 cgso_1 0 cgd_1 0 cgdo_1 0 cgb_1 0 cgbo_1 0 cs_1 1e-24 cn_1 3e-15} {
        dict set probe $key $value
    }
    near [block_check::input_capacitance $small_table $probe $small_stages 1.0] -1.0 1e-4
} -result 1

test cin-missing {a missing C_S fails} -body {
    block_check::input_capacitance $small_table [dict remove $small_probe cs_1] $small_stages 625e6
} -returnCodes error -match glob -result {no gm_1*}

# noise

test noise-flat-white {a flat white density integrates to S times the band} -body {
    set dm [sweep {list 1.0 0.0}]
    set top [lindex [lmap row $dm {expr {[lindex $row 0] <= 2e9 ? [lindex $row 0] : [continue]}}] end]
    near [block_check::noise_power $dm 1e-16 0] [expr {1e-16 * ($top - 1e3)}] 1e-9
} -result 1

test noise-flat-flicker {flicker on a flat response integrates to S f_ref ln(f2 / f1)} -body {
    set dm [sweep {list 1.0 0.0}]
    set top [lindex [lmap row $dm {expr {[lindex $row 0] <= 2e9 ? [lindex $row 0] : [continue]}}] end]
    near [block_check::noise_power $dm 1e-16 1e-16] [expr {1e-16 * ($top - 1e3) + 1e-8 * log($top / 1e3)}] 1e-3
} -result 1

test noise-short-response {a response that stops below 2 GHz fails} -body {
    block_check::noise_power [lrange [sweep {list 1.0 0.0}] 0 300] 1e-16 0
} -returnCodes error -match glob -result {*does not span*}

test noise-garbled {a garbled density fails} -body {
    block_check::noise_power [sweep {list 1.0 0.0}] x 0
} -returnCodes error -match glob -result {white density*}

# comparisons

test compare-db-edges {just inside and just past 3 dB, both sides} -body {
    lmap simulated {47.99 48.01 42.01 41.99} {dict get [block_check::compare_db x 45.0 $simulated 3.0] verdict}
} -result {pass miss pass miss}

test compare-db-factor-sign {a factor of two and a swapped sign are misses at 3 dB} -body {
    list [dict get [block_check::compare_db x 45.0 [expr {45.0 + 20 * log10(2)}] 3.0] verdict] \
        [dict get [block_check::compare_db x 45.0 [expr {45.0 - 20 * log10(2)}] 3.0] verdict] \
        [dict get [block_check::compare_db x 1.0 -1.0 3.0] verdict]
} -result {miss miss miss}

test compare-db-garbled {a garbled value fails} -body {
    block_check::compare_db x 45.0 nan 3.0
} -returnCodes error -match glob -result {*not a number}

test compare-band-edges {just inside and just past both ends of the band} -body {
    lmap simulated {0.91 0.89 1.49 1.51} {dict get [block_check::compare_band x 1.0 $simulated {0.9 1.5}] verdict}
} -result {pass miss pass miss}

test compare-band-factor {the power of twice or half the rms noise, and a swapped sign, are misses} -body {
    lmap simulated {4.0 0.25 -1.0} {dict get [block_check::compare_band x 1.0 $simulated {0.9 1.5}] verdict}
} -result {miss miss miss}

test block-compare-bound {every row states its bound} -body {
    list [dict get [block_check::compare x 100.0 110.0 0.25] bound] [dict get [block_check::compare_db x 45.0 44.0 3.0] bound] \
        [dict get [block_check::compare_band x 1.0 1.2 {0.9 1.5}] bound]
} -result {{within 25 %} {within 3 dB} {ratio 1.200 in 0.9 to 1.5}}

test compare-band-empty {an empty band fails} -body {
    block_check::compare_band x 1.0 1.0 {1.5 0.9}
} -returnCodes error -match glob -result {*is empty}

# each tolerance just inside and just past, above and below

test block-bandwidth-tolerance-edges {the bandwidth's 25 %, just inside and just past, both sides} -body {
    lmap simulated {1249 1251 751 749} {
        dict get [block_check::compare x 1000.0 $simulated $block_check::bandwidth_tolerance] verdict
    }
} -result {pass miss pass miss}

test block-cin-tolerance-edges {the input capacitance's 20 %, just inside and just past, both sides} -body {
    lmap simulated {35.9 36.1 24.1 23.9} {
        dict get [block_check::compare x 30.0 $simulated $block_check::cin_tolerance] verdict
    }
} -result {pass miss pass miss}

# the bandwidth with the budget against the cut, 5 %

test block-budget-row-edges {just inside and just past 5 % of the cut, both sides} -body {
    lmap simulated {1049.9 1050.1 950.1 949.9} {
        dict get [block_check::budget_row [dict create bw_budget_mhz $simulated] {bw_budget_mhz 1000.0} tt] verdict
    }
} -result {pass miss pass miss}

test block-budget-row-factor {twice and half the cut's bandwidth miss} -body {
    lmap simulated {2000 500} {
        dict get [block_check::budget_row [dict create bw_budget_mhz $simulated] {bw_budget_mhz 1000.0} tt] verdict
    }
} -result {miss miss}

test block-budget-row-missing {a bench run without the budget bandwidth fails} -body {
    block_check::budget_row {bw_mhz 1474} {bw_budget_mhz 1000.0} tt
} -returnCodes error -result {no bw_budget_mhz among the values}

test block-budget-row-garbled {a garbled cut figure fails} -body {
    block_check::budget_row {bw_budget_mhz 1000.0} {bw_budget_mhz 1e3x} tt
} -returnCodes error -match glob -result {*not a number}

# the low corner against the loop's hand line, 10 %

test block-low-corner-row-edges {just inside and just past 10 % of the hand line, both sides} -body {
    lmap simulated {0.3299 0.3301 0.2701 0.2699} {
        dict get [block_check::low_corner_row [dict create low_corner_mhz $simulated] {low_hz 3e5} tt] verdict
    }
} -result {pass miss pass miss}

test block-low-corner-row-units {the hand line in Hz meets the figure in MHz, and a factor of two misses} -body {
    set row [block_check::low_corner_row {low_corner_mhz 0.3} {low_hz 3e5} tt]
    list [dict get $row hand] [dict get $row verdict] \
        [lmap simulated {0.6 0.15} {dict get [block_check::low_corner_row [dict create low_corner_mhz $simulated] {low_hz 3e5} tt] verdict}]
} -result {0.3 pass {miss miss}}

test block-low-corner-row-missing {a hand line without its low corner fails} -body {
    block_check::low_corner_row {low_corner_mhz 0.3} {crossing_hz 3e5} tt
} -returnCodes error -result {no low_hz among the values}

test block-low-corner-row-garbled {a garbled low corner fails} -body {
    block_check::low_corner_row {low_corner_mhz nan} {low_hz 3e5} tt
} -returnCodes error -match glob -result {*not a number}

# the peaking against the cut's, 20 %

test block-peaking-row-edges {just inside and just past 20 % of the cut's peaking, both sides} -body {
    lmap simulated {0.959 0.961 0.641 0.639} {
        dict get [block_check::peaking_row [dict create peaking_db $simulated] {peaking_db 0.8} ss_hot] verdict
    }
} -result {pass miss pass miss}

test block-peaking-row-factor-sense {twice, half, and no peaking where the cut peaks, miss} -body {
    lmap simulated {1.6 0.4 0.0} {
        dict get [block_check::peaking_row [dict create peaking_db $simulated] {peaking_db 0.8} ss_hot] verdict
    }
} -result {miss miss miss}

test block-peaking-row-missing {a cut run without its peaking fails} -body {
    block_check::peaking_row {peaking_db 0.8} {bw_mhz 1470} ss_hot
} -returnCodes error -result {no peaking_db among the values}

test block-peaking-row-garbled {a garbled peaking fails} -body {
    block_check::peaking_row {peaking_db {}} {peaking_db 0.8} ss_hot
} -returnCodes error -match glob -result {*not a number}

test block-against-cut-reference {a row against the cut says so} -body {
    dict get [block_check::peaking_row {peaking_db 0.8} {peaking_db 0.8} ss_hot] reference
} -result cut

# the loop's leak, under 0.5 dB either way

test block-leak-edges {just inside and just past 0.5 dB, the closed loop above and below} -body {
    lmap held {44.51 44.49 45.49 45.51} {dict get [block_check::leak 45.0 $held] verdict}
} -result {pass miss pass miss}

test block-leak-garbled {a garbled or missing gain fails} -body {
    list [catch {block_check::leak nan 45.0} one] $one [catch {block_check::leak 45.0 {}} two] $two
} -match glob -result {1 {gain with the loop closed*not a number} 1 {gain with the sense gates held*not a number}}

# the block, each comparison at its one corner, one run of everything

proc measured {} {
    global table work measured_cache
    if {![info exists measured_cache]} {
        set measured_cache [block_check::measure $table $work]
    }
    return $measured_cache
}

proc row {pattern {case ""}} {
    set found [lmap row [dict get [measured] rows] {expr {[string match $pattern [dict get $row name]] ? $row : [continue]}}]
    if {[llength $found] != 1} {
        error "[llength $found] rows match '$pattern'"
    }
    set row [lindex $found 0]
    set reference [expr {[dict exists $row reference] ? [dict get $row reference] : "hand"}]
    puts "[dict get $row name]: $reference [format %.5g [dict get $row hand]], ngspice [format %.5g [dict get $row ngspice]],\
        [dict get $row bound], [dict get $row verdict]"
    if {$case ne ""} {
        misses::compared $case $row
    }
    return [dict get $row verdict]
}

test block-gain-tt {the gain against the product of the hand stage gains at tt} -body {
    row "gain at 100 MHz (dB), tt"
} -result pass

test block-bandwidth-single-pole-tt {the bandwidth against the single-pole cascade of each stage's R C} -body {
    row "bandwidth, single poles*" block-bandwidth-single-pole-tt
} -result pass

test block-bandwidth-degenerated-tt {the bandwidth against the cascade with each stage's degeneration} -body {
    row "bandwidth, the same poles with each stage's degeneration*"
} -result pass

test block-cin-tt {the input capacitance against the pair's gate capacitance} -body {
    row "input capacitance*"
} -result pass

test block-noise-tt {the noise against the stage-1 line on the block's response} -body {
    row "noise power*"
} -result pass

test block-bandwidth-budget-tt {the bandwidth with the wiring budget against the cut's second sweep} -body {
    row "bandwidth with the wiring budget*"
} -result pass

test block-low-corner-tt {the low corner against the loop's hand line from the loop deck's operating point} -body {
    set line [dict get [measured] line]
    puts [format "loop deck at tt: A %.3f dB, loop gain %.1f, f_low %.1f kHz by hand, %.1f kHz in the loop deck" \
        [dict get [measured] loop gain_db] [dict get $line loop_gain] [expr {[dict get $line low_hz] / 1e3}] \
        [expr {[dict get [measured] loop low_hz] / 1e3}]]
    row "low corner*"
} -result pass

test block-peaking-ss_hot {the peaking against the cut's at ss_hot, on the leak's closed-loop run} -body {
    row "peaking above 100 MHz*"
} -result pass

test block-psrr-1mhz-tt {the PSRR of a planted 1 % stage-1 load imbalance at 1 MHz} -body {
    row "PSRR with stage-1 load leg 1 % low at 1 MHz*" block-psrr-1mhz-tt
} -result pass

test block-psrr-100mhz-tt {the PSRR of a planted 1 % stage-1 load imbalance at 100 MHz} -body {
    row "PSRR with stage-1 load leg 1 % low at 100 MHz*" block-psrr-100mhz-tt
} -result pass

test block-psrr-reading-tt {the post's least PSRR of the planted run against the files} -body {
    row "least PSRR*"
} -result pass

test block-psrr-real-tt {the nominal run reads solver noise, the planted run a real number} -body {
    set nominal [dict get [measured] nominal psrr_db]
    set planted [dict get [measured] planted psrr_db]
    puts "PSRR at tt: nominal [format %.1f $nominal] dB, planted [format %.1f $planted] dB"
    list [expr {$nominal > 150}] [expr {$planted > 20 && $planted < 150}]
} -result {1 1}

# The loop's leak at 100 MHz: the sense gates held to ground by 1 F in a
# copy of the netlist take the loop out above its low corner and keep its
# operating point. The drain capacitors must keep the leak's share of the
# 100 MHz gain under the plan's 0.5 dB (block_check::leak). The gain is
# largest at ss_hot, and so is the leak, which goes as A r / (g_ms R_F).

test leak-hold {both sense gates get their capacitor inside la_loop} -body {
    set held [block_check::hold_gates ".subckt la_loop OUTP OUTN\nxa GP GN x\n.ends la_loop\n"]
    list [regexp -all {\nChold[pn] G[PN] 0 1(?=\n)} $held] [string match "*1\n.ends la_loop*" $held]
} -result {2 1}

test leak-hold-missing {a netlist without the loop fails} -body {
    block_check::hold_gates ".subckt la_stage1 A B\n.ends la_stage1\n"
} -returnCodes error -result {the netlist has no la_loop}

test block-loop-leak-ss_hot {the loop's leak moves the 100 MHz gain by under 0.5 dB} -body {
    set leak [dict get [measured] leak]
    puts [format "100 MHz gain at %s: loop closed %.3f dB, sense gates held %.3f dB, %+.4f dB, %s, %s" \
        [dict get $leak corner] [dict get $leak closed] [dict get $leak held] [dict get $leak shift] \
        [dict get $leak bound] [dict get $leak verdict]]
    dict get $leak verdict
} -result pass

cleanupTests
