# The offset loop: its netlist, the hand loop line and the closed-loop deck

namespace eval loop {
    variable corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

    variable points 100
    variable probe_hz 1e3
    variable cm 1.4

    # probe voltages across the copies of R_F (near the stage-5 outputs) and
    # of R_S (near stage 1's sources)
    variable rf_bias {1.45 1.40}
    variable rs_bias {0.55 0.50}

    # bounds of the plan
    variable ratio_bounds {0.05 0.15}
    variable least_loop_gain 14
    variable greatest_low_hz 1e6
    variable fault_offset_mv 27

    # The hand r and A_s take every small-signal parameter from the same
    # operating point that the AC runs linearise, so what is left is the
    # tails' output resistance and the resistors' voltage coefficient, under
    # 2 %. Five percent still catches a g_m read off the wrong device.
    variable ratio_tolerance 0.05
    variable sense_tolerance 0.05

    # The hand f_low keeps the loop's excess phase at the corner (RHP zero,
    # drain pole, R_F's own capacitance), which moves the -3 dB point about
    # 10 % below T0 / (2 pi tau) at these sizes. What is left is A at 100 MHz
    # against A at f_low, and the phase taken as a pure delay, a few percent.
    variable low_tolerance 0.1

    # The range sweep holds the feedback pair to one side with this much
    # across the sense drains. At ss_cold 0.3 V still left 0.4 % of I_f on
    # the off side, 0.4 V leaves 0.02 % and keeps the high drain under VDD.
    variable steer 0.4
    variable sweep_mv 40
    variable ramp_us 4
    variable hold_us 0.5

    # The hand range takes G_m1 at balance, while at each crossing the pair
    # carries I_f more on one side (about 12 % of its tail at ss_cold), so
    # the pair's compression and the tail's output resistance leave a few
    # percent. Ten percent still catches I_f / 2 or 2 I_f.
    variable range_tolerance 0.1

    # figures that every closed-loop run must print
    variable names {
        idd_ma r_f r_s cf_f cd_f crf_f gm1 gmb1 gds1 half_tail1 out_cm1 drop1 gms gds_sense sense_id sense_cm
        sense_load sense_tail_id gmf feedback_id loop_vdiff_mv feedback_margin_mv sense_margin_mv
        gain_db low_hz bw_mhz low_peaking_db sense_gain_sim ratio_sim
    }
}

# hand formulas, SI units

# D1 = 1 + (g_m1 + g_mb1 + g_ds1) R_S / 2. The pair's sources sit about
# 0.5 V over its p-well, so the body effect is kept beside the notes' g_m.
proc loop::degeneration {gm gmb gds rs} {
    set gm [sizing::positive g_m1 $gm]
    set gmb [sizing::not_negative g_mb1 $gmb]
    set gds [sizing::not_negative g_ds1 $gds]
    set rs [sizing::positive R_S $rs]
    return [expr {1.0 + ($gm + $gmb + $gds) * $rs / 2.0}]
}

# r = g_mf / G_m1 with G_m1 = g_m1 / D1
proc loop::ratio {gmf gm1 degeneration} {
    set gmf [sizing::positive g_mf $gmf]
    set gm1 [sizing::positive g_m1 $gm1]
    set degeneration [sizing::positive D1 $degeneration]
    if {$degeneration < 1} {
        error "D1 $degeneration is below 1"
    }
    return [expr {$gmf * $degeneration / $gm1}]
}

# A_s = g_ms (R_L || r_o)
proc loop::sense_gain {gms load gds} {
    set gms [sizing::positive g_ms $gms]
    set load [sizing::positive "sense load" $load]
    set gds [sizing::not_negative g_ds $gds]
    return [expr {$gms / (1.0 / $load + $gds)}]
}

# T0 = A A_s r
proc loop::loop_gain {gain sense ratio} {
    return [expr {[sizing::positive A $gain] * [sizing::positive A_s $sense] * [sizing::positive r $ratio]}]
}

