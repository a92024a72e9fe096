# AM/PM zero-crossing shift of one gain stage, by hand from its cubic and
# its pole, and in ngspice ("AM/PM conversion in a differential pair")

namespace eval ampm {
    # Stage 3 sits mid-cascade. Its pair with the sources tied, on the
    # table's loads and a linear C, is the notes' circuit.
    variable stage 3
    variable corner tt

    # The design's 1.25 Gb/s alternating bits, as in the ampm bench. Each
    # tied output gets C = wrc / (w R_load). The pair's r_o parallels the
    # load, so the measured wRC lands near 0.75, where the first-order
    # shift (A3/A1) sin(theta2 - 3 theta1) is within a fifth of its peak
    # and the added C is about nine tenths of the output node.
    variable frequency 625e6
    variable wrc 0.9
    variable wrc_range {0.5 1}

    # The cubic fitted over the largest amplitude must hold at every one.
    variable amplitudes {10e-3 60e-3 100e-3}

    # The held pairs' current runs through an ideal RC of this R.
    variable ideal_ohm 1000

    # the design's stage 3 in place, degenerated and loaded by stage 4
    variable stage_amplitudes {5e-3 60e-3}

    # Every amplitude runs in the same deck, on the same time points, so the
    # integration error that does not depend on amplitude drops out of the
    # shift. A 1 ps run gave the same shifts to 1 fs.
    variable step 2e-12
    variable settle_periods 1
    variable measured_periods 1
    variable sweep_points 40

    # rms fit residual over the sweep, as a share of the cubic term at the
    # largest amplitude
    variable fit_limit 0.02

    # A single pole delays a sine's crossing by its phase, atan(wRC)/w, not
    # by RC, which reads 17 % high at wRC = 0.75. 5 % tells the two apart and
    # leaves room for the pair's own lag of about 2 %.
    variable delay_tolerance 0.05

    # Neither the step nor the fit range moves the shift by more than a few
    # percent. The rest is room for what the model leaves out, and 30 %
    # still tells a factor of two.
    variable shift_tolerance 0.3
}

# input checks

# hand model

# The pair's output alpha1 V + alpha3 V^3 for V = V_m sin(wt) has a
# fundamental alpha1 V_m + 3/4 alpha3 V_m^3 and a third harmonic
# -1/4 alpha3 V_m^3, since sin^3 x = (3 sin x - sin 3x) / 4. The notes print
# 3/4 on the third harmonic. Both go through R / (1 + jwRC).
proc ampm::model {alpha1 alpha3 rc frequency amplitude} {
    set alpha1 [sizing::positive "alpha1" $alpha1]
    set alpha3 [sizing::number "alpha3" $alpha3]
    set rc [sizing::positive "RC" $rc]
    set omega [expr {2 * acos(-1) * [sizing::positive "frequency" $frequency]}]
    set amplitude [sizing::positive "amplitude" $amplitude]

    set x [expr {$omega * $rc}]
    set fundamental [expr {$alpha1 * $amplitude + 0.75 * $alpha3 * pow($amplitude, 3)}]
    if {$fundamental <= 0} {
        error "the fundamental $fundamental is not positive at V_m = $amplitude, past the cubic"
    }
    return [dict create omega $omega \
        fundamental $fundamental third [expr {0.25 * $alpha3 * pow($amplitude, 3)}] \
        gain_ratio [expr {sqrt((1 + $x * $x) / (1 + 9 * $x * $x))}] \
        theta1 [expr {-atan($x)}] theta2 [expr {-atan(3 * $x)}]]
}

# Output zero crossing after the input's, the exact root of
#   A1 B1 sin(wt + theta1) - A3 B3 sin(3wt + theta2) = 0
# next to the small-signal crossing wt = -theta1, by Newton's method.
proc ampm::delay {alpha1 alpha3 rc frequency amplitude} {
    set model [ampm::model $alpha1 $alpha3 $rc $frequency $amplitude]
    dict with model {}
    set ratio [expr {$gain_ratio * $third / $fundamental}]
    set phase [expr {-$theta1}]
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set value [expr {sin($phase + $theta1) - $ratio * sin(3 * $phase + $theta2)}]
        set slope [expr {cos($phase + $theta1) - 3 * $ratio * cos(3 * $phase + $theta2)}]
        if {$slope <= 0} {
            error "no single output crossing near the small-signal one at V_m = $amplitude"
        }
        set change [expr {$value / $slope}]
        set phase [expr {$phase - $change}]
        if {abs($change) < 1e-15} {
            return [expr {$phase / $omega}]
        }
    }
    error "the crossing did not converge at V_m = $amplitude"
}

