# Stage-1 noise line: the white input-referred density by hand, against
# .noise on stage 1 alone ("Aspects of LA")

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable corners {tt ss_cold ff_hot}
    variable parts {pair loads rs tails}
    variable op_names {gm gmb gds gm_tail_1 gm_tail_2 r_load r_rs gm_probe_pair gm_probe_tail
        gm_finger_pair gm_finger_tail}

    # 100 MHz is far below every stage's pole, and C_S there is more than
    # ten times R_S in impedance, so the white transfer is the low-frequency
    # one. The pair's flicker is still about as large as its thermal noise
    # at 100 MHz, so ngspice's thermal and flicker generators are summed apart.
    variable frequency 100e6
    variable cm 1.4

    # Flicker sweep from the noise row's lower end to the cascade bandwidth.
    # The offset loop removes what lies below its corner (about 1 MHz), so
    # this integral is high.
    variable start 1e3
    variable points 20

    # The hand line uses ngspice's own g_m, g_mb, g_ds, R and gamma, so
    # only the circuit analysis is under test. What it leaves out (the
    # cascodes' and reference stacks' noise, series and gate resistance,
    # capacitance at 100 MHz) is a few percent. Doubling or halving any one
    # part moves either the total by more than 10 % or that part's share by
    # more than 15 %, whatever its share.
    variable total_tolerance 0.1
    variable share_tolerance 0.15

    # the block's noise row, in V rms, and the plan's degeneration limit
    variable limit 400e-6
    variable degeneration_limit 1.2
}

# input checks

proc noise::field {values key {sense positive}} {
    if {![dict exists $values $key]} {
        error "no $key in the operating point"
    }
    set value [sizing::number $key [dict get $values $key]]
    if {$sense eq "positive" && $value <= 0} {
        error "$key $value is not positive"
    }
    if {$value < 0} {
        error "$key $value is negative"
    }
    return $value
}

# hand formulas

# The operating point is a dict of temp_k, gm, gmb, gds (pair side, all
# fingers), r_load (one side), r_rs (the legs in parallel), gm_tail_1,
# gm_tail_2 (each half-tail's output devices) and gamma_pair, gamma_tail.

# The body and output conductances add to g_m in the conductance seen
# from the sources, so D = 1 + (g_m + g_mb + g_ds) R_S / 2.
proc noise::degeneration {op} {
    set source [expr {[noise::field $op gm] + [noise::field $op gmb zero] + [noise::field $op gds zero]}]
    return [expr {1.0 + $source * [noise::field $op r_rs] / 2.0}]
}

# Input-referred differential densities in V^2/Hz:
#   pair   2 * 4kT gamma_pair / g_m
#   loads  2 * 4kT / R_D * (D / g_m)^2
#   rs     4kT R_S * ((g_m + g_mb + g_ds) / g_m)^2
#   tails  4kT gamma_tail (g_mt1 + g_mt2) * ((g_m + g_mb + g_ds) R_S / (2 g_m))^2
proc noise::parts {op} {
    variable boltzmann
    set four_kt [expr {4.0 * $boltzmann * [noise::field $op temp_k]}]
    set gm [noise::field $op gm]
    set source [expr {$gm + [noise::field $op gmb zero] + [noise::field $op gds zero]}]
    set rs [noise::field $op r_rs]
    set degeneration [noise::degeneration $op]
    set tails [expr {[noise::field $op gm_tail_1] + [noise::field $op gm_tail_2]}]

    return [dict create \
        pair [expr {2.0 * $four_kt * [noise::field $op gamma_pair] / $gm}] \
        loads [expr {2.0 * $four_kt / [noise::field $op r_load] * pow($degeneration / $gm, 2)}] \
        rs [expr {$four_kt * $rs * pow($source / $gm, 2)}] \
        tails [expr {$four_kt * [noise::field $op gamma_tail] * $tails * pow($source * $rs / (2.0 * $gm), 2)}]]
}

proc noise::total {values} {
    set sum 0.0
    foreach part $noise::parts {
        if {![dict exists $values $part]} {
            error "no $part in the noise parts"
        }
        set sum [expr {$sum + [sizing::positive "$part noise" [dict get $values $part]]}]
    }
    return $sum
}

proc noise::shares {values} {
    set total [noise::total $values]
    set shares [dict create]
    foreach part $noise::parts {
        dict set shares $part [expr {[dict get $values $part] / $total}]
    }
    return $shares
}

# A white density over the noise bandwidth of one pole at the cascade's
# -3 dB frequency, pi/2 times it, in V rms.
proc noise::integrated {density bandwidth} {
    set density [sizing::positive "noise density" $density]
    set bandwidth [sizing::positive "bandwidth" $bandwidth]
    return [expr {sqrt($density * acos(-1) / 2.0 * $bandwidth)}]
}

