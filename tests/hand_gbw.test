package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests misses.tcl]
foreach file {spice netlist cut gbw} {
    source [file join $root sizing $file.tcl]
}

proc near {value expected {share 1e-6}} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# Four fingers a side and three load segments on every stage. Per finger:
# C_bd 1 fF, C_gdo 0.5 fF, C_gs 1 + 0.5 fF, no C_gd or C_gb. C_n is 2 fF,
# a load segment's end 0.3 fF, and the feedback pair's drain 0.5 fF a finger.
set small_table {
    stages {
        1 {pair {fingers 4} load {segments 3}}
        2 {pair {fingers 4} load {segments 3}}
        3 {pair {fingers 4} load {segments 3}}
        4 {pair {fingers 4} load {segments 3}}
        5 {pair {fingers 4} load {segments 3}}
    }
    loop {feedback {fingers 2}}
}

proc small_figures {} {
    set figures [dict create cgdo_fb 0.2e-15 capbd_fb 0.3e-15]
    foreach index {1 2 3 4 5} {
        foreach {name value} {gm 0.5e-3 gmbs 0 gds 1e-9 cgs 1e-15 cgd 0 cgb 0 cgso 0.5e-15 cgdo 0.5e-15
                cgbo 0 capbd 1e-15 cs 500e-15 cn 2e-15 res_end 0.3e-15 r_load 1500 r_s 500} {
            dict set figures ${name}_$index $value
        }
    }
    return $figures
}

proc log_of {figures} {
    set text "\nCircuit: each gain stage alone\n\n"
    dict for {name value} $figures {
        append text [format "%-20s=  %s\n" $name $value]
    }
    return "${text}Note: Simulation executed from .control section\n"
}

# D = 1.5 and A = 2 on every stage
set small_lines [dict create]
foreach index {1 2 3 4 5} {
    dict set small_lines $index {factor 1.5 gain 2 load_ohm 1500 rs_ohm 500 gds_ms 1e-6 gm_ms 2}
}

# three-source figures of one corner, every stage alike
proc figures_of {gbw} {
    set figures [dict create]
    foreach index {1 2 3 4 5} {
        dict set figures $index [dict create capacitance 40e-15 capacitance_budget 48e-15 gain 3 \
            bandwidth [expr {$gbw / 3.0 * 1e3}] gbw $gbw gbw_budget [expr {0.8 * $gbw}]]
    }
    return $figures
}

proc comparisons {rows} {
    lmap row $rows {expr {[dict exists $row hand] ? $row : [continue]}}
}

proc row_named {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row named '$name'"
}

proc verdict {rows name} {
    return [dict get [row_named $rows $name] verdict]
}

# stage 5 alone at a share of the hand GBW, and that row's verdict
proc stage5 {share} {
    set hand [figures_of 5.0]
    set alone [figures_of 5.0]
    dict set alone 5 gbw [expr {5.0 * $share}]
    verdict [gbw::corner_rows ss_hot $hand $alone [figures_of 5.0]] \
        "stage 5 GBW, hand against the stage alone (GHz), ss_hot"
}

# hand formulas

test lines-gain {g_m 2 mS, R_S 500 Ohm and R_D 1500 Ohm give D = 1.5 and A = 2} -body {
    set lines [gbw::lines $small_table [gbw::probe [log_of [small_figures]]]]
    list [near [dict get $lines 3 factor] 1.5 1e-5] [near [dict get $lines 3 gain] 2.0 1e-4]
} -result {1 1}

test lines-body {g_mb and g_ds go into D} -body {
    set figures [small_figures]
    dict set figures gmbs_2 0.1e-3
    set lines [gbw::lines $small_table [gbw::probe [log_of $figures]]]
    near [dict get $lines 2 factor] [expr {1 + 4 * (0.6e-3 + 1e-9) * 250}] 1e-9
} -result 1

# stage 3: own 6, leg 0.6, next pair 4 (1.5 / 1.5 + 0.5 x 3) = 10,
# next C_n 2 (1 - 2) = -2, own C_n 2 (1 - 1 / 2) = 1, in all 15.6 fF
test capacitance-inner {C_3 by hand} -body {
    near [gbw::capacitance $small_table [small_figures] $small_lines 3] 15.6e-15
} -result 1

test capacitance-first {C_1 with the feedback pair's drains} -body {
    near [gbw::capacitance $small_table [small_figures] $small_lines 1] 16.6e-15
} -result 1