# the notes' root of the crossing condition linearised about wt = 0
proc ampm::linearised {alpha1 alpha3 rc frequency amplitude} {
    set model [ampm::model $alpha1 $alpha3 $rc $frequency $amplitude]
    dict with model {}
    set first [expr {$fundamental}]
    set third [expr {$gain_ratio * $third}]
    return [expr {(-$first * sin($theta1) + $third * sin($theta2)) \
        / ($omega * ($first * cos($theta1) - 3 * $third * cos($theta2)))}]
}

# The notes' small-V_m form, -tan(theta1)/w + (A3/A1)(B3/B1) sin(theta2) / (w cos(theta1))
# with B3/B1 = 1/4 (alpha3/alpha1) V_m^2. It drops a term of the same order
# as the one it keeps, and its shift has the wrong sign.
proc ampm::approximate {alpha1 alpha3 rc frequency amplitude} {
    set model [ampm::model $alpha1 $alpha3 $rc $frequency $amplitude]
    dict with model {}
    set ratio [expr {0.25 * $alpha3 / $alpha1 * $amplitude * $amplitude}]
    return [expr {(-tan($theta1) + $gain_ratio * $ratio * sin($theta2) / cos($theta1)) / $omega}]
}

# the notes' first term, -tan(theta1)/w, which is RC itself
proc ampm::small_signal {rc frequency} {
    set omega [expr {2 * acos(-1) * [sizing::positive "frequency" $frequency]}]
    set theta1 [expr {-atan($omega * [sizing::positive "RC" $rc])}]
    return [expr {-tan($theta1) / $omega}]
}

# a sine's crossing delay through one pole, -theta1/w
proc ampm::phase_delay {rc frequency} {
    set omega [expr {2 * acos(-1) * [sizing::positive "frequency" $frequency]}]
    return [expr {atan($omega * [sizing::positive "RC" $rc]) / $omega}]
}

# each amplitude's delay less the smallest amplitude's, from one formula
proc ampm::shifts {formula alpha1 alpha3 rc frequency amplitudes} {
    if {[llength $amplitudes] < 2} {
        error "fewer than two amplitudes: '$amplitudes'"
    }
    foreach amplitude $amplitudes {
        sizing::positive "amplitude" $amplitude
    }
    set amplitudes [lsort -real $amplitudes]
    set base [ampm::$formula $alpha1 $alpha3 $rc $frequency [lindex $amplitudes 0]]
    set shifts [dict create]
    foreach amplitude [lrange $amplitudes 1 end] {
        dict set shifts $amplitude \
            [expr {[ampm::$formula $alpha1 $alpha3 $rc $frequency $amplitude] - $base}]
    }
    return $shifts
}

# The fit must leave a residual well under the cubic term it measures, or
# alpha3 is not the pair's.
proc ampm::fit_check {alpha3 residual largest} {
    variable fit_limit
    set alpha3 [sizing::number "alpha3" $alpha3]
    set residual [sizing::number "fit residual" $residual]
    if {$residual < 0} {
        error "fit residual $residual is negative"
    }
    set cubic [expr {abs($alpha3) * pow([sizing::positive "amplitude" $largest], 3)}]
    if {$cubic == 0 || $residual > $fit_limit * $cubic} {
        error "the cubic fit over +-$largest V leaves $residual V against a cubic term of $cubic V"
    }
    return [expr {$residual / $cubic}]
}

# deck

# the table's stage with its sources tied, and no R_S, C_S or C_n, as the
# notes' plain pair
proc ampm::tied {index stage} {
    set name la_stage$index
    set kept {}
    foreach line [split [string trimright [sizing::stage $index $stage] \n] \n] {
        if {[regexp {^X(rs\d+_r|cs[ab]|cn[pn])\d+ } $line]} {
            continue
        }
        if {$line eq ".ends $name"} {
            lappend kept "Vtie S1 S2 0"
        }
        lappend kept $line
    }
    if {[lindex $kept end] ne ".ends $name"} {
        error "the stage netlist does not end with .ends $name"
    }
    return [string map [list $name ampm_tied$index] [join $kept \n]]\n
}

