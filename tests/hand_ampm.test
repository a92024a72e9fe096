package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests misses.tcl]
foreach file {spice netlist cut ampm} {
    source [file join $root sizing $file.tcl]
}

# logs from the hand model

set alpha1 3.9
set alpha3 -18.3
set held_alpha1 2.3e-3
set held_alpha3 -22e-3
set f3db 833e6
set rc [expr {1.0 / (2 * acos(-1) * $f3db)}]
set smallest [lindex [lsort -real $ampm::amplitudes] 0]
set largest [lindex [lsort -real $ampm::amplitudes] end]
set stage_amplitudes [lsort -real $ampm::stage_amplitudes]

# Delays from the cubic through RC, the smallest amplitude's moved to base
# and each shift scaled by factor, on the edges named. The held pairs'
# shifts, from their own cubic, are scaled by held_factor.
proc figures {{base ""} {factor 1} {notes 0} {edges {rise fall}} {held_factor 1}} {
    global alpha1 alpha3 rc smallest held_alpha1 held_alpha3
    set formula [expr {$notes ? "approximate" : "delay"}]
    set shifts [ampm::shifts $formula $alpha1 $alpha3 $rc $ampm::frequency $ampm::amplitudes]
    if {$base eq ""} {
        set base [ampm::delay $alpha1 $alpha3 $rc $ampm::frequency $smallest]
    }
    set figures [dict create out_cm 1.43 load_ohm 2200 cload 104e-15 alpha1 $alpha1 alpha3 $alpha3 \
        fit_residual 1e-5 held_alpha1 $held_alpha1 held_alpha3 $held_alpha3 held_residual 1e-8 \
        f3db $::f3db]
    foreach amplitude $ampm::amplitudes {
        foreach edge {rise fall} {
            set delay $base
            if {[dict exists $shifts $amplitude]} {
                set scale [expr {$edge in $edges ? $factor : 1}]
                set delay [expr {$base + $scale * [dict get $shifts $amplitude]}]
            }
            dict set figures tied $edge $amplitude $delay
        }
    }
    set held [ampm::shifts delay $held_alpha1 $held_alpha3 $rc $ampm::frequency $ampm::amplitudes]
    foreach amplitude $ampm::amplitudes {
        foreach edge {rise fall} {
            set delay $base
            if {[dict exists $held $amplitude]} {
                set delay [expr {$base + $held_factor * [dict get $held $amplitude]}]
            }
            dict set figures held $edge $amplitude $delay
        }
    }
    set index 0
    foreach amplitude $::stage_amplitudes {
        foreach edge {rise fall} {
            dict set figures stage $edge $amplitude [expr {65.5e-12 - $index * 0.4e-12}]
        }
        incr index
    }
    return $figures
}

proc log_of {figures} {
    set text "\nNote: Compatibility modes selected: hs a\nNo. of Data Rows : 41\n"
    foreach name {out_cm load_ohm cload alpha1 alpha3 fit_residual held_alpha1 held_alpha3 held_residual} {
        append text "$name = [dict get $figures $name]\n"
    }
    append text [format "%-20s=  %.6e\n" f3db [dict get $figures f3db]]
    set index 0
    foreach group {tied held stage} list [list $ampm::amplitudes $ampm::amplitudes $ampm::stage_amplitudes] {
        foreach amplitude [lsort -real $list] {
            incr index
            foreach edge {rise fall} {
                append text "delay_${edge}_$index = [dict get $figures $group $edge $amplitude]\n"
            }
        }
    }
    return $text
}

proc row {rows pattern} {
    foreach row $rows {
        if {[string match $pattern [dict get $row name]]} {
            return $row
        }
    }
    error "no row matching '$pattern'"
}

proc verdict {rows pattern} {
    return [dict get [row $rows $pattern] verdict]
}

proc rows_of {figures} {
    return [ampm::compare [ampm::measured [log_of $figures]]]
}

proc delay_verdict {share {edge rise}} {
    set base [expr {[ampm::phase_delay $::rc $ampm::frequency] * (1 + $share * $ampm::delay_tolerance)}]
    return [verdict [rows_of [figures $base]] "phase delay*$edge delay*"]
}

