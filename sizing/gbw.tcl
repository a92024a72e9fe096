# Gain-bandwidth product of each gain stage by hand, on the stage alone in
# ngspice and in the five-stage cut ("Differential pair with capacitive
# degeneration")

namespace eval gbw {
    variable here [file dirname [file normalize [info script]]]
    variable corners {ss_hot ss_cold ff_hot}

    variable input_cm 1.4
    variable load 200e-15
    variable points 200
    variable start 1e7
    variable stop 1e11
    variable reference_mhz 100

    # the cut's wiring budget: o1 to o4 a side to ground and P to N, and
    # each block output to ground
    variable wire_ground 4e-15
    variable wire_across 2e-15
    variable wire_output 15e-15

    # Twenty percent, hand GBW against the stage alone. The hand line takes
    # the next stage's Miller and neutralisation terms at its low-frequency
    # gain. With the neutralising capacitors cut to 0.05 fF it stayed within
    # 13 % of the stage alone on every stage at the three corners. A factor
    # of two lands outside, and sizing::compare fails a swapped sign at any
    # tolerance.
    variable tolerance 0.2
}
source [file join $gbw::here block_check.tcl]

# netlist

proc gbw::device {path} {
    return "@m.xcut.$path.msky130_fd_pr__nfet_01v8"
}

proc gbw::units {entry} {
    return [expr {[dict get $entry rows] * [dict get $entry columns]}]
}

# the stage itself and the next two, as far as stage 5
proc gbw::chain {index} {
    if {![string is integer -strict $index] || $index < 1 || $index > 5} {
        error "no stage $index"
    }
    set chain {}
    for {set stage $index} {$stage <= min($index + 2, 5)} {incr stage} {
        lappend chain $stage
    }
    return $chain
}

proc gbw::node {index stage side} {
    return k${index}o$stage$side
}

# Per finger of each pair, C_S and C_n whole, one end of a load segment's
# parasitic and the feedback pair's drain. The segment's end capacitors
# carry m = 0.5 in the kit's model, so the end value is taken with it.
proc gbw::op_probes {table} {
    set text ""
    dict for {index stage} [dict get $table stages] {
        set finger [gbw::device xs$index.xa1]
        foreach name {gm gmbs gds cgs cgd cgb cgso cgdo cgbo capbd} {
            append text [sizing::echo ${name}_$index "abs($finger\[$name\])"]
        }
        set cs [gbw::units [dict get $stage cs]]
        append text [sizing::echo cs_$index "@c.xcut.xs$index.xcsa1.c1\[capacitance\] * $cs"]
        set end "@c.xcut.xs$index.xloadp_r1.x0.xc0.c0"
        append text [sizing::echo res_end_$index "$end\[capacitance\] * $end\[m\]"]
        set cn [gbw::units [dict get $stage cn]]
        append text [sizing::echo cn_$index "@c.xcut.xs$index.xcnp1.c1\[capacitance\] * $cn"]
        append text [sizing::echo r_load_$index "-1 / i(vrd$index)"]
        append text [sizing::echo r_s_$index "-1 / i(vrs$index)"]
    }
    set feedback [gbw::device xloop.xfa1]
    append text [sizing::echo cgdo_fb "abs($feedback\[cgdo\])"]
    append text [sizing::echo capbd_fb "abs($feedback\[capbd\])"]
    return $text
}

proc gbw::resistors {table} {
    set text ""
    dict for {index stage} [dict get $table stages] {
        append text "Vrd$index rd$index 0 1\n"
        append text [sizing::res_leg rd$index rd$index 0 0 [dict get $stage load]]
        append text "Vrs$index rs$index 0 1\n"
        set rs [dict get $stage rs]
        for {set leg 1} {$leg <= [dict get $rs legs]} {incr leg} {
            append text [sizing::res_leg rs${index}_$leg rs$index 0 0 $rs]
        }
    }
    return $text
}