# The excess delay of the loop at f_low: the RHP zero C_F / g_ms, the drain
# pole C_d / (g_ms + 1/R_L) and R_F with its own capacitance C_RF spread
# along it, R_F C_RF / 6.
proc loop::excess_delay {gms load cf cd rf crf} {
    set gms [sizing::positive g_ms $gms]
    set load [sizing::positive "sense load" $load]
    set cf [sizing::positive C_F $cf]
    set cd [sizing::not_negative C_d $cd]
    set rf [sizing::positive R_F $rf]
    set crf [sizing::not_negative C_RF $crf]
    return [expr {$cf / $gms + $cd / ($gms + 1.0 / $load) + $rf * $crf / 6.0}]
}

# f_c = A A_s r / (2 pi R_F C_F (1 + A_s)) is where the loop gain crosses
# one. With T = (f_c / f) exp(-j (pi/2 + phi)) and phi = 2 pi f delay, the
# gain A / (1 + T) is 3 dB under A where f_c / f = sin phi + sqrt(1 + sin^2 phi).
proc loop::low_corner {gain sense ratio rf cf {delay 0}} {
    set product [loop::loop_gain $gain $sense $ratio]
    set rf [sizing::positive R_F $rf]
    set cf [sizing::positive C_F $cf]
    set delay [sizing::not_negative "excess delay" $delay]
    set crossing [expr {$product / (2.0 * acos(-1) * $rf * $cf * (1.0 + $sense))}]
    set low $crossing
    for {set step 0} {$step < 20} {incr step} {
        set phase [expr {2.0 * acos(-1) * $low * $delay}]
        if {$phase >= acos(-1) / 2} {
            error "excess phase [format %.0f [expr {$phase * 180 / acos(-1)}]] degrees at the low corner"
        }
        set low [expr {$crossing / (sin($phase) + sqrt(1.0 + pow(sin($phase), 2)))}]
    }
    return $low
}

# g_ms / (2 pi C_F)
proc loop::rhp_zero {gms cf} {
    return [expr {[sizing::positive g_ms $gms] / (2.0 * acos(-1) * [sizing::positive C_F $cf])}]
}

# The feedback pair fully steered puts its whole tail current I_f into one
# stage-1 load, which stage 1 matches with G_m1 times this input offset.
proc loop::range {current gm1 degeneration} {
    set current [sizing::positive "feedback current" $current]
    set gm1 [sizing::positive g_m1 $gm1]
    set degeneration [sizing::positive D1 $degeneration]
    return [expr {$current * $degeneration / $gm1}]
}

# At balance half the feedback current flows in each stage-1 load.
proc loop::extra_drop {current load} {
    return [expr {[sizing::positive "feedback current" $current] / 2.0 * [sizing::positive "stage-1 load" $load]}]
}

proc loop::from_db {db} {
    return [expr {pow(10.0, [sizing::number "gain in dB" $db] / 20.0)}]
}

# netlist

proc loop::entry {loop part keys} {
    if {![dict exists $loop $part]} {
        error "the loop has no $part"
    }
    set entry [dict get $loop $part]
    sizing::numbers "loop $part" $entry $keys
    return $entry
}

# R_F is a res_array whose legs are joined in series, half of them a side.
proc loop::rf_side {name from to body entry} {
    set legs [dict get $entry legs]
    if {$legs % 2} {
        error "R_F has $legs legs, not an even count"
    }
    set text ""
    set node $from
    for {set leg 1} {$leg <= $legs / 2} {incr leg} {
        set next [expr {$leg == $legs / 2 ? $to : "${name}_leg$leg"}]
        append text [sizing::res_leg $name$leg $node $next $body $entry]
        set node $next
    }
    return $text
}