proc shift_verdict {factor {edge rise}} {
    return [verdict [rows_of [figures "" $factor 0 $edge]] \
        "$edge crossing shift [ampm::millivolts $::largest] mV*cubic*"]
}

# hand formulas

test formula-no-cubic {with alpha3 = 0 the crossing does not move} -body {
    lsort -unique [concat \
        [dict values [ampm::shifts delay 1e-3 0 $rc 625e6 {5e-3 20e-3 60e-3}]] \
        [dict values [ampm::shifts approximate 1e-3 0 $rc 625e6 {5e-3 20e-3 60e-3}]]]
} -result 0.0

test formula-linear-delay {with alpha3 = 0 the crossing is the pole's phase delay} -body {
    set omega [expr {2 * acos(-1) * 625e6}]
    expr {abs([ampm::delay 1e-3 0 $rc 625e6 0.05] - atan($omega * $rc) / $omega) < 1e-18}
} -result 1

test formula-first-term {the first term -tan(theta1)/w is RC} -body {
    expr {abs([ampm::small_signal 60e-12 625e6] / 60e-12 - 1) < 1e-12}
} -result 1

test formula-phase-delay {at wRC = 1 a sine crosses an eighth of a period late} -body {
    expr {abs([ampm::phase_delay [expr {1e-9 / (2 * acos(-1))}] 1e9] / 0.125e-9 - 1) < 1e-12}
} -result 1

# At wRC = 1, alpha3/alpha1 = -10 /V^2 and V_m = 0.1 V: B1 = 92.5 uA, B3 = -2.5 uA,
# A3/A1 = sqrt(0.2) and theta2 - 3 theta1 = atan(2), so the first-order shift is
# (A3 B3 / A1 B1) sin(atan 2) / w = -0.4 * 2.5 / 92.5 ns = -10.81 ps. The notes'
# second term is (A3/A1)(1/4)(alpha3/alpha1) V_m^2 sin(theta2) / (w cos(theta1)) = +15 ps.
set worked {1e-3 -1e-2 1e-9 [expr {1e9 / (2 * acos(-1))}] 0.1}

test formula-known-exact {the cubic through RC on worked numbers} -body {
    lassign [subst $worked] a1 a3 rc1 frequency amplitude
    set shift [expr {[ampm::delay $a1 $a3 $rc1 $frequency $amplitude] - [ampm::delay $a1 0 $rc1 $frequency $amplitude]}]
    expr {abs($shift / -10.81e-12 - 1) < 0.02}
} -result 1

test formula-known-root {the exact delay zeroes the output} -body {
    lassign [subst $worked] a1 a3 rc1 frequency amplitude
    set time [ampm::delay $a1 $a3 $rc1 $frequency $amplitude]
    set x 1.0
    set b1 [expr {$a1 * $amplitude + 0.75 * $a3 * $amplitude ** 3}]
    set b3 [expr {0.25 * $a3 * $amplitude ** 3}]
    set output [expr {$b1 / sqrt(2) * sin(1e9 * $time - atan(1)) - $b3 / sqrt(10) * sin(3e9 * $time - atan(3))}]
    list [expr {abs($output) < 1e-12 * $b1}] [expr {abs($time - 0.7854e-9) < 0.02e-9}]
} -result {1 1}

test formula-known-notes {the notes' small-V_m form on worked numbers} -body {
    lassign [subst $worked] a1 a3 rc1 frequency amplitude
    expr {abs([ampm::approximate $a1 $a3 $rc1 $frequency $amplitude] - 1e-9 - 15e-12) < 1e-16}
} -result 1

test formula-linearised {the notes' linearised root is RC at every amplitude} -body {
    lmap amplitude {5e-3 60e-3 0.1} {
        expr {abs([ampm::linearised 1e-3 -1e-2 $rc 625e6 $amplitude] / $rc - 1) < 1e-9}
    }
} -result {1 1 1}

test formula-sign {a compressive cubic moves the crossing earlier, an expansive one later} -body {
    list [expr {[dict get [ampm::shifts delay 1e-3 -5e-3 $rc 625e6 {5e-3 60e-3}] 60e-3] < 0}] \
        [expr {[dict get [ampm::shifts delay 1e-3 5e-3 $rc 625e6 {5e-3 60e-3}] 60e-3] > 0}]
} -result {1 1}