proc ampm::measures {count start crossings} {
    set text ""
    for {set index 1} {$index <= $count} {incr index} {
        append text "let in$index = v(d$index)\nlet out$index = v(o${index}p) - v(o${index}n)\n"
        foreach edge {rise fall} {
            set names {}
            for {set crossing 1} {$crossing <= $crossings} {incr crossing} {
                set name ${edge}_${index}_$crossing
                append text "meas tran $name trig in$index val=0 $edge=$crossing td=$start"
                append text " targ out$index val=0 $edge=$crossing td=$start\n"
                lappend names $name
            }
            append text "let delay_${edge}_$index = ([join $names { + }]) / $crossings\n"
            append text "echo \"delay_${edge}_$index = \$&delay_${edge}_$index\"\n"
        }
    }
    return $text
}

proc ampm::drive {index amplitude} {
    variable frequency
    set ac [expr {$index == 1 ? "ac 1" : "ac 0"}]
    set text "Vd$index d$index 0 dc 0 $ac sin(0 $amplitude $frequency)\n"
    append text "Ep$index i${index}p cm d$index 0 0.5\nEn$index i${index}n cm d$index 0 -0.5\n"
    return $text
}

# The tied pairs come first, so drive 1 is the smallest tied amplitude, and
# the ac and operating-point probes read it. Their held twins put the
# pair's current alone through an ideal RC, with no drain swing.
proc ampm::drives {held} {
    variable stage
    variable amplitudes
    variable stage_amplitudes
    variable ideal_ohm
    set next [expr {$stage + 1}]
    set text ""
    set alters ""
    set ideal_alters ""
    set index 0
    foreach amplitude [lsort -real $amplitudes] {
        incr index
        append text [ampm::drive $index $amplitude]
        append text "Xs$index i${index}p i${index}n o${index}p o${index}n vdd 0 vbn vcasn ampm_tied$stage\n"
        append text "Cp$index o${index}p 0 1f\nCn$index o${index}n 0 1f\n"
        append alters "alter cp$index = \$&cload\nalter cn$index = \$&cload\n"
    }
    foreach amplitude [lsort -real $amplitudes] {
        incr index
        append text [ampm::drive $index $amplitude]
        append text "Xs$index i${index}p i${index}n h${index}p h${index}n vdd 0 vbn vcasn ampm_tied$stage\n"
        append text "Vhp$index h${index}p 0 $held\nVhn$index h${index}n 0 $held\n"
        foreach side {p n} {
            append text "F$side$index 0 o$index$side Vh$side$index 1\n"
            append text "R$side$index o$index$side 0 $ideal_ohm\nCq$side$index o$index$side 0 1f\n"
            append ideal_alters "alter cq$side$index = \$&cideal\n"
        }
    }
    foreach amplitude [lsort -real $stage_amplitudes] {
        incr index
        append text [ampm::drive $index $amplitude]
        append text "Xs$index i${index}p i${index}n o${index}p o${index}n vdd 0 vbn vcasn la_stage$stage\n"
        append text "Xn$index o${index}p o${index}n n${index}p n${index}n vdd 0 vbn vcasn la_stage$next\n"
    }
    return [list $text $alters $ideal_alters]
}

proc ampm::deck {table figures} {
    variable stage
    variable corner
    variable frequency
    variable wrc
    variable amplitudes
    variable stage_amplitudes
    variable step
    variable settle_periods
    variable measured_periods
    variable sweep_points

    set next [expr {$stage + 1}]
    set stages [dict get $table stages]
    set period [expr {1.0 / $frequency}]
    set start [expr {($settle_periods + 0.25) * $period}]
    # one pole delays a crossing by less than a quarter period
    set stop [expr {($settle_periods + $measured_periods + 0.3) * $period}]
    set largest [tcl::mathfunc::max {*}$amplitudes]
    variable ideal_ohm
    set held [dict get $figures out_cm_$stage]
    lassign [ampm::drives $held] drives alters ideal_alters

    return [sizing::deck ampm [dict create \
        header [sizing::header $corner] \
        netlist [ampm::tied $stage [dict get $stages $stage]][sizing::stage $stage [dict get $stages $stage]][sizing::stage $next [dict get $stages $next]] \
        tied ampm_tied$stage \
        vbn [dict get $figures vbn] vcasn [dict get $figures vcasn] \
        cm [dict get $figures out_cm_[expr {$stage - 1}]] held $held \
        drives $drives alters $alters wrc $wrc frequency $frequency \
        ideal_ohm $ideal_ohm ideal_alters $ideal_alters \
        side_b @m.xs1.xb1.msky130_fd_pr__nfet_01v8 fingers [dict get $stages $stage pair fingers] \
        sweep_from [expr {-$largest}] sweep_to $largest sweep_step [expr {2.0 * $largest / $sweep_points}] \
        step $step stop $stop start [expr {$settle_periods * $period}] \
        measures [ampm::measures [expr {2 * [llength $amplitudes] + [llength $stage_amplitudes]}] \
            $start $measured_periods]]]
}

