package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {spice netlist cascade} {
    source [file join $root sizing $file.tcl]
}

# logs from the formulas

set counts {2 4 5}

proc exact_values {} {
    set values [dict create]
    foreach count $::counts {
        dict set values [cascade::ratio_name $count] [expr {[cascade::ratio $count] * $cascade::ratio_pole}]
    }
    foreach db $cascade::gains_db {
        for {set count 1} {$count <= $cascade::largest} {incr count} {
            dict set values [cascade::trade_name $db $count] \
                [cascade::bandwidth $cascade::gain_bandwidth [cascade::from_db $db] $count]
        }
    }
    return $values
}

proc log_of {values} {
    set text "\nNote: Compatibility modes selected: hs a\n\nNo. of Data Rows : 8001\n"
    dict for {name value} $values {
        append text [format "%-20s=  %s\n" bw_$name $value]
    }
    return "${text}Note: Simulation executed from .control section\n"
}

proc trade_names {db} {
    set names {}
    for {set count 1} {$count <= $cascade::largest} {incr count} {
        lappend names [cascade::trade_name $db $count]
    }
    return $names
}

# every trade-off chain of one gain scaled so that the widest lands at target * B
proc peak_at {values db target} {
    set peak [tcl::mathfunc::max {*}[lmap name [trade_names $db] {dict get $values $name}]]
    set factor [expr {$target * $cascade::gain_bandwidth / $peak}]
    foreach name [trade_names $db] {
        dict set values $name [expr {[dict get $values $name] * $factor}]
    }
    return $values
}

# the trade-off curve of one gain with its peak moved to N = best
proc peak_moved {values db best} {
    set peak [tcl::mathfunc::max {*}[lmap name [trade_names $db] {dict get $values $name}]]
    dict set values [cascade::trade_name $db $best] [expr {$peak * 1.001}]
    return $values
}

proc verdict {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return [dict get $row verdict]
        }
    }
    error "no row named '$name'"
}

proc ratio_verdict {count factor} {
    set values [exact_values]
    set name [cascade::ratio_name $count]
    dict set values $name [expr {[dict get $values $name] * $factor}]
    return [verdict [cascade::compare_ratios [log_of $values] $::counts] "bandwidth ratio, N = $count"]
}

proc trade_verdict {values name} {
    return [verdict [cascade::compare_tradeoff [log_of $values]] $name]
}

# hand formulas

test formula-ratio-two {N = 2 gives about 0.644} -body {
    expr {abs([cascade::ratio 2] - 0.644) < 0.0005}
} -result 1

test formula-ratio-four {N = 4 needs stages about 2.3 times the cascade bandwidth} -body {
    expr {abs(1.0 / [cascade::ratio 4] - 2.3) < 0.01}
} -result 1

test formula-ratio-five {N = 5 needs stages about 2.6 times the cascade bandwidth} -body {
    expr {abs(1.0 / [cascade::ratio 5] - 2.593) < 0.001}
} -result 1

test formula-ratio-one {one stage keeps its own bandwidth} -body {
    cascade::ratio 1
} -result 1.0

test formula-optimum {N_opt = 2 ln 100} -body {
    expr {abs([cascade::optimum 100] - 9.2103) < 0.0001}
} -result 1

test cascade-formula-bandwidth {B sqrt(2^(1/N) - 1) / A_tot^(1/N) at N = 9, A_tot = 100} -body {
    list [expr {abs([cascade::bandwidth 1 100 9] - 0.16962) < 0.00001}] \
        [expr {abs([cascade::bandwidth 3 100 9] / [cascade::bandwidth 1 100 9] - 3) < 1e-12}]
} -result {1 1}

test formula-notes-peak {the notes' closed form for A_tot = 100} -body {
    expr {abs([cascade::notes_peak 1 100] - 0.17987) < 0.00001}
} -result 1

test formula-best-whole {the best whole N by the formula} -body {
    list [cascade::best_whole 100] [cascade::best_whole [cascade::from_db 44]]
} -result {9 10}

test formula-from-db {44 dB as a ratio} -body {
    expr {abs([cascade::from_db 44] - 158.489) < 0.001}
} -result 1

# refused inputs

test refuse-count-zero {N = 0} -body {
    cascade::ratio 0
} -returnCodes error -match glob -result {*below 1*}

test refuse-count-fraction {N below 1} -body {
    cascade::ratio 0.99
} -returnCodes error -match glob -result {*below 1*}

test refuse-count-word {N not a number} -body {
    cascade::ratio five
} -returnCodes error -match glob -result {*not a number*}

test refuse-count-empty {N empty} -body {
    cascade::bandwidth 1 100 {}
} -returnCodes error -match glob -result {*not a number*}

test refuse-count-nan {N is nan} -body {
    cascade::ratio nan
} -returnCodes error -match glob -result {*not a number*}

test refuse-gain-one {A_tot = 1} -body {
    cascade::optimum 1
} -returnCodes error -match glob -result {*not above 1*}