# One chain a stage, each driven at the common mode that the cut gives its
# input, with the budget's wiring capacitors at zero
proc gbw::copies {table cut} {
    variable input_cm
    variable load
    set text ""
    dict for {index stage} [dict get $table stages] {
        set cm [expr {$index == 1 ? $input_cm : [dict get $cut out_cm_[expr {$index - 1}]]}]
        append text "* stage $index\n"
        append text "Vk${index}cm k${index}cm 0 [sizing::number "input common mode of stage $index" $cm]\n"
        append text "Vk${index}p k${index}ip k${index}cm dc 0 ac 0.5\n"
        append text "Vk${index}n k${index}in k${index}cm dc 0 ac 0.5 180\n"
        set inputs [list k${index}ip k${index}in]
        foreach part [gbw::chain $index] {
            set outputs [list [gbw::node $index $part p] [gbw::node $index $part n]]
            append text "Xk${index}s$part [join $inputs] [join $outputs] vdd 0 vbn vcasn la_stage$part\n"
            lassign $outputs outp outn
            append text "Cwk${index}s${part}p $outp 0 0\nCwk${index}s${part}n $outn 0 0\n"
            if {$part == 5} {
                append text "Ck${index}loadp $outp 0 $load\nCk${index}loadn $outn 0 $load\n"
            } else {
                append text "Cwk${index}s${part}d $outp $outn 0\n"
            }
            set inputs $outputs
        }
        if {$index == 1} {
            append text "Vk1hold k1hold 0 [sizing::number "output common mode" [dict get $cut out_cm_5]]\n"
            append text "Xk1loop k1hold k1hold [gbw::node 1 1 p] [gbw::node 1 1 n] vdd 0 vbn vcasn la_loop\n"
        }
    }
    return $text
}

# the budget's wiring capacitors set
proc gbw::budget {table} {
    variable wire_ground
    variable wire_across
    variable wire_output
    set text ""
    foreach index [dict keys [dict get $table stages]] {
        foreach part [gbw::chain $index] {
            set name cwk${index}s$part
            if {$part == 5} {
                append text "alter ${name}p = $wire_output\nalter ${name}n = $wire_output\n"
            } else {
                append text "alter ${name}p = $wire_ground\nalter ${name}n = $wire_ground\n"
                append text "alter ${name}d = $wire_across\n"
            }
        }
    }
    return $text
}

# each copy's gain at 100 MHz and its -3 dB point above
proc gbw::ac_probes {table {suffix ""}} {
    variable reference_mhz
    set text ""
    foreach index [dict keys [dict get $table stages]] {
        set outp [gbw::node $index $index p]
        set outn [gbw::node $index $index n]
        append text "let stage = db(v($outp) - v($outn)) - db(v(k${index}ip) - v(k${index}in))\n"
        append text "meas ac alone${suffix}_db_$index find stage at=${reference_mhz}e6\n"
        append text "let down = alone${suffix}_db_$index - 3\n"
        append text "meas ac alone${suffix}_bw_hz_$index when stage=down fall=1 from=${reference_mhz}e6\n"
        append text [sizing::echo alone${suffix}_bw_mhz_$index "alone${suffix}_bw_hz_$index / 1e6"]
    }
    return $text
}

proc gbw::deck {table corner cut} {
    variable input_cm
    variable points
    variable start
    variable stop
    set netlist [loop::amplifier $table]
    return [sizing::deck gbw [dict create \
        header [sizing::header $corner] netlist $netlist cm $input_cm \
        resistors [gbw::resistors $table] \
        vbn [sizing::number vbn [dict get $cut vbn]] vcasn [sizing::number vcasn [dict get $cut vcasn]] \
        copies [gbw::copies $table $cut] op_probes [gbw::op_probes $table] \
        points $points start $start stop $stop \
        ac_probes [gbw::ac_probes $table] budget [gbw::budget $table] \
        budget_probes [gbw::ac_probes $table _budget]]]
}

# figures from a log

variable gbw::probe_names {gm gmbs gds cgs cgd cgb cgso cgdo cgbo capbd cs cn res_end r_load r_s}