test capacitance-last {C_5 on the 200 fF load with its own C_n} -body {
    near [gbw::capacitance $small_table [small_figures] $small_lines 5] 207.6e-15
} -result 1

test capacitance-wiring {the budget adds 8 fF inside and 15 fF at the output} -body {
    list [near [gbw::capacitance $small_table [small_figures] $small_lines 3 [gbw::wire 3]] 23.6e-15] \
        [near [gbw::capacitance $small_table [small_figures] $small_lines 5 [gbw::wire 5]] 222.6e-15]
} -result {1 1}

test capacitance-neutralisation-sense {C_n of the next stage takes off A - 1 of itself, the own C_n adds 1 - 1 / A} -body {
    set base [gbw::capacitance $small_table [small_figures] $small_lines 3]
    set figures [small_figures]
    dict set figures cn_4 3e-15
    set next [gbw::capacitance $small_table $figures $small_lines 3]
    set figures [small_figures]
    dict set figures cn_3 3e-15
    set own [gbw::capacitance $small_table $figures $small_lines 3]
    list [near [expr {$next - $base}] -1e-15] [near [expr {$own - $base}] 0.5e-15]
} -result {1 1}

test capacitance-negative {an over-neutralised node fails} -body {
    set figures [small_figures]
    dict set figures cn_4 50e-15
    gbw::capacitance $small_table $figures $small_lines 3
} -returnCodes error -match glob -result {*not positive*}

test hand-pole {with the zero far off the bandwidth from 100 MHz is sqrt(f_p^2 + 2 (100 MHz)^2)} -body {
    set figures [small_figures]
    dict set figures cs_3 1e-24
    set probe [gbw::probe [log_of $figures]]
    set lines [gbw::lines $small_table $probe]
    set hand [gbw::hand $small_table $probe]
    set resistance [block_check::node_resistance [dict get $lines 3]]
    set pole [expr {1.0 / (2 * acos(-1) * $resistance * [dict get $hand 3 capacitance]) / 1e6}]
    near [dict get $hand 3 bandwidth] [expr {sqrt($pole ** 2 + 2 * 100.0 ** 2)}] 1e-6
} -result 1

test hand-product {GBW is A times the bandwidth, in GHz} -body {
    set hand [gbw::hand $small_table [gbw::probe [log_of [small_figures]]]]
    lmap index {1 2 3 4 5} {
        near [dict get $hand $index gbw] [expr {[dict get $hand $index gain] * [dict get $hand $index bandwidth] / 1e3}]
    }
} -result {1 1 1 1 1}

test hand-degeneration {the zero at 637 MHz lifts the bandwidth above the bare pole's} -body {
    set figures [small_figures]
    set plain [gbw::hand $small_table [gbw::probe [log_of $figures]]]
    dict set figures cs_3 1e-24
    set far [gbw::hand $small_table [gbw::probe [log_of $figures]]]
    expr {[dict get $plain 3 bandwidth] > [dict get $far 3 bandwidth]}
} -result 1

test hand-budget {the wiring budget lowers every bandwidth} -body {
    set hand [gbw::hand $small_table [gbw::probe [log_of [small_figures]]]]
    lmap index {1 2 3 4 5} {expr {[dict get $hand $index bandwidth_budget] < [dict get $hand $index bandwidth]}}
} -result {1 1 1 1 1}

# the stages compared

test slowest-third {stage 3 slower than stage 4} -body {
    gbw::slowest {1 {bandwidth 3500} 2 {bandwidth 2700} 3 {bandwidth 2100} 4 {bandwidth 2200} 5 {bandwidth 1600}}
} -result 3

test slowest-fourth {stage 4 slower than stage 3} -body {
    gbw::slowest {1 {bandwidth 3500} 2 {bandwidth 2700} 3 {bandwidth 2200} 4 {bandwidth 2100} 5 {bandwidth 1600}}
} -result 4

test slowest-first {stage 1 slowest, listed first} -body {
    gbw::slowest {1 {bandwidth 1900} 2 {bandwidth 2700} 3 {bandwidth 2200} 4 {bandwidth 2100} 5 {bandwidth 1600}}
} -result 1

test slowest-missing {a stage without its bandwidth} -body {
    gbw::slowest {1 {bandwidth 1900} 2 {bandwidth 2700} 4 {bandwidth 2100} 5 {bandwidth 1600}}
} -returnCodes error -match glob -result {no bandwidth of stage 3*}