test refuse-gain-below {A_tot below 1} -body {
    cascade::notes_peak 1 0.5
} -returnCodes error -match glob -result {*not above 1*}

test refuse-gain-negative {A_tot negative} -body {
    cascade::bandwidth 1 -100 5
} -returnCodes error -match glob -result {*not above 1*}

test refuse-gain-word {A_tot not a number} -body {
    cascade::optimum 40dB
} -returnCodes error -match glob -result {*not a number*}

test refuse-product-word {B not a number} -body {
    cascade::bandwidth 20GHz 100 5
} -returnCodes error -match glob -result {*not a number*}

# best N

test best-n-lower {the wider of two unequal neighbours, lower first} -body {
    cascade::best_n {1 0.1 2 0.3 3 0.2 4 0.1}
} -result 2

test best-n-upper {the wider of two unequal neighbours, upper first} -body {
    cascade::best_n {1 0.1 2 0.2 3 0.3 4 0.1}
} -result 3

test best-n-reversed-lower {keys in falling order} -body {
    cascade::best_n {4 0.1 3 0.2 2 0.3 1 0.1}
} -result 2

test best-n-reversed-upper {keys in falling order, the other peak} -body {
    cascade::best_n {4 0.1 3 0.3 2 0.2 1 0.1}
} -result 3

test best-n-edge-high {a peak at the last N is undecided} -body {
    cascade::best_n {1 0.1 2 0.2 3 0.3}
} -returnCodes error -match glob -result {*edge of the sweep*}

test best-n-edge-low {a peak at the first N is undecided} -body {
    cascade::best_n {1 0.4 2 0.2 3 0.3}
} -returnCodes error -match glob -result {*edge of the sweep*}

test best-n-gap {a peak beside a gap in the sweep is undecided} -body {
    cascade::best_n {1 0.1 2 0.2 3 0.3 5 0.1}
} -returnCodes error -match glob -result {*edge of the sweep*}

test best-n-garbled {a garbled bandwidth} -body {
    cascade::best_n {1 0.1 2 nan 3 0.2 4 0.1}
} -returnCodes error -match glob -result {*not a number*}

test best-n-count {a stage count that is not whole} -body {
    cascade::best_n {1 0.1 2.5 0.3 3 0.2 4 0.1}
} -returnCodes error -match glob -result {*not a whole number*}

test best-n-few {too few points} -body {
    cascade::best_n {1 0.1 2 0.2}
} -returnCodes error -match glob -result {*too few*}

# comparisons on logs from the formulas

test cascade-log-exact {every comparison passes on the formulas' own values} -body {
    set log [log_of [exact_values]]
    lsort -unique [lmap row [concat [cascade::compare_ratios $log $counts] \
        [cascade::compare_tradeoff $log]] {dict get $row verdict}]
} -result pass

test cascade-log-missing {a log without one measure} -body {
    set values [exact_values]
    dict unset values [cascade::trade_name 44 7]
    cascade::compare_tradeoff [log_of $values]
} -returnCodes error -match glob -result {no value of bw_g44n7*}

test cascade-log-nan {a measure printed as nan} -body {
    set values [exact_values]
    dict set values r4 nan
    cascade::compare_ratios [log_of $values] $counts
} -returnCodes error -match glob -result {*not a number*}

test cascade-log-garbled {a measure cut short} -body {
    set values [exact_values]
    dict set values r2 6.43e+
    cascade::compare_ratios [log_of $values] $counts
} -returnCodes error -match glob -result {*not a number*}

test cascade-log-repeated {a measure printed twice} -body {
    set log [log_of [exact_values]]
    cascade::compare_ratios "$log\nbw_r5 = 3.8e8\n" $counts
} -returnCodes error -match glob -result {*more than once*}

test cascade-log-empty {an empty log} -body {
    cascade::compare_ratios {} $counts
} -returnCodes error -match glob -result {no value of bw_r2*}

# ratio tolerance

test ratio-inside-high {just inside the tolerance, above} -body {
    ratio_verdict 2 [expr {1 + 0.98 * $cascade::ratio_tolerance}]
} -result pass

test ratio-inside-low {just inside the tolerance, below} -body {
    ratio_verdict 4 [expr {1 - 0.98 * $cascade::ratio_tolerance}]
} -result pass

test ratio-past-high {just past the tolerance, above} -body {
    ratio_verdict 2 [expr {1 + 1.02 * $cascade::ratio_tolerance}]
} -result miss

test ratio-past-low {just past the tolerance, below} -body {
    ratio_verdict 5 [expr {1 - 1.02 * $cascade::ratio_tolerance}]
} -result miss

test ratio-double {a factor of two} -body {
    list [ratio_verdict 5 2] [ratio_verdict 5 0.5]
} -result {miss miss}

test ratio-sign {a swapped sign} -body {
    ratio_verdict 4 -1
} -result miss

test ratio-shortcut {the notes' 0.9/sqrt(N) in place of the exact ratio} -body {
    set values [exact_values]
    dict set values r4 [expr {0.9 / sqrt(4) * $cascade::ratio_pole}]
    verdict [cascade::compare_ratios [log_of $values] $counts] "bandwidth ratio, N = 4"
} -result miss