# Each stage-5 output feeds R_F into one sense gate, and C_F from the sense
# drain back to that gate makes each side a Miller integrator. The sense
# drain fed from OUTP (dp) drives the feedback device on FBN, so a positive
# output offset pulls stage 1's OUTP down and the loop is negative.
proc loop::subckt {loop} {
    set rf [loop::entry $loop rf {w l segments legs}]
    set cf [sizing::half [loop::entry $loop cf {unit rows columns}]]
    set sense [loop::entry $loop sense {w l fingers}]
    set sense_load [loop::entry $loop sense_load {w l segments}]
    set sense_tail [loop::entry $loop sense_tail {w l ref ratio cw cl}]
    set drain_cap [sizing::half [loop::entry $loop drain_cap {unit rows columns}]]
    set feedback [loop::entry $loop feedback {w l fingers}]
    set feedback_tail [loop::entry $loop feedback_tail {w l ref ratio cw cl}]

    set text ".subckt la_loop OUTP OUTN FBP FBN VDD VSS VBN VCASN\n"

    # integrators
    append text [loop::rf_side rfp OUTP gp VSS $rf]
    append text [loop::rf_side rfn OUTN gn VSS $rf]
    append text [sizing::mim cfp gp dp $cf]
    append text [sizing::mim cfn gn dn $cf]
    append text [sizing::res_leg loadp VDD dp VSS $sense_load]
    append text [sizing::res_leg loadn VDD dn VSS $sense_load]
    dict with sense {
        append text [sizing::fet sa nfet dp gp ss VSS $w $l $fingers]
        append text [sizing::fet sb nfet dn gn ss VSS $w $l $fingers]
    }
    append text [sizing::half_tail st ss VBN VCASN VSS $sense_tail]
    append text [sizing::mim cdp dp VSS $drain_cap]
    append text [sizing::mim cdn dn VSS $drain_cap]

    # feedback pair onto the stage-1 loads
    dict with feedback {
        append text [sizing::fet fa nfet FBN dp fs VSS $w $l $fingers]
        append text [sizing::fet fb nfet FBP dn fs VSS $w $l $fingers]
    }
    append text [sizing::half_tail ft fs VBN VCASN VSS $feedback_tail]
    append text ".ends la_loop\n"
    return $text
}

# the five stages and the bias with the loop closed around them
proc loop::amplifier {table} {
    set text [sizing::bias [dict get $table bias]]
    dict for {index stage} [dict get $table stages] {
        append text [sizing::stage $index $stage]
    }
    append text [loop::subckt [dict get $table loop]]

    append text ".subckt la_amp INP INN OUTP OUTN VDD VSS\n"
    append text "Xbias VDD VSS VBN VCASN VCASP la_bias\n"
    set inputs {INP INN}
    dict for {index stage} [dict get $table stages] {
        set outputs [expr {$index == 5 ? {OUTP OUTN} : [list o${index}p o${index}n]}]
        append text "Xs$index [join $inputs] [join $outputs] VDD VSS VBN VCASN la_stage$index\n"
        set inputs $outputs
    }
    append text "Xloop OUTP OUTN o1p o1n VDD VSS VBN VCASN la_loop\n"
    append text ".ends la_amp\n"
    return $text
}

# copies of R_F a side, R_S and one half of C_F and of the drain capacitor
proc loop::probes {table} {
    set loop [dict get $table loop]
    set text ".subckt la_probe_rf A B VSS\n"
    append text [loop::rf_side rf A B VSS [loop::entry $loop rf {w l segments legs}]]
    append text ".ends la_probe_rf\n"

    set rs [dict get $table stages 1 rs]
    append text ".subckt la_probe_rs A B VSS\n"
    for {set leg 1} {$leg <= [dict get $rs legs]} {incr leg} {
        append text [sizing::res_leg rs$leg A B VSS $rs]
    }
    append text ".ends la_probe_rs\n"

    append text ".subckt la_probe_cf A B\n"
    append text [sizing::mim cf A B [sizing::half [loop::entry $loop cf {unit rows columns}]]]
    append text ".ends la_probe_cf\n"

    append text ".subckt la_probe_cd A B\n"
    append text [sizing::mim cd A B [sizing::half [loop::entry $loop drain_cap {unit rows columns}]]]
    append text ".ends la_probe_cd\n"
    return $text
}

# deck

proc loop::device {path {finger 1}} {
    return "@m.xamp.$path$finger.msky130_fd_pr__nfet_01v8"
}

# least V_DS - V_DSAT over a list of {device drain source}
proc loop::margin {name devices} {
    set margins [lmap item $devices {
        lassign [lmap node $item {expr {$node eq "0" ? 0 : "v($node)"}}] -> drain source
        string cat "$drain - $source - [loop::device [lindex $item 0]]\[vdsat\]"
    }]
    set text "let margin = [lindex $margins 0]\n"
    foreach margin [lrange $margins 1 end] {
        append text "let next = $margin\nif next < margin\n  let margin = next\nend\n"
    }
    append text [sizing::echo $name "margin * 1e3"]
    return $text
}