# gamma from a lone finger's drain current noise
proc noise::gamma {current_sq gm temp_k} {
    variable boltzmann
    return [expr {[sizing::positive "drain current noise" $current_sq] \
        / (4.0 * $boltzmann * [sizing::positive "temperature" $temp_k] * [sizing::positive "g_m" $gm])}]
}

# deck

proc noise::device {path finger} {
    return "m.x1.$path$finger.msky130_fd_pr__nfet_01v8"
}

# the generators of each part, as ngspice names its noise vectors
proc noise::members {stage} {
    set pair [dict get $stage pair fingers]
    set tail [dict get $stage tail]
    set references [dict get $tail ref]
    set outputs [expr {$references * [dict get $tail ratio]}]

    set members [dict create pair {} loads {} rs {} tails {}]
    for {set finger 1} {$finger <= $pair} {incr finger} {
        dict lappend members pair [noise::device xa $finger] [noise::device xb $finger]
    }
    foreach side {t1 t2} {
        foreach {device count} [list mr $references cr $references mo $outputs co $outputs] {
            for {set finger 1} {$finger <= $count} {incr finger} {
                dict lappend members tails [noise::device x$side$device $finger]
            }
        }
    }
    foreach side {p n} {
        for {set segment 1} {$segment <= [dict get $stage load segments]} {incr segment} {
            dict lappend members loads r.x1.xload${side}_r$segment.x0
        }
    }
    for {set leg 1} {$leg <= [dict get $stage rs legs]} {incr leg} {
        for {set segment 1} {$segment <= [dict get $stage rs segments]} {incr segment} {
            dict lappend members rs r.x1.xrs${leg}_r$segment.x0
        }
    }
    return $members
}

# ngspice's name of a generator's noise vector, and the squared terms of
# one device's thermal and flicker generators
proc noise::vector {prefix member} {
    return [expr {[string match m.* $member] ? "$prefix.$member" : "${prefix}_$member"}]
}

proc noise::squares {prefix member kind} {
    set whole [noise::vector $prefix $member]
    if {[string match m.* $member]} {
        return [dict get [list thermal "$whole^2 - $whole.1overf^2" flicker "$whole.1overf^2"] $kind]
    }
    set suffix [dict get {thermal _thermal flicker _1overf} $kind]
    return "$whole.rbody$suffix^2 + $whole.rhead$suffix^2"
}

# Sums of squares of each part's thermal and flicker generators at the
# output. A missing vector stops ngspice with an error, so a renamed device
# fails the run.
proc noise::group_lines {stage} {
    set text ""
    dict for {part members} [noise::members $stage] {
        foreach kind {thermal flicker} {
            set name ${part}_$kind
            append text "let $name = 0\n"
            foreach member $members {
                append text "let $name = $name + [noise::squares onoise $member $kind]\n"
            }
            append text "echo \"$name = \$&$name\"\n"
        }
    }
    return $text
}

# the stage's flicker at the output, integrated over the sweep
proc noise::flicker_lines {stage} {
    set text "let flicker_integral = 0\n"
    dict for {part members} [noise::members $stage] {
        foreach member $members {
            append text "let flicker_integral = flicker_integral + [noise::squares onoise_total $member flicker]\n"
        }
    }
    append text "echo \"flicker_integral = \$&flicker_integral\"\n"
    return $text
}

proc noise::op_lines {stage} {
    set fingers [dict get $stage pair fingers]
    set outputs [expr {[dict get $stage tail ref] * [dict get $stage tail ratio]}]
    set pair @[noise::device xa 1]
    set text [sizing::echo gm "$pair\[gm\] * $fingers"]
    append text [sizing::echo gmb "$pair\[gmbs\] * $fingers"]
    append text [sizing::echo gds "$pair\[gds\] * $fingers"]
    append text [sizing::echo gm_tail_1 "@[noise::device xt1mo 1]\[gm\] * $outputs"]
    append text [sizing::echo gm_tail_2 "@[noise::device xt2mo 1]\[gm\] * $outputs"]
    append text [sizing::echo r_load "v(rload) / 1u"]
    append text [sizing::echo r_rs "v(rrs) / 1u"]
    append text [sizing::echo gm_probe_pair "@m.xprobe_pair1.msky130_fd_pr__nfet_01v8\[gm\]"]
    append text [sizing::echo gm_probe_tail "@m.xprobe_tail1.msky130_fd_pr__nfet_01v8\[gm\]"]
    append text [sizing::echo gm_finger_pair "$pair\[gm\]"]
    append text [sizing::echo gm_finger_tail "@[noise::device xt1mo 1]\[gm\]"]
    return $text
}

proc noise::probe_lines {name} {
    set whole onoise.m.x$name.msky130_fd_pr__nfet_01v8
    return [sizing::echo ${name}_sq "$whole^2 - $whole.1overf^2"]
}