test formula-shift-order {the reference is the smallest amplitude in either order} -body {
    set rising [ampm::shifts delay 1e-3 -5e-3 $rc 625e6 {5e-3 20e-3 60e-3}]
    set falling [ampm::shifts delay 1e-3 -5e-3 $rc 625e6 {60e-3 20e-3 5e-3}]
    list [expr {$rising eq $falling}] [dict keys $falling]
} -result {1 {20e-3 60e-3}}

test formula-shift-order-unequal {a larger shift at the larger amplitude in either order} -body {
    set shifts [ampm::shifts delay 1e-3 -5e-3 $rc 625e6 {60e-3 10e-3 40e-3}]
    expr {[dict get $shifts 60e-3] < [dict get $shifts 40e-3]}
} -result 1

# refused inputs

test refuse-alpha1-nan {alpha1 is nan} -body {
    ampm::delay nan -1e-3 $rc 625e6 0.01
} -returnCodes error -match glob -result {*not a number*}

test refuse-alpha1-zero {alpha1 is zero} -body {
    ampm::approximate 0 -1e-3 $rc 625e6 0.01
} -returnCodes error -match glob -result {*not positive*}

test refuse-alpha3-word {alpha3 garbled} -body {
    ampm::linearised 1e-3 -1e-3x $rc 625e6 0.01
} -returnCodes error -match glob -result {*not a number*}

test refuse-rc-negative {a negative RC} -body {
    ampm::delay 1e-3 -1e-3 -60e-12 625e6 0.01
} -returnCodes error -match glob -result {*not positive*}

test refuse-frequency-word {a frequency with a unit} -body {
    ampm::small_signal 60e-12 625MHz
} -returnCodes error -match glob -result {*not a number*}

test refuse-amplitude-empty {an empty amplitude} -body {
    ampm::delay 1e-3 -1e-3 $rc 625e6 {}
} -returnCodes error -match glob -result {*not a number*}

test refuse-past-cubic {an amplitude where the fitted cubic turns over} -body {
    ampm::delay 1e-3 -1 $rc 625e6 0.06
} -returnCodes error -match glob -result {*past the cubic*}

test refuse-one-amplitude {one amplitude gives no shift} -body {
    ampm::shifts delay 1e-3 -1e-3 $rc 625e6 0.01
} -returnCodes error -match glob -result {*fewer than two*}

test refuse-phase-delay {a phase delay without a pole} -body {
    ampm::phase_delay 0 625e6
} -returnCodes error -match glob -result {*not positive*}

test refuse-table {a table without stages} -body {
    ampm::rows {bias {}} [file join $root build hand ampm2 unused]
} -returnCodes error -match glob -result {*stages*}

# cubic fit

test fit-inside {a residual just inside the limit} -body {
    set cubic [expr {18.3 * $largest ** 3}]
    expr {[ampm::fit_check -18.3 [expr {0.98 * $ampm::fit_limit * $cubic}] $largest] < $ampm::fit_limit}
} -result 1

test fit-past {a residual just past the limit} -body {
    set cubic [expr {18.3 * $largest ** 3}]
    ampm::fit_check -18.3 [expr {1.02 * $ampm::fit_limit * $cubic}] $largest
} -returnCodes error -match glob -result {the cubic fit*}

test fit-expansive {the limit holds for a positive alpha3 too} -body {
    set cubic [expr {18.3 * $largest ** 3}]
    ampm::fit_check 18.3 [expr {1.02 * $ampm::fit_limit * $cubic}] $largest
} -returnCodes error -match glob -result {the cubic fit*}

test fit-no-cubic {no cubic term to measure} -body {
    ampm::fit_check 0 1e-9 $largest
} -returnCodes error -match glob -result {the cubic fit*}

test fit-negative {a negative residual} -body {
    ampm::fit_check -18.3 -1e-9 $largest
} -returnCodes error -match glob -result {*negative*}

test fit-garbled {a residual cut short} -body {
    ampm::fit_check -18.3 1e- $largest
} -returnCodes error -match glob -result {*not a number*}

test fit-log {a poor fit in the log stops the comparison} -body {
    set figures [figures]
    dict set figures fit_residual [expr {2 * $ampm::fit_limit * 18.3 * $largest ** 3}]
    rows_of $figures
} -returnCodes error -match glob -result {the cubic fit*}