# figures of a log

proc ampm::measured {log} {
    variable amplitudes
    variable stage_amplitudes
    set figures [dict create]
    foreach name {out_cm load_ohm cload alpha1 alpha3 fit_residual
            held_alpha1 held_alpha3 held_residual f3db} {
        dict set figures $name [sizing::value $log $name]
    }
    set index 0
    foreach group {tied held stage} list [list $amplitudes $amplitudes $stage_amplitudes] {
        foreach amplitude [lsort -real $list] {
            incr index
            foreach edge {rise fall} {
                set delay [sizing::value $log delay_${edge}_$index]
                if {$delay <= 0} {
                    error "the $edge delay at V_m = $amplitude is $delay, not after the input"
                }
                dict set figures $group $edge $amplitude $delay
            }
        }
    }
    return $figures
}

proc ampm::figure {name value unit} {
    variable corner
    return [dict create name $name corner $corner value $value unit $unit limit - verdict reported]
}

proc ampm::millivolts {amplitude} {
    return [format %g [expr {$amplitude * 1e3}]]
}

proc ampm::picoseconds {seconds} {
    return [expr {$seconds * 1e12}]
}

# hand values from the fitted cubic and the tied stage's pole against the
# simulated delays
# One row an edge and amplitude: the model's shift against the change of
# the simulated delay from the smallest amplitude. The name takes the edge
# and "A mV against B mV".
proc ampm::shift_rows {case name shifts figures smallest} {
    variable shift_tolerance
    set rows {}
    dict for {amplitude shift} $shifts {
        foreach edge {rise fall} {
            set change [expr {[dict get $figures $case $edge $amplitude] - [dict get $figures $case $edge $smallest]}]
            set amplitudes "[ampm::millivolts $amplitude] mV against [ampm::millivolts $smallest] mV"
            lappend rows [sizing::compare [format $name $edge $amplitudes] \
                [ampm::picoseconds $shift] [ampm::picoseconds $change] $shift_tolerance]
        }
    }
    return $rows
}

