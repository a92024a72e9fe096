package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {spice netlist cut loop} {
    source [file join $root sizing $file.tcl]
}
source [file join $root tests misses.tcl]
set table_path [file join $root layout sizes limiting_amp.tcl]

proc near {value expected {share 1e-9}} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# a hand line and closed-loop figures with known values
proc line_of {ratio sense low} {
    dict create ratio $ratio sense $sense low_hz $low
}

proc figures_of {ratio sense low} {
    dict create ratio_sim $ratio sense_gain_sim $sense low_hz $low
}

# the comparisons with one simulated figure scaled, the others exact
proc scaled {which factor} {
    set hand [line_of 0.1 8.0 4e5]
    set simulated [dict create ratio 0.1 sense 8.0 low_hz 4e5]
    dict set simulated $which [expr {[dict get $simulated $which] * $factor}]
    set figures [figures_of [dict get $simulated ratio] [dict get $simulated sense] [dict get $simulated low_hz]]
    set position [lsearch {ratio sense low_hz} $which]
    set rows [loop::comparisons tt $hand $figures]
    return [dict get [lindex $rows $position] verdict]
}

# a plausible set of operating-point figures for loop::line
proc op_figures {} {
    dict create gm1 4e-3 gmb1 0.4e-3 gds1 0.2e-3 r_s 100 gmf 0.4e-3 gms 300e-6 sense_load 30e3 \
        gds_sense 0 feedback_id 70e-6 drop1 0.4 half_tail1 300e-6 r_f 1.6e6 cf_f 5e-12 cd_f 2e-12 \
        crf_f 60e-15
}

# hand formulas

test loop-formula-degeneration {D1 with body effect and output conductance} -body {
    near [loop::degeneration 4e-3 0.4e-3 0.2e-3 100] 1.23
} -result 1

test formula-degeneration-notes {without g_mb and g_ds it is the notes' 1 + g_m R_S / 2} -body {
    near [loop::degeneration 4e-3 0 0 100] 1.2
} -result 1

test formula-ratio {r = g_mf D1 / g_m1} -body {
    near [loop::ratio 0.4e-3 4e-3 1.23] 0.123
} -result 1

test formula-sense-gain {A_s = g_ms R_L, and halved when r_o equals R_L} -body {
    list [near [loop::sense_gain 300e-6 30e3 0] 9.0] [near [loop::sense_gain 300e-6 30e3 [expr {1 / 30e3}]] 4.5]
} -result {1 1}

test formula-loop-gain {T0 = A A_s r} -body {
    near [loop::loop_gain 200 8 0.1] 160
} -result 1

test formula-low-corner {A A_s r / (2 pi R_F C_F (1 + A_s)) without excess phase} -body {
    near [loop::low_corner 200 8 0.1 1.6e6 5e-12] [expr {160 / (2 * acos(-1) * 1.6e6 * 5e-12 * 9)}]
} -result 1

test formula-low-corner-plan {the plan's case: A 250, r 0.15, A_s 10 and 80 us at 0.73 of nominal} -body {
    set low [loop::low_corner 250 10 0.15 [expr {0.73 * 80e-6 / 11}] 1.0]
    expr {$low > 0.9e6 && $low < 1.1e6}
} -result 1

test formula-low-corner-phase {with excess delay the gain is exactly 3 dB down at f_low} -body {
    set crossing [loop::low_corner 200 8 0.1 1.6e6 5e-12]
    set delay 40e-9
    set low [loop::low_corner 200 8 0.1 1.6e6 5e-12 $delay]
    set phase [expr {acos(-1) / 2 + 2 * acos(-1) * $low * $delay}]
    set x [expr {$crossing / $low}]
    set magnitude [expr {pow(1 + $x * cos($phase), 2) + pow($x * sin($phase), 2)}]
    list [expr {$low < $crossing}] [near $magnitude 2.0 1e-6]
} -result {1 1}

test formula-low-corner-railed-phase {an excess phase of 90 degrees or more is refused} -body {
    loop::low_corner 200 8 0.1 1.6e6 5e-12 1e-6
} -returnCodes error -match glob -result {*excess phase*}