proc loop::op_probes {table} {
    set loop [dict get $table loop]
    set sense [dict get $loop sense fingers]
    set feedback [dict get $loop feedback fingers]
    set pair [dict get $table stages 1 pair fingers]
    set tail [dict get $table stages 1 tail]
    set half_tail [expr {[dict get $tail ref] * [dict get $tail ratio]}]
    set feedback_tail [expr {[dict get $loop feedback_tail ref] * [dict get $loop feedback_tail ratio]}]
    set sense_tail [expr {[dict get $loop sense_tail ref] * [dict get $loop sense_tail ratio]}]

    set text ""
    append text [sizing::echo gm1 "[loop::device xs1.xa]\[gm\] * $pair"]
    append text [sizing::echo gmb1 "[loop::device xs1.xa]\[gmbs\] * $pair"]
    append text [sizing::echo gds1 "[loop::device xs1.xa]\[gds\] * $pair"]
    append text [sizing::echo half_tail1 "[loop::device xs1.xt1mo]\[id\] * $half_tail"]
    append text [sizing::echo out_cm1 "(v(xamp.o1p) + v(xamp.o1n)) / 2"]
    append text [sizing::echo drop1 "v(vdd) - out_cm1"]

    append text [sizing::echo gms "[loop::device xloop.xsa]\[gm\] * $sense"]
    append text [sizing::echo gds_sense "[loop::device xloop.xsa]\[gds\] * $sense"]
    append text [sizing::echo sense_id "[loop::device xloop.xsa]\[id\] * $sense"]
    append text [sizing::echo sense_cm "(v(xamp.xloop.dp) + v(xamp.xloop.dn)) / 2"]
    append text [sizing::echo sense_load "(v(vdd) - v(xamp.xloop.dp)) / sense_id"]
    append text [sizing::echo sense_tail_id "[loop::device xloop.xstmo]\[id\] * $sense_tail"]
    append text [sizing::echo gmf "[loop::device xloop.xfa]\[gm\] * $feedback"]
    append text [sizing::echo feedback_id "[loop::device xloop.xftmo]\[id\] * $feedback_tail"]
    append text [sizing::echo loop_vdiff_mv "(v(xamp.xloop.dp) - v(xamp.xloop.dn)) * 1e3"]

    append text [loop::margin feedback_margin_mv {
        {xloop.xfa xamp.o1n xamp.xloop.fs}
        {xloop.xfb xamp.o1p xamp.xloop.fs}
        {xloop.xftco xamp.xloop.fs xamp.xloop.ft_out}
        {xloop.xftmo xamp.xloop.ft_out 0}
    }]
    append text [loop::margin sense_margin_mv {
        {xloop.xsa xamp.xloop.dp xamp.xloop.ss}
        {xloop.xsb xamp.xloop.dn xamp.xloop.ss}
        {xloop.xstco xamp.xloop.ss xamp.xloop.st_out}
        {xloop.xstmo xamp.xloop.st_out 0}
    }]
    return $text
}

proc loop::deck {table corner} {
    variable points
    variable probe_hz
    variable cm
    variable rf_bias
    variable rs_bias
    return [sizing::deck loop [dict create \
        header [sizing::header $corner] \
        netlist "[loop::amplifier $table][loop::probes $table]" \
        cm $cm points $points probe_hz $probe_hz \
        rf_high [lindex $rf_bias 0] rf_low [lindex $rf_bias 1] \
        rs_high [lindex $rs_bias 0] rs_low [lindex $rs_bias 1] \
        op_probes [loop::op_probes $table]]]
}


# the deck's figures from its log
proc loop::figures {log} {
    variable names
    set figures [dict create]
    foreach name $names {
        dict set figures $name [sizing::value $log $name]
    }
    return $figures
}

proc loop::simulate {table corner folder} {
    set name loop_$corner
    return [loop::figures [sizing::run [file join $folder $name] $name [loop::deck $table $corner]]]
}