test slowest-word {a bandwidth that is not a number} -body {
    gbw::slowest {1 {bandwidth 1900} 2 {bandwidth 2.7k} 3 {bandwidth 2200} 4 {bandwidth 2100}}
} -returnCodes error -match glob -result {*not a number*}

test rows-compared {stage 5 and the slowest inner stage, plain and with the budget} -body {
    set alone [figures_of 5.0]
    dict set alone 2 bandwidth 900
    lmap row [comparisons [gbw::corner_rows ff_hot [figures_of 5.0] $alone [figures_of 5.0]]] {
        lindex [dict get $row name] 1
    }
} -result {2 2 5 5}

test rows-reported {every stage's figures by hand, alone and in the cut} -body {
    set rows [gbw::corner_rows ss_cold [figures_of 5.0] [figures_of 5.0] [figures_of 5.0]]
    list [llength [comparisons $rows]] \
        [llength [lmap row $rows {expr {[dict get $row verdict] eq "reported" ? 1 : [continue]}}]] \
        [lsort -unique [lmap row $rows {dict get $row corner}]]
} -result {4 70 ss_cold}

# tolerance: just inside and just past on each side, a factor of two, a swapped sign

foreach {case share expected} {inside-high 0.98 pass inside-low -0.98 pass past-high 1.02 miss past-low -1.02 miss} {
    test tolerance-$case "stage 5 alone at hand times 1 + $share tolerance" -body {
        stage5 [expr {1 + $share * $gbw::tolerance}]
    } -result $expected
}

test tolerance-double {the stage alone at twice and half the hand GBW} -body {
    list [stage5 2] [stage5 0.5]
} -result {miss miss}

test tolerance-sign {a hand GBW of the wrong sign} -body {
    dict get [sizing::compare "stage 5 GBW" -5.0 5.0 $gbw::tolerance] verdict
} -result miss

# logs

test log-probe {every operating-point figure is read} -body {
    dict size [gbw::probe [log_of [small_figures]]]
} -result [expr {5 * 15 + 2}]

test log-probe-missing {a log without one figure} -body {
    set figures [small_figures]
    dict unset figures cgdo_4
    gbw::probe [log_of $figures]
} -returnCodes error -match glob -result {no value of cgdo_4*}

test log-probe-garbled {a figure cut short} -body {
    set figures [small_figures]
    dict set figures r_load_2 1.5e+
    gbw::probe [log_of $figures]
} -returnCodes error -match glob -result {*not a number*}

test log-probe-zero {R_S of zero} -body {
    set figures [small_figures]
    dict set figures r_s_5 0
    gbw::probe [log_of $figures]
} -returnCodes error -match glob -result {*not positive*}

test log-probe-feedback {a log without the feedback pair} -body {
    set figures [small_figures]
    dict unset figures capbd_fb
    gbw::probe [log_of $figures]
} -returnCodes error -match glob -result {no value of capbd_fb*}

proc alone_log {} {
    set figures [dict create]
    foreach index {1 2 3 4 5} {
        foreach suffix {"" _budget} {
            dict set figures alone${suffix}_db_$index 9.5
            dict set figures alone${suffix}_bw_mhz_$index 2000
        }
    }
    return $figures
}

test log-alone {gain, bandwidth and GBW of a copy} -body {
    set alone [gbw::alone [log_of [alone_log]]]
    list [near [dict get $alone 4 gain] [expr {10 ** (9.5 / 20)}]] \
        [near [dict get $alone 4 gbw_budget] [expr {10 ** (9.5 / 20) * 2}]]
} -result {1 1}

test log-alone-missing {a copy without its budget bandwidth} -body {
    set figures [alone_log]
    dict unset figures alone_budget_bw_mhz_3
    gbw::alone [log_of $figures]
} -returnCodes error -match glob -result {no value of alone_budget_bw_mhz_3*}

test log-alone-nan {a gain printed as nan} -body {
    set figures [alone_log]
    dict set figures alone_db_1 nan
    gbw::alone [log_of $figures]
} -returnCodes error -match glob -result {*not a number*}

test log-alone-repeated {a bandwidth printed twice} -body {
    gbw::alone "[log_of [alone_log]]alone_bw_mhz_2 = 1800\n"
} -returnCodes error -match glob -result {*more than once*}

proc cut_figures {} {
    set cut [dict create]
    foreach index {1 2 3 4 5} {
        dict set cut stage_db_$index 9.5
        dict set cut stage_bw_mhz_$index 2000
        dict set cut stage_budget_bw_mhz_$index 1800
    }
    return $cut
}