test formula-excess-delay {C_F / g_ms + C_d / (g_ms + 1/R_L) + R_F C_RF / 6} -body {
    near [loop::excess_delay 4e-4 25e3 4e-12 2e-12 1.6e6 60e-15] [expr {10e-9 + 2e-12 / 4.4e-4 + 16e-9}]
} -result 1

test formula-rhp-zero {g_ms / (2 pi C_F)} -body {
    near [loop::rhp_zero 300e-6 3e-12] 15.9155e6 1e-5
} -result 1

test formula-range {I_f D1 / g_m1} -body {
    near [loop::range 75e-6 4e-3 1.2] 22.5e-3
} -result 1

test formula-extra-drop {70 uA in 1.3 kOhm loads drops 45.5 mV more} -body {
    near [loop::extra_drop 70e-6 1300] 45.5e-3
} -result 1

test formula-line {the hand line from fixed figures} -body {
    set line [loop::line [op_figures] [expr {20 * log10(200)}]]
    list [near [dict get $line ratio] 0.123] [near [dict get $line sense] 9.0] \
        [near [dict get $line loop_gain] [expr {200 * 9.0 * 0.123}]] \
        [near [dict get $line drop_mv] [expr {1e3 * 35e-6 * 0.4 / 335e-6}]] \
        [expr {[dict get $line low_hz] < [dict get $line crossing_hz]}]
} -result {1 1 1 1 1}

# refused inputs

foreach {name command} {
    gm-zero {loop::degeneration 0 0.4e-3 0.2e-3 100}
    gmb-negative {loop::degeneration 4e-3 -1e-4 0.2e-3 100}
    rs-word {loop::degeneration 4e-3 0.4e-3 0.2e-3 100R}
    ratio-nan {loop::ratio nan 4e-3 1.2}
    ratio-empty {loop::ratio {} 4e-3 1.2}
    ratio-degeneration-low {loop::ratio 0.4e-3 4e-3 0.9}
    sense-load-negative {loop::sense_gain 300e-6 -30e3 0}
    loop-gain-inf {loop::loop_gain inf 8 0.1}
    low-corner-cf-zero {loop::low_corner 200 8 0.1 1.6e6 0}
    low-corner-delay-negative {loop::low_corner 200 8 0.1 1.6e6 5e-12 -1e-9}
    zero-word {loop::rhp_zero 300uS 3e-12}
    range-current-zero {loop::range 0 4e-3 1.2}
    drop-load-garbled {loop::extra_drop 70e-6 1.3e+}
    gain-db-word {loop::from_db forty}
} {
    test loop-refuse-$name "refused input: $command" -body $command -returnCodes error \
        -match regexp -result {not a number|not positive|below zero|below 1}
}

test loop-refuse-line-missing {a hand line without one figure} -body {
    set figures [op_figures]
    dict unset figures gmb1
    loop::line $figures 46
} -returnCodes error -match glob -result {no figure gmb1}

test loop-refuse-line-garbled {a hand line with a garbled figure} -body {
    loop::line [dict replace [op_figures] r_f 1.6Meg] 46
} -returnCodes error -match glob -result {*not a number*}

# figures from a log

proc log_of {figures} {
    set text "\nNote: Compatibility modes selected: hs a\n"
    dict for {name value} $figures {
        append text [format "%-20s=  %s\n" $name $value]
    }
    return $text
}

proc all_figures {} {
    set figures [dict create]
    foreach name $loop::names {
        dict set figures $name 1.5
    }
    return $figures
}

test log-complete {every figure is read} -body {
    dict size [loop::figures [log_of [all_figures]]]
} -result [llength $loop::names]

test loop-log-missing {a log without ratio_sim} -body {
    set figures [all_figures]
    dict unset figures ratio_sim
    loop::figures [log_of $figures]
} -returnCodes error -match glob -result {no value of ratio_sim*}

test loop-log-garbled {a figure cut short} -body {
    loop::figures [log_of [dict replace [all_figures] low_hz 3.6e+]]
} -returnCodes error -match glob -result {*not a number*}

test loop-log-nan {a figure printed as nan} -body {
    loop::figures [log_of [dict replace [all_figures] sense_gain_sim nan]]
} -returnCodes error -match glob -result {*not a number*}

test loop-log-repeated {a figure printed twice} -body {
    loop::figures "[log_of [all_figures]]gms = 3e-4\n"
} -returnCodes error -match glob -result {*more than once*}