# The hand line of one corner, from the loop's operating point and a forward
# gain A in dB. A missing figure is an error.
proc loop::line {figures gain_db} {
    foreach name {gm1 gmb1 gds1 r_s gmf gms sense_load gds_sense feedback_id drop1 half_tail1
            r_f cf_f cd_f crf_f} {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        set $name [dict get $figures $name]
    }

    set gain [loop::from_db $gain_db]
    set degeneration [loop::degeneration $gm1 $gmb1 $gds1 $r_s]
    set ratio [loop::ratio $gmf $gm1 $degeneration]
    set sense [loop::sense_gain $gms $sense_load $gds_sense]
    set delay [loop::excess_delay $gms $sense_load $cf_f $cd_f $r_f $crf_f]
    set load1 [expr {[sizing::positive "stage-1 drop" $drop1] \
        / ([sizing::positive "stage-1 half tail" $half_tail1] + [sizing::positive "feedback current" $feedback_id] / 2.0)}]

    return [dict create \
        gain $gain degeneration $degeneration ratio $ratio sense $sense \
        loop_gain [loop::loop_gain $gain $sense $ratio] \
        low_hz [loop::low_corner $gain $sense $ratio $r_f $cf_f $delay] \
        crossing_hz [loop::low_corner $gain $sense $ratio $r_f $cf_f] \
        zero_hz [loop::rhp_zero $gms $cf_f] \
        range_mv [expr {1e3 * [loop::range $feedback_id $gm1 $degeneration]}] \
        current_ua [expr {1e6 * $feedback_id}] \
        drop_mv [expr {1e3 * [loop::extra_drop $feedback_id $load1]}] \
        rc_us [expr {1e6 * $r_f * $cf_f}]]
}

# rows

proc loop::row {name corner value unit limit verdict} {
    return [dict create name $name corner $corner value $value unit $unit limit $limit verdict $verdict]
}

proc loop::compared {name corner hand simulated tolerance} {
    return [dict replace [sizing::compare "$name, $corner" $hand $simulated $tolerance] corner $corner]
}

# Hand r, A_s and f_low against the closed-loop run
proc loop::comparisons {corner line figures} {
    variable ratio_tolerance
    variable sense_tolerance
    variable low_tolerance
    foreach name {ratio_sim sense_gain_sim low_hz} {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
    }
    return [list \
        [loop::compared "r = g_mf / G_m1" $corner [dict get $line ratio] \
            [dict get $figures ratio_sim] $ratio_tolerance] \
        [loop::compared "A_s" $corner [dict get $line sense] \
            [dict get $figures sense_gain_sim] $sense_tolerance] \
        [loop::compared "f_low against the closed loop" $corner [dict get $line low_hz] \
            [dict get $figures low_hz] $low_tolerance]]
}

proc loop::within {value low high} {
    expr {$value >= $low && $value <= $high ? "pass" : "miss"}
}

# The corner and value of the worst of a dict corner -> value as a row,
# judged against low and high ("" for none).
proc loop::worst {name values sense unit low high} {
    lassign [sizing::extreme $values $sense] corner value
    set limit [string trim [join [list [expr {$low eq "" ? "" : "at least $low"}] \
        [expr {$high eq "" ? "" : "at most $high"}]] ", "] ", "]
    if {$limit eq ""} {
        return [loop::row "$name ($sense)" $corner $value $unit - reported]
    }
    set verdict [loop::within $value [expr {$low eq "" ? -Inf : $low}] [expr {$high eq "" ? Inf : $high}]]
    return [loop::row "$name ($sense)" $corner $value $unit $limit $verdict]
}