# best N tolerance: 2 ln 100 = 9.21 and 2 ln 158.5 = 10.13 take whole N from
# 8.29 to 10.13 and from 9.12 to 11.14 within ten percent

test best-n-moved-inside {the peak one N up or down, still inside} -body {
    list [trade_verdict [peak_moved [exact_values] 40 10] "best N, 40 dB"] \
        [trade_verdict [peak_moved [exact_values] 44 11] "best N, 44 dB"]
} -result {pass pass}

test best-n-moved-past-low {the first whole N below the tolerance} -body {
    list [trade_verdict [peak_moved [exact_values] 40 8] "best N, 40 dB"] \
        [trade_verdict [peak_moved [exact_values] 44 9] "best N, 44 dB"]
} -result {miss miss}

test best-n-moved-past-high {the first whole N above the tolerance} -body {
    list [trade_verdict [peak_moved [exact_values] 40 11] "best N, 40 dB"] \
        [trade_verdict [peak_moved [exact_values] 44 12] "best N, 44 dB"]
} -result {miss miss}

test best-n-half {a peak near half of N_opt} -body {
    list [trade_verdict [peak_moved [exact_values] 40 5] "best N, 40 dB"] \
        [trade_verdict [peak_moved [exact_values] 44 5] "best N, 44 dB"]
} -result {miss miss}

test best-n-twice {a peak at the end of the sweep, short of twice N_opt} -body {
    trade_verdict [peak_moved [exact_values] 40 $cascade::largest] "best N, 40 dB"
} -returnCodes error -match glob -result {*edge of the sweep*}

test best-n-sign {a swapped sign} -body {
    set hand [cascade::optimum 100]
    dict get [sizing::compare "best N" [expr {-$hand}] 9 $cascade::optimum_tolerance] verdict
} -result miss

# peak bandwidth tolerances

foreach {label name tolerance hand} [list \
        peak "peak bandwidth over B, 40 dB" peak_tolerance {cascade::bandwidth 1 100 [cascade::optimum 100]} \
        notes "notes' peak bandwidth over B, 40 dB" notes_tolerance {cascade::notes_peak 1 100}] {
    foreach {case share expected} {inside-high 0.98 pass inside-low -0.98 pass past-high 1.02 miss
            past-low -1.02 miss} {
        test $label-$case "$name, $case" -body {
            set target [expr {[eval $hand] * (1 + $share * [set cascade::$tolerance])}]
            trade_verdict [peak_at [exact_values] 40 $target] $name
        } -result $expected
    }
    test $label-double "$name, a factor of two" -body {
        list [trade_verdict [peak_at [exact_values] 40 [expr {2 * [eval $hand]}]] $name] \
            [trade_verdict [peak_at [exact_values] 40 [expr {0.5 * [eval $hand]}]] $name]
    } -result {miss miss}
    test $label-sign "$name, a swapped sign" -body {
        set peak [expr {[eval $hand]}]
        dict get [sizing::compare $name [expr {-$peak}] $peak [set cascade::$tolerance]] verdict
    } -result miss
}

# figures

test figures-design {the figures for a five-stage design} -body {
    set rows [cascade::figures 5]
    list [llength $rows] [lsort -unique [lmap row $rows {dict get $row verdict}]] \
        [format %.3f [dict get [lindex $rows 2] value]] [format %.1f [dict get [lindex $rows 5] value]]
} -result {9 reported 2.593 9.5}

test figures-garbled {a garbled stage count} -body {
    cascade::figures five
} -returnCodes error -match glob -result {*not a whole number*}

test cascade-rows-no-stages {a table without stages} -body {
    cascade::rows {bias {}} [file join $root build hand cascade unused]
} -returnCodes error -match glob -result {*stages*}

# the behavioural deck in ngspice

set folder [file join $root build hand cascade test]
set run_status [catch {
    cascade::rows [sizing::table [file join $root layout sizes limiting_amp.tcl]] $folder
} run_rows]

proc simulated {name} {
    if {$::run_status} {
        error "the cascade run failed: $::run_rows"
    }
    foreach row $::run_rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row named '$name'"
}

test cascade-simulation-runs {ngspice runs the cascade deck} -body {
    if {$run_status} {
        error $run_rows
    }
    llength $run_rows
} -match glob -result {[0-9]*}

foreach name [list "bandwidth ratio, N = 2" "bandwidth ratio, N = 4" "bandwidth ratio, N = 5" \
        "best N, 40 dB" "peak bandwidth over B, 40 dB" "notes' peak bandwidth over B, 40 dB" \
        "best N, 44 dB" "peak bandwidth over B, 44 dB" "notes' peak bandwidth over B, 44 dB"] {
    test cascade-simulation-[string trim [regsub -all {[^a-z0-9]+} [string tolower $name] -] -] "$name on the ngspice run" -body {
        dict get [simulated $name] verdict
    } -result pass
}

cleanupTests