# tolerances

foreach {which tolerance} {ratio ratio_tolerance sense sense_tolerance} {
    set share [set loop::$tolerance]
    foreach {case factor expected} [list inside-high [expr {1 + 0.98 * $share}] pass \
            inside-low [expr {1 - 0.98 * $share}] pass past-high [expr {1 + 1.02 * $share}] miss \
            past-low [expr {1 - 1.02 * $share}] miss double 2 miss half 0.5 miss sign -1 miss] {
        test tolerance-$which-$case "$which compared, simulated times $factor" -body {
            scaled $which $factor
        } -result $expected
    }
}

set share $loop::low_tolerance
foreach {case factor expected} [list inside-high [expr {1 + 0.98 * $share}] pass \
        inside-low [expr {1 - 0.98 * $share}] pass past-high [expr {1 + 1.02 * $share}] miss \
        past-low [expr {1 - 1.02 * $share}] miss double 2 miss half 0.5 miss sign -1 miss] {
    test tolerance-low-$case "f_low, simulated times $factor" -body {
        scaled low_hz $factor
    } -result $expected
}

test comparisons-missing {closed-loop figures without ratio_sim} -body {
    loop::comparisons tt [line_of 0.1 8 4e5] [dict create sense_gain_sim 8 low_hz 4e5]
} -returnCodes error -match glob -result {no figure ratio_sim}

# the swept range against the hand range

proc range_verdict {hand swept} {
    set figures [dict create range_low_mv [expr {-$swept}] range_high_mv $swept]
    dict get [loop::range_compared ss_cold $hand $figures] verdict
}

set share $loop::range_tolerance
foreach {case factor expected} [list inside-high [expr {1 + 0.98 * $share}] pass \
        inside-low [expr {1 - 0.98 * $share}] pass past-high [expr {1 + 1.02 * $share}] miss \
        past-low [expr {1 - 1.02 * $share}] miss double 2 miss half 0.5 miss sign -1 miss] {
    test loop-range-tolerance-$case "swept range, hand times $factor" -body {
        range_verdict 17.0 [expr {17.0 * $factor}]
    } -result $expected
}

test loop-range-half-current {a hand range from I_f / 2 misses the sweep} -body {
    range_verdict [expr {1e3 * [loop::range [expr {57e-6 / 2}] 4.07e-3 1.21]}] \
        [expr {1e3 * [loop::range 57e-6 4.07e-3 1.21]}]
} -result miss

test loop-range-uneven {the swept range is half the distance between the crossings} -body {
    set row [loop::range_compared ss_cold 17.0 {range_low_mv -16.0 range_high_mv 18.0}]
    list [dict get $row ngspice] [dict get $row name]
} -result {17.0 {loop range at the input against the sweep, ss_cold}}

test loop-range-missing {a sweep without its high crossing} -body {
    loop::range_compared ss_cold 17.0 {range_low_mv -17.0}
} -returnCodes error -match glob -result {no figure range_high_mv}

test loop-range-garbled {a garbled crossing} -body {
    loop::range_compared ss_cold 17.0 {range_low_mv -17.0 range_high_mv 17.0m}
} -returnCodes error -match glob -result {*not a number*}

test loop-range-hand-garbled {a garbled hand range} -body {
    loop::range_compared ss_cold 17.0x {range_low_mv -17.0 range_high_mv 17.0}
} -returnCodes error -match glob -result {*not a number*}

test loop-range-log-missing {a sweep log without its low crossing} -body {
    loop::range_figures "range_high_mv = 17.2\n"
} -returnCodes error -match glob -result {no value of range_low_mv*}

test loop-range-log-garbled {a crossing printed as nan} -body {
    loop::range_figures "range_low_mv = nan\nrange_high_mv = 17.2\n"
} -returnCodes error -match glob -result {*not a number*}

# budget rows and worst corners

proc budget_line {ratio loop_gain low_hz} {
    dict create ratio $ratio degeneration 1.2 sense 8 loop_gain $loop_gain low_hz $low_hz \
        crossing_hz $low_hz zero_hz 1e7 range_mv 20 current_ua 75 drop_mv 45 rc_us 7.5
}