# wRC range

proc wrc_rows {wrc} {
    set figures [figures]
    dict set figures f3db [expr {$ampm::frequency / $wrc}]
    return [rows_of $figures]
}

test wrc-inside {wRC just inside both ends} -body {
    list [dict get [row [wrc_rows 0.51] "wRC*"] value] [dict get [row [wrc_rows 0.99] "wRC*"] value]
} -match glob -result {0.51* 0.99*}

test wrc-low {wRC under the range} -body {
    wrc_rows 0.49
} -returnCodes error -match glob -result {wRC = 0.490 is outside*}

test wrc-high {wRC over the range} -body {
    wrc_rows 1.01
} -returnCodes error -match glob -result {wRC = 1.010 is outside*}

# tied netlist

test tied-netlist {the table's stage with its sources tied and no R_S, C_S or C_n} -body {
    set table [sizing::table [file join $root layout sizes limiting_amp.tcl]]
    set text [ampm::tied 3 [dict get $table stages 3]]
    list [regexp -line {^\.subckt ampm_tied3 INP INN OUTP OUTN VDD VSS VBN VCASN$} $text] \
        [regexp -line {^Vtie S1 S2 0$} $text] [regexp -line {^X(rs|cs|cn)} $text] \
        [regexp -all -line {^Xa\d+ OUTN INP S1 } $text] [dict get $table stages 3 pair fingers] \
        [regexp -line {^\.ends ampm_tied3$} $text]
} -match glob -result {1 1 0 * * 1}

test tied-fingers {every pair finger is kept} -body {
    set table [sizing::table [file join $root layout sizes limiting_amp.tcl]]
    set text [ampm::tied 3 [dict get $table stages 3]]
    expr {[regexp -all -line {^Xa\d+ OUTN INP S1 } $text] == [dict get $table stages 3 pair fingers]}
} -result 1

# logs

test ampm-log-exact {every comparison passes on the model's own delays} -body {
    set rows [rows_of [figures]]
    lsort -unique [lmap row $rows {
        expr {[dict get $row verdict] eq "reported" || [string match *notes* [dict get $row name]] ? [continue] : [dict get $row verdict]}
    }]
} -result pass

test log-notes-exact {the notes' row passes on its own delays} -body {
    verdict [rows_of [figures "" 1 1]] "*notes' small-V_m form*"
} -result pass

test ampm-log-missing {a log without one delay} -body {
    regsub -line {^delay_fall_3 = .*$} [log_of [figures]] {} log
    ampm::measured $log
} -returnCodes error -match glob -result {no value of delay_fall_3*}

test ampm-log-nan {a delay printed as nan} -body {
    regsub -line {^delay_rise_2 = .*$} [log_of [figures]] {delay_rise_2 = nan} log
    ampm::measured $log
} -returnCodes error -match glob -result {*not a number*}

test ampm-log-garbled {alpha3 cut short} -body {
    regsub -line {^alpha3 = .*$} [log_of [figures]] {alpha3 = -18.3e-} log
    ampm::measured $log
} -returnCodes error -match glob -result {*not a number*}

test log-held-missing {a log without the held sweep's alpha3} -body {
    regsub -line {^held_alpha3 = .*$} [log_of [figures]] {} log
    ampm::measured $log
} -returnCodes error -match glob -result {no value of held_alpha3*}

test log-held-poor-fit {a poor cubic fit of the held pair's current} -body {
    set figures [figures]
    dict set figures held_residual [expr {2 * $ampm::fit_limit * 22e-3 * $largest ** 3}]
    rows_of $figures
} -returnCodes error -match glob -result {the cubic fit*}

test ampm-log-repeated {a delay printed twice} -body {
    ampm::measured "[log_of [figures]]delay_rise_1 = 6.6e-11\n"
} -returnCodes error -match glob -result {*more than once*}

test log-before-input {an output crossing ahead of the input} -body {
    regsub -line {^delay_rise_1 = .*$} [log_of [figures]] {delay_rise_1 = -1e-12} log
    ampm::measured $log
} -returnCodes error -match glob -result {*not after the input*}