# the operating point in block_check's names
proc gbw::probe {log} {
    variable probe_names
    set probe [dict create]
    foreach index {1 2 3 4 5} {
        foreach name $probe_names {
            dict set probe ${name}_$index [sizing::value $log ${name}_$index]
        }
        foreach name {gm cs cn r_load r_s} {
            sizing::positive ${name}_$index [dict get $probe ${name}_$index]
        }
    }
    foreach name {cgdo_fb capbd_fb} {
        dict set probe $name [sizing::value $log $name]
    }
    return $probe
}

# gain, bandwidth in MHz and GBW in GHz of one stage
proc gbw::store {name index suffix gain bandwidth} {
    upvar 1 $name figures
    dict set figures $index gain$suffix $gain
    dict set figures $index bandwidth$suffix $bandwidth
    dict set figures $index gbw$suffix [expr {$gain * $bandwidth / 1e3}]
}

# gain, bandwidth and GBW of each copy, plain and with the budget
proc gbw::alone {log} {
    set figures [dict create]
    foreach index {1 2 3 4 5} {
        foreach suffix {"" _budget} {
            set gain [expr {pow(10, [sizing::value $log alone${suffix}_db_$index] / 20.0)}]
            set bandwidth [sizing::positive "bandwidth of stage $index alone" [sizing::value $log alone${suffix}_bw_mhz_$index]]
            gbw::store figures $index $suffix $gain $bandwidth
        }
    }
    return $figures
}

# The cut hands back each stage's 100 MHz gain without the budget only,
# which the budget moves by under 0.01 dB.
proc gbw::in_cut {cut} {
    set figures [dict create]
    foreach index {1 2 3 4 5} {
        set gain [expr {pow(10, [sizing::number stage_db_$index [dict get $cut stage_db_$index]] / 20.0)}]
        foreach suffix {"" _budget} {
            set bandwidth [sizing::positive "bandwidth of stage $index in the cut" [dict get $cut stage${suffix}_bw_mhz_$index]]
            gbw::store figures $index $suffix $gain $bandwidth
        }
    }
    return $figures
}

# hand lines, SI units

# D, R_S and R_D of each stage in the names that block_check reads, and
# A = G_m R_out with G_m = g_m / D
proc gbw::lines {table probe} {
    set lines [dict create]
    dict for {index stage} [dict get $table stages] {
        set fingers [dict get $stage pair fingers]
        set gm [expr {$fingers * [block_check::field $probe gm_$index]}]
        set gmb [expr {$fingers * [block_check::field $probe gmbs_$index]}]
        set gds [expr {$fingers * [block_check::field $probe gds_$index]}]
        set rs [block_check::field $probe r_s_$index]
        set factor [loop::degeneration $gm $gmb $gds $rs]
        set line [dict create gm_ms [expr {$gm * 1e3}] gds_ms [expr {$gds * 1e3}] \
            load_ohm [block_check::field $probe r_load_$index] rs_ohm $rs factor $factor]
        dict set line gain [expr {$gm / $factor * [block_check::node_resistance $line]}]
        dict set lines $index $line
    }
    return $lines
}

# C_k as block_check takes it, neutralisation included, with the wiring
proc gbw::capacitance {table probe lines index {wire 0}} {
    variable load
    set capacitance [block_check::node_capacitance $table $probe $lines $index $load]
    return [sizing::positive "capacitance at stage $index" [expr {$capacitance + [sizing::not_negative wiring $wire]}]]
}

# The wiring at a stage's output as the differential half circuit sees it:
# the capacitor from P to N counts twice.
proc gbw::wire {index} {
    variable wire_ground
    variable wire_across
    variable wire_output
    return [expr {$index == 5 ? $wire_output : $wire_ground + 2 * $wire_across}]
}