proc budget_op {margin} {
    dict create feedback_margin_mv $margin sense_margin_mv 80 sense_cm 1.4 loop_vdiff_mv 0 \
        gain_db 46 bw_mhz 1200 low_peaking_db 0.8 idd_ma 3.5 gm1 4e-3 gmf 0.4e-3 gms 300e-6 \
        sense_tail_id 25e-6 feedback_id 75e-6
}

# verdict of one budget row at tt, the other corner well inside
proc budget_verdict {name ratio loop_gain low_hz margin} {
    set lines [dict create tt [budget_line $ratio $loop_gain $low_hz] ff_hot [budget_line 0.1 100 4e5]]
    set figures [dict create tt [budget_op $margin] ff_hot [budget_op 50]]
    foreach row [loop::budget $lines $figures] {
        if {[dict get $row name] eq $name && [dict get $row corner] eq "tt"} {
            return [dict get $row verdict]
        }
    }
    error "no row $name at tt"
}

foreach {case arguments expected} {
    ratio-low-edge {0.05 100 4e5 50} pass
    ratio-low-past {0.0499 100 4e5 50} miss
    ratio-high-edge {0.15 100 4e5 50} pass
    ratio-high-past {0.1501 100 4e5 50} miss
} {
    test budget-$case "r bound, $case" -body {
        budget_verdict "r = g_mf / G_m1" {*}$arguments
    } -result $expected
}

foreach {case arguments expected} {
    edge {0.1 14 4e5 50} pass
    past {0.1 13.99 4e5 50} miss
} {
    test budget-loop-gain-$case "loop gain of at least 14, $case" -body {
        budget_verdict "loop gain A A_s r" {*}$arguments
    } -result $expected
}

foreach {case arguments expected} {
    edge {0.1 100 1e6 50} pass
    past {0.1 100 1.0001e6 50} miss
} {
    test budget-low-$case "f_low of at most 1 MHz, $case" -body {
        budget_verdict "f_low" {*}$arguments
    } -result $expected
}

foreach {case arguments expected} {
    edge {0.1 100 4e5 0} pass
    past {0.1 100 4e5 -0.01} miss
} {
    test budget-margin-$case "V_DS - V_DSAT of at least 0, $case" -body {
        budget_verdict "least V_DS - V_DSAT in the loop" {*}$arguments
    } -result $expected
}

test budget-missing {a corner without its operating point} -body {
    loop::budget [dict create tt [budget_line 0.1 100 4e5]] {}
} -returnCodes error -match glob -result {*not known in dictionary*}

foreach {case values sense expected} {
    greatest-first {ff_hot 0.12 tt 0.10} greatest ff_hot
    greatest-last {tt 0.10 ff_hot 0.12} greatest ff_hot
    least-first {tt 0.10 ff_hot 0.12} least tt
    least-last {ff_hot 0.12 tt 0.10} least tt
} {
    test worst-$case "the $sense corner, $case" -body {
        dict get [loop::worst "r" $values $sense - 0.05 0.15] corner
    } -result $expected
}

test worst-judged {the worst corner is judged against the bound} -body {
    list [dict get [loop::worst "r" {tt 0.1 ss_cold 0.16} greatest - 0.05 0.15] verdict] \
        [dict get [loop::worst "r" {tt 0.1 ss_cold 0.04} least - 0.05 0.15] verdict] \
        [dict get [loop::worst "f_low" {ff_cold 0.9 tt 0.5} greatest MHz "" 1] verdict] \
        [dict get [loop::worst "A_s" {ff_cold 9 tt 7} least - "" ""] verdict]
} -result {miss miss pass reported}

test loop-worst-garbled {a garbled value among the corners} -body {
    loop::worst "r" {tt 0.1 ff_hot 0.1x} greatest - 0.05 0.15
} -returnCodes error -match glob -result {*not a number*}

test loop-worst-empty {no corners} -body {
    loop::worst "r" {} greatest - 0.05 0.15
} -returnCodes error -match glob -result {*no values*}

# netlist

set table [sizing::table $table_path]
set loop_sizes [dict get $table loop]

proc instances {text pattern} {
    llength [regexp -all -inline -line "^$pattern" $text]
}