test ampm-log-empty {an empty log} -body {
    ampm::measured {}
} -returnCodes error -match glob -result {no value of out_cm*}

set last [expr {2 * [llength $ampm::amplitudes] + [llength $ampm::stage_amplitudes]}]

test log-stage-missing {a log without the last delay of the stage in place} -body {
    regsub -line "^delay_fall_$last = .*\$" [log_of [figures]] {} log
    ampm::measured $log
} -returnCodes error -match glob -result "no value of delay_fall_$last*"

test log-stage-reported {the stage in place gives reported rows only, its shift among them} -body {
    set rows [rows_of [figures]]
    set placed [lmap row $rows {expr {[string match "stage *before*" [dict get $row name]] ? $row : [continue]}}]
    set shift [row $placed "*rise crossing shift*"]
    list [lsort -unique [lmap row $placed {dict get $row verdict}]] \
        [format %.2f [dict get $shift value]] [dict get $shift unit]
} -result {reported -0.40 ps}

# delay tolerance

test delay-inside-high {just inside the tolerance, late} -body {
    delay_verdict 0.98
} -result pass

test delay-inside-low {just inside the tolerance, early} -body {
    delay_verdict -0.98
} -result pass

test delay-past-high {just past the tolerance, late} -body {
    delay_verdict 1.02
} -result miss

test delay-past-low {just past the tolerance, early} -body {
    delay_verdict -1.02
} -result miss

test delay-fall {just past the tolerance on the falling edge} -body {
    delay_verdict 1.02 fall
} -result miss

test delay-double {a factor of two} -body {
    set phase [ampm::phase_delay $rc $ampm::frequency]
    list [verdict [rows_of [figures [expr {2 * $phase}]]] "phase delay*rise*"] \
        [verdict [rows_of [figures [expr {0.5 * $phase}]]] "phase delay*rise*"]
} -result {miss miss}

test delay-rc {a crossing that lags by RC, not by the phase} -body {
    verdict [rows_of [figures $rc]] "phase delay*rise*"
} -result miss

test delay-sign {a swapped sign} -body {
    dict get [sizing::compare delay [expr {-$rc}] $rc $ampm::delay_tolerance] verdict
} -result miss

# shift tolerance

test shift-inside-high {just inside the tolerance, larger} -body {
    shift_verdict [expr {1 + 0.98 * $ampm::shift_tolerance}]
} -result pass

test shift-inside-low {just inside the tolerance, smaller} -body {
    shift_verdict [expr {1 - 0.98 * $ampm::shift_tolerance}]
} -result pass

test shift-past-high {just past the tolerance, larger} -body {
    shift_verdict [expr {1 + 1.02 * $ampm::shift_tolerance}]
} -result miss

test shift-past-low {just past the tolerance, smaller} -body {
    shift_verdict [expr {1 - 1.02 * $ampm::shift_tolerance}]
} -result miss

test shift-double {a factor of two either way} -body {
    list [shift_verdict 2] [shift_verdict 0.5]
} -result {miss miss}

test shift-sign {a crossing that moves later where the model moves it earlier} -body {
    shift_verdict -1
} -result miss

test shift-edges {one edge past the tolerance, the other exact} -body {
    set rows [rows_of [figures "" 2 0 fall]]
    list [verdict $rows "rise crossing shift [ampm::millivolts $largest] mV*"] \
        [verdict $rows "fall crossing shift [ampm::millivolts $largest] mV*"]
} -result {pass miss}

proc held_verdict {factor} {
    return [verdict [rows_of [figures "" 1 0 {rise fall} $factor]] \
        "held pair*fall crossing shift [ampm::millivolts $::largest] mV*"]
}

test held-inside {the held pairs' shift just inside the tolerance either way} -body {
    list [held_verdict [expr {1 + 0.98 * $ampm::shift_tolerance}]] \
        [held_verdict [expr {1 - 0.98 * $ampm::shift_tolerance}]]
} -result {pass pass}

test held-past {the held pairs' shift just past the tolerance either way} -body {
    list [held_verdict [expr {1 + 1.02 * $ampm::shift_tolerance}]] \
        [held_verdict [expr {1 - 1.02 * $ampm::shift_tolerance}]]
} -result {miss miss}