# Budget rows at every corner and the worst corner of each bound. lines and
# figures map a corner to its hand line and to its closed-loop figures.
proc loop::budget {lines figures} {
    variable ratio_bounds
    variable least_loop_gain
    variable greatest_low_hz
    variable fault_offset_mv
    lassign $ratio_bounds ratio_low ratio_high

    set rows {}
    set worst [dict create]
    dict for {corner line} $lines {
        set op [dict get $figures $corner]
        set margin [expr {min([dict get $op feedback_margin_mv], [dict get $op sense_margin_mv])}]
        set low_mhz [expr {[dict get $line low_hz] / 1e6}]
        foreach {key value} [list ratio [dict get $line ratio] sense [dict get $line sense] \
                loop_gain [dict get $line loop_gain] low $low_mhz margin $margin \
                range [dict get $line range_mv]] {
            dict set worst $key $corner $value
        }

        set ratio [dict get $line ratio]
        set loop_gain [dict get $line loop_gain]
        lappend rows [loop::row "r = g_mf / G_m1" $corner $ratio - "$ratio_low to $ratio_high" \
            [loop::within $ratio $ratio_low $ratio_high]]
        foreach {name key scale unit} {g_m1 gm1 1e3 mS g_mf gmf 1e6 uS g_ms gms 1e6 uS} {
            lappend rows [loop::row $name $corner [expr {$scale * [dict get $op $key]}] $unit - reported]
        }
        lappend rows [loop::row "D1 = 1 + (g_m1 + g_mb1 + g_ds1) R_S / 2" $corner \
            [dict get $line degeneration] - - reported]
        lappend rows [loop::row "A_s" $corner [dict get $line sense] - "about 10" reported]
        lappend rows [loop::row "r A_s" $corner [expr {$ratio * [dict get $line sense]}] - "about 1" reported]
        lappend rows [loop::row "loop gain A A_s r" $corner $loop_gain - "at least $least_loop_gain" \
            [loop::within $loop_gain $least_loop_gain Inf]]
        lappend rows [loop::row "f_low" $corner $low_mhz MHz "at most [expr {$greatest_low_hz / 1e6}]" \
            [loop::within $low_mhz 0 [expr {$greatest_low_hz / 1e6}]]]
        lappend rows [loop::row "f_low without the excess phase" $corner \
            [expr {[dict get $line crossing_hz] / 1e6}] MHz - reported]
        lappend rows [loop::row "R_F C_F" $corner [dict get $line rc_us] us - reported]
        lappend rows [loop::row "RHP zero g_ms / (2 pi C_F)" $corner [expr {[dict get $line zero_hz] / 1e6}] \
            MHz "about 16" reported]
        lappend rows [loop::row "sense drain common mode" $corner [dict get $op sense_cm] V - reported]
        lappend rows [loop::row "least V_DS - V_DSAT in the loop" $corner $margin mV "at least 0" \
            [loop::within $margin 0 Inf]]
        lappend rows [loop::row "loop filter differential voltage" $corner [dict get $op loop_vdiff_mv] mV - reported]
        lappend rows [loop::row "feedback current" $corner [dict get $line current_ua] uA - reported]
        lappend rows [loop::row "extra stage-1 drop" $corner [dict get $line drop_mv] mV - reported]
        lappend rows [loop::row "loop range at the input" $corner [dict get $line range_mv] mV \
            "80 % load fault: $fault_offset_mv" reported]
        lappend rows [loop::row "bandwidth with the loop" $corner [dict get $op bw_mhz] MHz - reported]
        lappend rows [loop::row "gain peak below 100 MHz" $corner [dict get $op low_peaking_db] dB - reported]
        lappend rows [loop::row "loop tail current" $corner \
            [expr {1e3 * ([dict get $op sense_tail_id] + [dict get $op feedback_id])}] mA - reported]
        lappend rows [loop::row "supply current with the loop" $corner [dict get $op idd_ma] mA - reported]
    }

    lappend rows [loop::worst "r = g_mf / G_m1" [dict get $worst ratio] least - $ratio_low $ratio_high]
    lappend rows [loop::worst "r = g_mf / G_m1" [dict get $worst ratio] greatest - $ratio_low $ratio_high]
    lappend rows [loop::worst "A_s" [dict get $worst sense] least - "" ""]
    lappend rows [loop::worst "A_s" [dict get $worst sense] greatest - "" ""]
    lappend rows [loop::worst "loop gain A A_s r" [dict get $worst loop_gain] least - $least_loop_gain ""]
    lappend rows [loop::worst "f_low" [dict get $worst low] greatest MHz "" [expr {$greatest_low_hz / 1e6}]]
    lappend rows [loop::worst "least V_DS - V_DSAT in the loop" [dict get $worst margin] least mV 0 ""]
    lappend rows [loop::worst "loop range at the input" [dict get $worst range] least mV "" ""]
    return $rows
}