test netlist-ports {la_loop's ports} -body {
    lindex [split [loop::subckt $loop_sizes] \n] 0
} -result {.subckt la_loop OUTP OUTN FBP FBN VDD VSS VBN VCASN}

test netlist-negative-loop {the device on the drain fed from OUTP pulls FBN} -body {
    set text [loop::subckt $loop_sizes]
    list [instances $text {Xsa\d+ dp gp ss VSS }] [instances $text {Xfa\d+ FBN dp fs VSS }] \
        [instances $text {Xfb\d+ FBP dn fs VSS }] [regexp -line {^Xrfp1_r1 OUTP } $text]
} -result [list [dict get $loop_sizes sense fingers] [dict get $loop_sizes feedback fingers] \
    [dict get $loop_sizes feedback fingers] 1]

test netlist-counts {R_F segments and MiM units a side from the table} -body {
    set text [loop::subckt $loop_sizes]
    set rf [dict get $loop_sizes rf]
    list [expr {[instances $text {Xrfp\d+_r\d+ }] == [dict get $rf segments] * [dict get $rf legs] / 2}] \
        [expr {[instances $text {Xcfp\d+ gp dp }] == [dict get $loop_sizes cf rows] * [dict get $loop_sizes cf columns] / 2}] \
        [expr {[instances $text {Xcdn\d+ dn VSS }] == [dict get $loop_sizes drain_cap rows] * [dict get $loop_sizes drain_cap columns] / 2}]
} -result {1 1 1}

test netlist-wired {the closed amplifier puts FBP and FBN on stage 1's outputs} -body {
    regexp -line {^Xloop OUTP OUTN o1p o1n VDD VSS VBN VCASN la_loop$} [loop::amplifier $table]
} -result 1

test netlist-no-multiplier {no m= on our own subcircuits} -body {
    regexp {\sm=} [loop::amplifier $table]
} -result 0

test netlist-missing-part {a loop without its feedback tail} -body {
    loop::subckt [dict remove $loop_sizes feedback_tail]
} -returnCodes error -match glob -result {the loop has no feedback_tail}

test netlist-garbled-size {a garbled sense width} -body {
    loop::subckt [dict replace $loop_sizes sense {w 4u l 1 fingers 32}]
} -returnCodes error -match glob -result {*not a positive number*}

test netlist-odd-legs {R_F with an odd leg count} -body {
    loop::subckt [dict replace $loop_sizes rf {w 0.35 l 50 segments 16 legs 3}]
} -returnCodes error -match glob -result {*not an even count*}

test netlist-odd-mim {a split MiM array with an odd unit count} -body {
    loop::subckt [dict replace $loop_sizes cf {unit 24 rows 1 columns 3}]
} -returnCodes error -match glob -result {*no two halves*}

test rows-no-loop {a table without the loop} -body {
    loop::rows [dict remove $table loop] [file join $root build hand loop unused]
} -returnCodes error -match glob -result {the table has no loop}