# R_S legs in parallel between one node and ground
proc noise::rs_copy {node rs} {
    set text ""
    for {set leg 1} {$leg <= [dict get $rs legs]} {incr leg} {
        append text [sizing::res_leg rs_copy$leg $node 0 0 $rs]
    }
    return $text
}

proc noise::deck {table corner cut} {
    variable frequency
    variable cm
    variable start
    variable points
    set stages [dict get $table stages]
    set stage [dict get $stages 1]
    set pair [dict get $stage pair]
    set tail [dict get $stage tail]

    return [sizing::deck noise [dict create \
        header [sizing::header $corner] \
        netlist "[sizing::stage 1 $stage][sizing::stage 2 [dict get $stages 2]]" \
        vbn [sizing::positive VBN [dict get $cut vbn]] \
        vcasn [sizing::positive VCASN [dict get $cut vcasn]] \
        cm $cm frequency $frequency points $points start $start \
        stop [expr {[sizing::positive "cut bandwidth" [dict get $cut bw_mhz]] * 1e6}] \
        flicker [noise::flicker_lines $stage] \
        load_copy [sizing::res_leg load_copy rload 0 0 [dict get $stage load]] \
        rs_copy [noise::rs_copy rrs [dict get $stage rs]] \
        probe_pair [sizing::fet probe_pair nfet probe_pair_drain inp probe_pair_source 0 \
            [dict get $pair w] [dict get $pair l] 1] \
        probe_tail [sizing::fet probe_tail nfet probe_tail_drain vbn 0 0 \
            [dict get $tail w] [dict get $tail l] 1] \
        op_probes [noise::op_lines $stage] \
        groups [noise::group_lines $stage] \
        probe_pair_noise [noise::probe_lines probe_pair1] \
        probe_tail_noise [noise::probe_lines probe_tail1]]]
}

# figures from a log

proc noise::read_log {log corner} {
    variable op_names
    variable parts
    set figures [dict create]
    foreach name [concat $op_names onoise_sq gain_sq probe_pair1_sq probe_tail1_sq flicker_integral] {
        dict set figures $name [sizing::value $log $name]
    }
    foreach part $parts {
        foreach kind {thermal flicker} {
            dict set figures ${part}_$kind [sizing::value $log ${part}_$kind]
        }
    }

    # The lone fingers must sit at the stage's bias for their gamma to hold.
    foreach part {pair tail} {
        set lone [sizing::positive "lone $part finger g_m" [dict get $figures gm_probe_$part]]
        set finger [sizing::positive "$part finger g_m" [dict get $figures gm_finger_$part]]
        if {abs($lone - $finger) > 0.01 * $finger} {
            error "the lone $part finger has g_m $lone, the stage's finger $finger"
        }
    }

    set temp_k [expr {[dict get [sizing::corner $corner] temp] + 273.15}]
    set op [dict create temp_k $temp_k]
    foreach name {gm gmb gds gm_tail_1 gm_tail_2 r_load r_rs} {
        dict set op $name [dict get $figures $name]
    }
    dict set op gamma_pair [noise::gamma [dict get $figures probe_pair1_sq] [dict get $figures gm_probe_pair] $temp_k]
    dict set op gamma_tail [noise::gamma [dict get $figures probe_tail1_sq] [dict get $figures gm_probe_tail] $temp_k]
    return [dict create op $op figures $figures]
}

# ngspice's parts, referred to the input through the gain at the same
# frequency. The white total keeps what lies outside the four parts
# (stage 2 seen backwards, the lone fingers), so a missing part shows as
# a total that the hand line falls short of.
proc noise::simulated {figures} {
    variable parts
    set gain_sq [sizing::positive "gain squared" [dict get $figures gain_sq]]
    set output [sizing::positive "output noise" [dict get $figures onoise_sq]]
    set flicker 0.0
    set result [dict create]
    foreach part $parts {
        dict set result $part [expr {[sizing::positive "$part thermal" [dict get $figures ${part}_thermal]] / $gain_sq}]
        set flicker [expr {$flicker + [sizing::number "$part flicker" [dict get $figures ${part}_flicker]]}]
    }
    set white [expr {($output - $flicker) / $gain_sq}]
    if {$white <= 0} {
        error "the flicker parts exceed the output noise"
    }
    dict set result white $white
    dict set result flicker [expr {$flicker / $gain_sq}]
    dict set result flicker_integral [expr {[sizing::positive "flicker integral" [dict get $figures flicker_integral]] / $gain_sq}]
    return $result
}

# rows

proc noise::figure {name corner value unit limit verdict} {
    return [dict create name $name corner $corner value $value unit $unit limit $limit verdict $verdict]
}