proc ampm::compare {figures} {
    variable stage
    variable frequency
    variable amplitudes
    variable stage_amplitudes
    variable wrc_range
    variable delay_tolerance
    variable shift_tolerance

    foreach name {alpha1 alpha3 load_ohm cload f3db fit_residual} {
        set $name [dict get $figures $name]
    }
    set f3db [sizing::positive "f_-3dB" $f3db]
    set load_ohm [sizing::positive "load resistance" $load_ohm]
    set cload [sizing::positive "load capacitance" $cload]
    set rc [expr {1.0 / (2 * acos(-1) * $f3db)}]
    set wrc [expr {2 * acos(-1) * $frequency * $rc}]
    lassign $wrc_range low high
    if {$wrc < $low || $wrc > $high} {
        error "wRC = [format %.3f $wrc] is outside $low to $high, so the shift is not measured where the model is tested"
    }
    set ordered [lsort -real $amplitudes]
    set smallest [lindex $ordered 0]
    set largest [lindex $ordered end]
    set share [ampm::fit_check $alpha3 $fit_residual $largest]

    set rows {}
    lappend rows [ampm::figure "tied stage $stage alpha1" $alpha1 V/V]
    lappend rows [ampm::figure "tied stage $stage alpha3" $alpha3 V/V^3]
    lappend rows [ampm::figure "tied stage $stage alpha3/alpha1" [expr {$alpha3 / $alpha1}] 1/V^2]

    # The pair's current also follows its drain voltage. On its loads the
    # sweep moves the drains with the input, and in the transient they lag
    # it by the pole, which the model leaves out.
    set held_alpha1 [sizing::positive "held alpha1" [dict get $figures held_alpha1]]
    set held_alpha3 [dict get $figures held_alpha3]
    set held_share [ampm::fit_check $held_alpha3 [dict get $figures held_residual] $largest]
    lappend rows [ampm::figure "tied stage $stage alpha3/alpha1, outputs held" \
        [expr {$held_alpha3 / $held_alpha1}] 1/V^2]
    lappend rows [ampm::figure "cubic fit residual over +-[ampm::millivolts $largest] mV, outputs held" \
        [expr {100 * $held_share}] "% of the cubic term"]
    lappend rows [ampm::figure "cubic fit residual over +-[ampm::millivolts $largest] mV" \
        [expr {100 * $share}] "% of the cubic term"]
    lappend rows [ampm::figure "tied stage $stage load R" $load_ohm ohm]
    lappend rows [ampm::figure "added C on each output" [expr {$cload * 1e15}] fF]
    lappend rows [ampm::figure "tied stage $stage f_-3dB" [expr {$f3db / 1e9}] GHz]
    lappend rows [ampm::figure "wRC at [format %g [expr {$frequency / 1e6}]] MHz" $wrc -]
    lappend rows [ampm::figure "notes' first term -tan(theta1)/w = RC" \
        [ampm::picoseconds [ampm::small_signal $rc $frequency]] ps]

    foreach edge {rise fall} {
        lappend rows [sizing::compare "phase delay atan(wRC)/w against the [ampm::millivolts $smallest] mV $edge delay (ps)" \
            [ampm::picoseconds [ampm::phase_delay $rc $frequency]] \
            [ampm::picoseconds [dict get $figures tied $edge $smallest]] $delay_tolerance]
    }

    lappend rows {*}[ampm::shift_rows tied "%s crossing shift %s, cubic through RC (ps)" \
        [ampm::shifts delay $alpha1 $alpha3 $rc $frequency $ordered] $figures $smallest]

    # the held pair's current through an ideal RC at the same pole
    lappend rows {*}[ampm::shift_rows held "held pair into an ideal RC, %s crossing shift %s (ps)" \
        [ampm::shifts delay $held_alpha1 $held_alpha3 $rc $frequency $ordered] $figures $smallest]

    # The notes' form moves the crossing later where the pair moves it
    # earlier, so this row is a miss on sign.
    set notes [ampm::shifts approximate $alpha1 $alpha3 $rc $frequency $ordered]
    set change 0.0
    foreach edge {rise fall} {
        set change [expr {$change + ([dict get $figures tied $edge $largest] \
            - [dict get $figures tied $edge $smallest]) / 2.0}]
    }
    lappend rows [sizing::compare \
        "crossing shift [ampm::millivolts $largest] mV against [ampm::millivolts $smallest] mV, notes' small-V_m form (ps)" \
        [ampm::picoseconds [dict get $notes $largest]] [ampm::picoseconds $change] $shift_tolerance]
    lappend rows [ampm::figure "notes' linearised root less RC at [ampm::millivolts $largest] mV" \
        [ampm::picoseconds [expr {[ampm::linearised $alpha1 $alpha3 $rc $frequency $largest] - $rc}]] ps]

    foreach amplitude $ordered {
        foreach edge {rise fall} {
            lappend rows [ampm::figure "tied stage $stage $edge delay at [ampm::millivolts $amplitude] mV" \
                [ampm::picoseconds [dict get $figures tied $edge $amplitude]] ps]
        }
    }
    foreach amplitude $ordered {
        lappend rows [ampm::figure "held pair into an ideal RC, rise delay at [ampm::millivolts $amplitude] mV" \
            [ampm::picoseconds [dict get $figures held rise $amplitude]] ps]
    }

    # the design's stage in place, reported only
    set placed [lsort -real $stage_amplitudes]
    set first [lindex $placed 0]
    foreach amplitude $placed {
        foreach edge {rise fall} {
            set delay [dict get $figures stage $edge $amplitude]
            lappend rows [ampm::figure "stage $stage before stage [expr {$stage + 1}], $edge delay at [ampm::millivolts $amplitude] mV" \
                [ampm::picoseconds $delay] ps]
            if {$amplitude != $first} {
                lappend rows [ampm::figure "stage $stage before stage [expr {$stage + 1}], $edge crossing shift [ampm::millivolts $amplitude] mV against [ampm::millivolts $first] mV" \
                    [ampm::picoseconds [expr {$delay - [dict get $figures stage $edge $first]}]] ps]
            }
        }
    }
    return $rows
}

# entry: stage bias and input common mode from the cut at the same corner
proc ampm::rows {table folder} {
    variable corner
    variable stage
    foreach index [list $stage [expr {$stage + 1}]] {
        if {![dict exists $table stages $index]} {
            error "the table has no stages entry for stage $index"
        }
    }
    set cut [cut::run $table $corner [file join $folder cut]]
    set log [sizing::run [file join $folder ampm] ampm [ampm::deck $table $cut]]
    return [ampm::compare [ampm::measured $log]]
}