test loop-deck-fields {the deck leaves no field unfilled} -body {
    regexp {\{\{} [loop::deck $table tt]
} -result 0

test deck-wrong-corner {an unknown corner} -body {
    loop::deck $table nominal
} -returnCodes error -match glob -result {unknown corner*}

test loop-range-steered {the steering source sits inside la_loop, across the sense drains} -body {
    set text [loop::steered [loop::amplifier $table] 0.4 4.5]
    set body [lindex [regexp -inline {\.subckt la_loop .*?\.ends la_loop} $text] 0]
    list [regexp -all -line {^Vsteer } $text] [regexp -line {^Vsteer dp dn pwl\(0 0.4 4.5u 0.4 4.6u -0.4\)$} $body]
} -result {1 1}

test loop-range-steered-no-loop {a netlist without the loop} -body {
    loop::steered ".subckt la_stage1 A B\n.ends la_stage1\n" 0.4 4.5
} -returnCodes error -result {the netlist has no la_loop}

test loop-range-deck {the range deck: its title, the corner header, no state chosen} -body {
    set deck [loop::range_deck $table ss_cold]
    list [string match "\\* *" $deck] [string first [sizing::header ss_cold] $deck] \
        [regexp -nocase -line {^\s*\.(nodeset|ic)\M|\muic\M} $deck] [regexp {\sm=} $deck]
} -result [list 1 [string length "* limiting amplifier with the feedback pair held to each side in turn\n"] 0 0]

test loop-range-deck-wrong-corner {an unknown corner} -body {
    loop::range_deck $table nominal
} -returnCodes error -match glob -result {unknown corner*}

# the closed loop in ngspice

# Each bound is run where it binds over the seven corners: r at its least
# (ss_hot) and greatest (ss_cold), the loop gain, V_DS - V_DSAT and the
# range at their least (ss_cold) and f_low at its greatest (ff_cold). The
# hand-sizing report still runs all seven, and shows it if that moves.
set run_corners {ss_cold ss_hot ff_cold}
set range_corner ss_cold

set folder [file join $root build hand loop test]
set run_status [catch {loop::rows $table $folder $run_corners} run_rows]

# Comparison rows are named "what, corner". Budget rows carry the bare name,
# and the worst corner's row adds "(least)" or "(greatest)".
proc rows_named {name} {
    if {$::run_status} {
        error "the loop runs failed: $::run_rows"
    }
    set found [lmap row $::run_rows {
        set row_name [dict get $row name]
        expr {$row_name eq $name || [string match "$name, *" $row_name] || [string match "$name (*)" $row_name]
            ? $row : [continue]}
    }]
    if {[llength $found] == 0} {
        error "no row named $name"
    }
    return $found
}

# every judged row of that name that is not a pass, with its figures
proc not_passed {name} {
    set failed {}
    set judged 0
    foreach row [rows_named $name] {
        if {[dict get $row verdict] eq "reported"} {
            continue
        }
        incr judged
        if {[dict get $row verdict] ne "pass"} {
            if {[dict exists $row hand]} {
                lappend failed [list [dict get $row corner] hand [dict get $row hand] ngspice [dict get $row ngspice]]
            } else {
                lappend failed [list [dict get $row corner] [dict get $row value] [dict get $row limit]]
            }
        }
    }
    if {$judged == 0} {
        error "no judged row named $name"
    }
    return $failed
}

test loop-simulation-runs {the closed loop runs at each corner it is needed} -body {
    if {$run_status} {
        error $run_rows
    }
    lsort [lmap row [rows_named "A_s"] {expr {[dict exists $row hand] ? [dict get $row corner] : [continue]}}]
} -result [lsort $run_corners]

foreach {label name} {
    ratio "r = g_mf / G_m1"
    sense-gain "A_s"
    low-corner-closed "f_low against the closed loop"
    loop-gain "loop gain A A_s r"
    low-corner "f_low"
    margin "least V_DS - V_DSAT in the loop"
} {
    test simulation-$label "$name where it binds" -body {
        not_passed $name
    } -result {}
}

test simulation-swapped-loop {with FBP and FBN swapped the simulated r turns negative and misses} -body {
    set deck [string map {"Xloop OUTP OUTN o1p o1n " "Xloop OUTP OUTN o1n o1p "} [loop::deck $table tt]]
    set figures [loop::figures [sizing::run [file join $folder swapped] swapped $deck]]
    set hand [loop::line $figures [dict get $figures gain_db]]
    list [expr {[dict get $figures ratio_sim] < 0}] \
        [dict get [lindex [loop::comparisons tt $hand $figures] 0] verdict]
} -result {1 miss}

# the hand range of the loop line against the range sweep

test loop-range-swept-ss_cold {I_f D1 / g_m1 against the input that balances the steered feedback pair} -body {
    if {$run_status} {
        error "the loop runs failed: $run_rows"
    }
    set found [lmap row $run_rows {
        expr {[dict get $row name] eq "loop range at the input" && [dict get $row corner] eq $range_corner
            ? [dict get $row value] : [continue]}
    }]
    if {[llength $found] != 1} {
        error "[llength $found] hand ranges at $range_corner"
    }
    set swept [loop::range_sweep $table $range_corner $folder]
    set row [loop::range_compared $range_corner [lindex $found 0] $swept]
    puts [format "loop range at %s: hand %.2f mV, swept %.2f mV (crossings %.3f and %.3f mV)" $range_corner \
        [dict get $row hand] [dict get $row ngspice] [dict get $swept range_low_mv] [dict get $swept range_high_mv]]
    misses::compared loop-range-swept-ss_cold $row
} -result pass

cleanupTests