proc noise::compare_corner {corner op simulated} {
    variable parts
    variable total_tolerance
    variable share_tolerance
    set hand [noise::parts $op]
    set total [noise::total $hand]
    set shares [noise::shares $hand]
    set white [dict get $simulated white]

    set rows [list [sizing::compare "stage-1 white input noise density (V^2/Hz), $corner" \
        $total $white $total_tolerance]]
    foreach part $parts {
        lappend rows [sizing::compare "share of $part in the stage-1 white noise, $corner" \
            [dict get $shares $part] [expr {[dict get $simulated $part] / $white}] $share_tolerance]
    }
    return $rows
}

# the integrated input noise of one corner in V rms, white by hand and
# flicker from ngspice
proc noise::budget {op simulated bandwidth} {
    set white [noise::integrated [noise::total [noise::parts $op]] $bandwidth]
    set flicker [expr {sqrt([sizing::positive "flicker integral" [dict get $simulated flicker_integral]])}]
    return [dict create white $white flicker $flicker both [expr {hypot($white, $flicker)}]]
}

proc noise::corner_rows {corner op simulated bandwidth} {
    variable degeneration_limit
    variable frequency
    variable start
    set rows [noise::compare_corner $corner $op $simulated]
    set total [noise::total [noise::parts $op]]
    set shares [noise::shares [noise::parts $op]]
    set budget [noise::budget $op $simulated $bandwidth]

    set plan [expr {1.0 + [noise::field $op gm] * [noise::field $op r_rs] / 2.0}]
    lappend rows [noise::figure "stage-1 D = 1 + g_m R_S / 2" $corner $plan - \
        "at most $degeneration_limit" [expr {$plan <= $degeneration_limit ? "pass" : "miss"}]]
    lappend rows [noise::figure "stage-1 D with g_mb and g_ds" $corner [noise::degeneration $op] - - reported]
    foreach name {gamma_pair gamma_tail} {
        lappend rows [noise::figure "$name of a lone finger" $corner [dict get $op $name] - - reported]
    }
    foreach part $noise::parts {
        lappend rows [noise::figure "hand share of $part" $corner \
            [expr {100.0 * [dict get $shares $part]}] % - reported]
    }
    lappend rows [noise::figure "stage-1 white input noise density" $corner \
        [expr {sqrt($total) * 1e9}] nV/sqrt(Hz) - reported]
    lappend rows [noise::figure "stage-1 flicker against white at [expr {$frequency / 1e6}] MHz (ngspice)" \
        $corner [expr {100.0 * [dict get $simulated flicker] / [dict get $simulated white]}] % - reported]
    lappend rows [noise::figure "cascade bandwidth (cut), noise bandwidth pi/2 times it" $corner \
        [expr {$bandwidth / 1e6}] MHz - reported]
    lappend rows [noise::figure "stage-1 white input noise, integrated" $corner \
        [expr {[dict get $budget white] * 1e6}] uVrms - reported]
    lappend rows [noise::figure "stage-1 flicker input noise, [expr {$start / 1e3}] kHz to the cascade bandwidth (ngspice)" \
        $corner [expr {[dict get $budget flicker] * 1e6}] uVrms - reported]
    lappend rows [noise::figure "stage-1 input noise, white and flicker" $corner \
        [expr {[dict get $budget both] * 1e6}] uVrms - reported]
    return $rows
}

# the worst corner of a dict corner -> integrated noise in V rms
proc noise::worst_row {name integrated} {
    variable limit
    lassign [sizing::extreme $integrated greatest] corner value
    return [noise::figure "$name, worst corner" $corner [expr {$value * 1e6}] uVrms \
        "at most [expr {$limit * 1e6}] for the block" [expr {$value <= $limit ? "pass" : "miss"}]]
}

# One corner: the cut for the bias and the bandwidth, then stage 1 alone.
proc noise::measure {table corner folder} {
    set cut [cut::run $table $corner [file join $folder cut]]
    set name noise_$corner
    set log [sizing::run [file join $folder $name] $name [noise::deck $table $corner $cut]]
    set read [noise::read_log $log $corner]
    return [dict create op [dict get $read op] simulated [noise::simulated [dict get $read figures]] \
        bandwidth [expr {[sizing::positive "cut bandwidth" [dict get $cut bw_mhz]] * 1e6}]]
}

proc noise::rows {table folder} {
    variable corners
    set rows {}
    set white [dict create]
    set both [dict create]
    foreach corner $corners {
        set measured [noise::measure $table $corner $folder]
        dict with measured {}
        lappend rows {*}[noise::corner_rows $corner $op $simulated $bandwidth]
        set budget [noise::budget $op $simulated $bandwidth]
        dict set white $corner [dict get $budget white]
        dict set both $corner [dict get $budget both]
    }
    lappend rows [noise::worst_row "stage-1 white input noise" $white]
    lappend rows [noise::worst_row "stage-1 input noise, white and flicker" $both]
    return $rows
}