test cut-figures {the cut's GBW with and without the budget} -body {
    set cut [gbw::in_cut [cut_figures]]
    list [near [dict get $cut 2 gbw] [expr {10 ** (9.5 / 20) * 2}]] \
        [near [dict get $cut 2 gbw_budget] [expr {10 ** (9.5 / 20) * 1.8}]]
} -result {1 1}

test cut-word {a cut bandwidth that is not a number} -body {
    set cut [cut_figures]
    dict set cut stage_budget_bw_mhz_5 fast
    gbw::in_cut $cut
} -returnCodes error -match glob -result {*not a number*}

test cut-missing {a cut without one stage's gain} -body {
    set cut [cut_figures]
    dict unset cut stage_db_3
    gbw::in_cut $cut
} -returnCodes error -match glob -result {*stage_db_3*}

# deck

set table [sizing::table [file join $root layout sizes limiting_amp.tcl]]
set cut [dict create vbn 0.7 vcasn 0.96 out_cm_1 1.35 out_cm_2 1.35 out_cm_3 1.35 out_cm_4 1.36 out_cm_5 1.36]

test chain-parts {each stage with up to two after it} -body {
    lmap index {1 2 3 4 5} {gbw::chain $index}
} -result {{1 2 3} {2 3 4} {3 4 5} {4 5} 5}

test chain-none {there is no stage 6} -body {
    gbw::chain 6
} -returnCodes error -match glob -result {no stage 6}

test gbw-deck-fields {every field of the deck is filled} -body {
    regexp {\{\{} [gbw::deck $table ss_hot $cut]
} -result 0

test deck-copies {twelve stage copies, the loop on stage 1's, and 200 fF after every stage 5} -body {
    set deck [gbw::deck $table ss_hot $cut]
    list [regexp -all -line {^Xk\ds\d } $deck] [regexp -all -line {^Xk\dloop .* la_loop$} $deck] \
        [regexp -all -line {^Ck\dload[pn] \S+ 0 200e-15$} $deck]
} -result {12 1 6}

test deck-budget {a wiring capacitor set for each side and pair of every copy's output} -body {
    regexp -all -line {^alter cwk} [gbw::deck $table ss_hot $cut]
} -result 33

test gbw-deck-missing-cut {a cut without stage 3's output common mode} -body {
    gbw::deck $table ss_hot [dict remove $cut out_cm_3]
} -returnCodes error -match glob -result {*out_cm_3*}

# the decks on the table at one corner

set folder [file join $root build hand gbw test]
set saved $gbw::corners
set gbw::corners ss_hot
set run_status [catch {
    set measured [dict get [gbw::measure $table $folder] ss_hot]
    gbw::corner_rows ss_hot [dict get $measured hand] [dict get $measured alone] [dict get $measured cut]
} run_rows]
set gbw::corners $saved

test gbw-simulation-runs {ngspice runs the cut and the one-stage deck at ss_hot} -body {
    if {$run_status} {
        error $run_rows
    }
    list [llength [comparisons $run_rows]] [expr {[llength $run_rows] > 70}]
} -match glob -result {[24] 1}

test simulation-copies {each copy's gain is the cut's within 1 %} -body {
    if {$run_status} {
        error $run_rows
    }
    lmap index {1 2 3 4 5} {
        near [dict get $measured alone $index gain] [dict get $measured cut $index gain] 0.01
    }
} -result {1 1 1 1 1}

test simulation-last-stage {stage 5's hand GBW agrees with the stage alone at ss_hot} -body {
    if {$run_status} {
        error $run_rows
    }
    list [verdict $run_rows "stage 5 GBW, hand against the stage alone (GHz), ss_hot"] \
        [verdict $run_rows "stage 5 GBW with the wiring budget, hand against the stage alone (GHz), ss_hot"]
} -result {pass pass}

test simulation-slowest-inner-stage {the slowest inner stage's hand GBW agrees with the stage alone at ss_hot} -body {
    if {$run_status} {
        error $run_rows
    }
    set inner [gbw::slowest [dict get $measured alone]]
    misses::compared simulation-slowest-inner-stage [row_named $run_rows "stage $inner GBW, hand against the stage alone (GHz), ss_hot"]
    list [verdict $run_rows "stage $inner GBW, hand against the stage alone (GHz), ss_hot"] \
        [verdict $run_rows "stage $inner GBW with the wiring budget, hand against the stage alone (GHz), ss_hot"]
} -result {pass pass}

cleanupTests