test held-sign {the held pairs' shift with its sign swapped} -body {
    held_verdict -1
} -result miss

test shift-notes-sign {the notes' form against the model's delays} -body {
    verdict [rows_of [figures]] "*notes' small-V_m form*"
} -result miss

# crossing measures on a waveform with known crossings

set cases [file join $root tests cases ampm_crossings.sp]

proc crossings {second} {
    global cases root
    set period [expr {1.0 / 625e6}]
    set channel [open $cases]
    set template [read $channel]
    close $channel
    set stop [expr {2.1 * $period}]
    set deck [sizing::fill $template [dict create second $second step 1e-12 \
        stop $stop start $period measures [ampm::measures 2 [expr {1.25 * $period}] 1]]]
    set log [sizing::run [file join $root build hand ampm2 crossings] crossings $deck]
    return [lmap name {delay_rise_1 delay_fall_1 delay_rise_2 delay_fall_2} {
        format %.2f [expr {[sizing::value $log $name] * 1e12}]
    }]
}

test crossings-known {rising and falling crossings at known delays} -body {
    crossings "pwl(0 1 2.4n 1 2.42n -1 3.215n -1 3.235n 1 4n 1)"
} -result {40.00 70.00 25.00 10.00}

test crossings-none {an output that never crosses} -body {
    crossings "dc 1"
} -returnCodes error -match glob -result {*measure*rise_2_1*}

# the tied stage and the stage in place in ngspice

set folder [file join $root build hand ampm2 test]
set run_status [catch {
    ampm::rows [sizing::table [file join $root layout sizes limiting_amp.tcl]] $folder
} run_rows]

proc simulated {pattern} {
    if {$::run_status} {
        error "the AM/PM run failed: $::run_rows"
    }
    return [row $::run_rows $pattern]
}

test ampm-simulation-runs {ngspice runs the stage at every amplitude} -body {
    if {$run_status} {
        error $run_rows
    }
    llength [lmap row $run_rows {expr {[dict get $row verdict] eq "reported" ? [continue] : 1}}]
} -result [expr {4 * [llength $ampm::amplitudes] - 1}]

test simulation-wrc {the tied stage's wRC sits in its range} -body {
    set wrc [dict get [simulated "wRC*"] value]
    expr {$wrc >= 0.5 && $wrc <= 1}
} -result 1

foreach edge {rise fall} {
    test simulation-delay-$edge "$edge delay at the smallest amplitude against the phase delay" -body {
        dict get [simulated "phase delay*$edge delay*"] verdict
    } -result pass
}

foreach amplitude [lrange [lsort -real $ampm::amplitudes] 1 end] {
    set millivolts [ampm::millivolts $amplitude]
    foreach edge {rise fall} {
        test simulation-shift-$millivolts-$edge "$edge crossing shift at $millivolts mV, cubic through RC" -body {
            dict get [simulated "$edge crossing shift $millivolts mV*cubic*"] verdict
        } -result pass
    }
}

foreach amplitude [lrange [lsort -real $ampm::amplitudes] 1 end] {
    set millivolts [ampm::millivolts $amplitude]
    foreach edge {rise fall} {
        test simulation-held-$millivolts-$edge "held pair into an ideal RC, $edge crossing shift at $millivolts mV" -body {
            misses::compared simulation-held-$millivolts-$edge [simulated "held pair*$edge crossing shift $millivolts mV*"]
        } -result pass
    }
}

# The notes' form gets the sign wrong, so the row must miss, and on sign.
test simulation-shift-notes {the notes' small-V_m form misses on sign} -body {
    set notes [simulated "*notes' small-V_m form*"]
    list [dict get $notes verdict] [expr {[dict get $notes hand] * [dict get $notes ngspice] < 0}]
} -result {miss 1}

test simulation-stage {the stage in place reports a shift on both edges} -body {
    if {$run_status} {
        error $run_rows
    }
    set shifts [lmap row $run_rows {
        expr {[string match "stage *before*crossing shift*" [dict get $row name]] ? [dict get $row verdict] : [continue]}
    }]
    list [llength $shifts] [lsort -unique $shifts]
} -result [list [expr {2 * ([llength $ampm::stage_amplitudes] - 1)}] reported]

cleanupTests