# Each stage's output pole with its degeneration zero and pole, its own
# -3 dB point above 100 MHz and A times that, plain and with the budget
proc gbw::hand {table probe} {
    variable reference_mhz
    set lines [gbw::lines $table $probe]
    set figures [dict create]
    foreach suffix {"" _budget} {
        set capacitances {}
        set poles {}
        foreach index {1 2 3 4 5} {
            set wire [expr {$suffix eq "" ? 0 : [gbw::wire $index]}]
            set capacitance [gbw::capacitance $table $probe $lines $index $wire]
            set resistance [block_check::node_resistance [dict get $lines $index]]
            lappend capacitances $capacitance
            lappend poles [expr {1.0 / (2 * acos(-1) * $resistance * $capacitance) / 1e6}]
        }
        set responses [block_check::stage_responses $table $probe $lines $poles]
        foreach index {1 2 3 4 5} capacitance $capacitances response $responses {
            set gain [dict get $lines $index gain]
            set bandwidth [block_check::degenerated_bandwidth [list $response] $reference_mhz]
            dict set figures $index capacitance$suffix $capacitance
            gbw::store figures $index $suffix $gain $bandwidth
        }
    }
    return $figures
}

# rows

# the inner stage with the least bandwidth alone
proc gbw::slowest {alone} {
    set bandwidths [dict create]
    foreach index {1 2 3 4} {
        if {![dict exists $alone $index bandwidth]} {
            error "no bandwidth of stage $index alone"
        }
        dict set bandwidths $index [dict get $alone $index bandwidth]
    }
    return [lindex [sizing::extreme $bandwidths least] 0]
}

proc gbw::row {name corner value unit} {
    return [dict create name $name corner $corner value $value unit $unit limit - verdict reported]
}

proc gbw::corner_rows {corner hand alone cut} {
    variable tolerance
    set rows {}
    foreach index [lsort -unique [list [gbw::slowest $alone] 5]] {
        foreach suffix {"" _budget} what {"" " with the wiring budget"} {
            lappend rows [dict merge [sizing::compare "stage $index GBW$what, hand against the stage alone (GHz), $corner" \
                [dict get $hand $index gbw$suffix] [dict get $alone $index gbw$suffix] $tolerance] \
                [dict create corner $corner]]
        }
    }
    foreach index {1 2 3 4 5} {
        set where "stage $index, $corner"
        lappend rows [gbw::row "C_k at the output by hand, $where" $corner [expr {[dict get $hand $index capacitance] * 1e15}] fF]
        lappend rows [gbw::row "C_k with the wiring budget, $where" $corner \
            [expr {[dict get $hand $index capacitance_budget] * 1e15}] fF]
        foreach {source label} [list $hand "by hand" $alone "alone" $cut "in the cut"] {
            lappend rows [gbw::row "gain $label, $where" $corner [dict get $source $index gain] -]
            lappend rows [gbw::row "bandwidth $label, $where" $corner [dict get $source $index bandwidth] MHz]
            lappend rows [gbw::row "GBW $label, $where" $corner [dict get $source $index gbw] GHz]
            lappend rows [gbw::row "GBW $label with the wiring budget, $where" $corner \
                [dict get $source $index gbw_budget] GHz]
        }
    }
    return $rows
}

# One cut and one deck a corner: corner -> {hand alone cut}
proc gbw::measure {table folder} {
    variable corners
    variable input_cm
    set figures [dict create]
    foreach corner $corners {
        set cut [cut::run $table $corner $folder "" $input_cm]
        set name gbw_$corner
        set log [sizing::run [file join $folder $name] $name [gbw::deck $table $corner $cut]]
        dict set figures $corner [dict create hand [gbw::hand $table [gbw::probe $log]] \
            alone [gbw::alone $log] cut [gbw::in_cut $cut]]
    }
    return $figures
}

proc gbw::rows {table folder} {
    set rows {}
    dict for {corner figures} [gbw::measure $table $folder] {
        lappend rows {*}[gbw::corner_rows $corner [dict get $figures hand] [dict get $figures alone] \
            [dict get $figures cut]]
    }
    return $rows
}