# Entry: the closed loop at every corner, or at the listed ones, A its own
# 100 MHz gain. The worst-corner rows are taken over the corners run.
proc loop::rows {table folder {run_corners ""}} {
    variable corners
    if {$run_corners eq ""} {
        set run_corners $corners
    }
    foreach corner $run_corners {
        sizing::corner $corner
    }
    foreach part {stages bias loop} {
        if {![dict exists $table $part]} {
            error "the table has no $part"
        }
    }
    set comparisons {}
    set lines [dict create]
    set figures [dict create]
    foreach corner $run_corners {
        set op [loop::simulate $table $corner $folder]
        set line [loop::line $op [dict get $op gain_db]]
        dict set lines $corner $line
        dict set figures $corner $op
        lappend comparisons {*}[loop::comparisons $corner $line $op]
    }
    return [concat $comparisons [loop::budget $lines $figures]]
}

# input range

# The same amplifier with a source across the sense drains, so that the
# feedback pair is held fully to one side and the loop is open. The source
# flips sign once, at the time given in microseconds.
proc loop::steered {netlist steer flip_us} {
    if {[string first "\n.ends la_loop" $netlist] < 0} {
        error "the netlist has no la_loop"
    }
    set steer [sizing::positive "steering voltage" $steer]
    set source [format "Vsteer dp dn pwl(0 %g %gu %g %gu %g)" $steer $flip_us $steer [expr {$flip_us + 0.1}] [expr {-$steer}]]
    return [string map [list "\n.ends la_loop" "\n$source\n.ends la_loop"] $netlist]
}

# The differential input ramps from -sweep_mv to 0 with the feedback pair
# steered into o1n, and from 0 to +sweep_mv with it steered into o1p.
# Stage 1's output crosses zero once on each ramp, where the input cancels
# the whole feedback current.
#
# We ramp the input slowly in place of a DC sweep. With the bias cell's
# start-up in the netlist, plain Newton does not converge from one DC point
# to the next at ss_cold, so every point falls back to gmin stepping (about
# 1.4 s a point). At ss_cold the ramp's range came within 0.001 % of
# a DC sweep in 0.02 mV steps. Both ramps rise, so their lag cancels in the
# half difference.
proc loop::range_deck {table corner} {
    variable cm
    variable steer
    variable sweep_mv
    variable ramp_us
    variable hold_us
    set half [expr {$sweep_mv / 2e3}]
    set first [expr {$hold_us + $ramp_us}]
    set second [expr {$first + $hold_us}]
    set end [expr {$second + $ramp_us}]

    set text "* limiting amplifier with the feedback pair held to each side in turn\n"
    append text [sizing::header $corner]
    append text [loop::steered [loop::amplifier $table] $steer $first]
    append text "\nVdd vdd 0 {vdd}\nVcm cm 0 $cm\n"
    append text [format "Vinp inp cm dc %g pwl(0 %g %gu %g %gu 0 %gu 0 %gu %g)\n" \
        -$half -$half $hold_us -$half $first $second $end $half]
    append text "Einn inn cm cm inp 1\n"
    append text "Xamp inp inn outp outn vdd 0 la_amp\nCloadp outp 0 200f\nCloadn outn 0 200f\n"

    append text ".control\n"
    append text "tran 50n ${end}u 0 50n\n"
    append text "let vin = 2 * (v(inp) - v(cm))\n"
    append text "let out1 = v(xamp.o1p) - v(xamp.o1n)\n"
    append text "meas tran low_v find vin when out1=0 rise=1\n"
    append text "meas tran high_v find vin when out1=0 rise=1 td=${second}u\n"
    append text [sizing::echo range_low_mv "low_v * 1e3"]
    append text [sizing::echo range_high_mv "high_v * 1e3"]
    append text ".endc\n.end\n"
    return $text
}

proc loop::range_figures {log} {
    return [dict create \
        range_low_mv [sizing::value $log range_low_mv] \
        range_high_mv [sizing::value $log range_high_mv]]
}

proc loop::range_sweep {table corner folder} {
    set name range_$corner
    return [loop::range_figures [sizing::run [file join $folder $name] $name [loop::range_deck $table $corner]]]
}

# The hand range in mV against half the distance between the two crossings
proc loop::range_compared {corner hand figures} {
    variable range_tolerance
    foreach name {range_low_mv range_high_mv} {
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        set $name [sizing::number $name [dict get $figures $name]]
    }
    return [loop::compared "loop range at the input against the sweep" $corner $hand \
        [expr {($range_high_mv - $range_low_mv) / 2.0}] $range_tolerance]
}
