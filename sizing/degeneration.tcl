# Capacitive degeneration of one gain stage, by hand and on the stage in
# ngspice ("Differential pair with capacitive degeneration")

namespace eval degeneration {
    # stage 3 is a middle gain stage, and stage 4 loads it as in the cut
    variable stage 3
    variable corners {tt ss_cold ff_hot}

    variable points 200
    variable start 1e6
    variable stop 1e11
    variable probe_volts 0.01
    variable probe_frequency 1e9

    # kit MiM model at nominal: C = ca (w + dw) (l + dw)
    variable mim_area 2e-15
    variable mim_grow 0.15

    # A source voltage pulls the drain current back through g_mb and g_ds as
    # well as g_m, since the body sits on VSS, so D takes g_m + g_mb + g_ds. What
    # the hand value still leaves out (the tails' output conductance at the
    # sources, about 1 %) stays well inside 3 %. An R_S taken whole in place
    # of R_S / 2 moves D by 20 % or more.
    variable factor_tolerance 0.03
    variable transconductance_tolerance 0.03

    # The notes' pole and zero leave out the capacitance of each source node
    # to ground, C_p (pair and tail junctions, C_gs), which lowers them by at
    # most C_p / (2 C_S + C_p), printed beside the row. It stayed under 17 %
    # at every corner with C_S from 250 to 450 fF, and the midpoint moved
    # less, since C_gs is driven from the gate. A factor of two in R_S or C_S
    # lands well outside.
    variable midpoint_tolerance 0.15

    # The tied stage's second pole and the C_gs share of C_p move the
    # matched bandwidth by a few percent.
    variable bandwidth_tolerance 0.1

    # The kit's MiM is an ideal capacitor of that size.
    variable capacitance_tolerance 0.01

    # the stage netlist's lines of C_S (both halves), and of R_S with them
    variable cs_lines {^Xcs[ab]\d+ }
    variable rs_cs_lines {^X(cs[ab]|rs)\d+}
}

# hand formulas

# D = 1 + g_m R_S / 2, R_S the whole resistor between the sources
proc degeneration::factor {gm rs} {
    return [expr {1.0 + [sizing::positive g_m $gm] * [sizing::positive R_S $rs] / 2.0}]
}

# f_z = 1 / (2 pi R_S C_S), C_S the whole capacitor between the sources
proc degeneration::zero {rs cs} {
    set rs [sizing::positive R_S $rs]
    set cs [sizing::positive C_S $cs]
    return [expr {1.0 / (2.0 * acos(-1) * $rs * $cs)}]
}

# f_p = D f_z
proc degeneration::pole {gm rs cs} {
    return [expr {[degeneration::factor $gm $rs] * [degeneration::zero $rs $cs]}]
}

# G_m(0) = g_m / D
proc degeneration::low_transconductance {gm rs} {
    return [expr {$gm / [degeneration::factor $gm $rs]}]
}

# |G_m| is the geometric mean of g_m / D and g_m at sqrt(f_z f_p) = f_z sqrt(D)
proc degeneration::midpoint {gm rs cs} {
    return [expr {sqrt([degeneration::zero $rs $cs] * [degeneration::pole $gm $rs $cs])}]
}

proc degeneration::mim {unit count} {
    variable mim_area
    variable mim_grow
    set unit [sizing::positive "MiM unit" $unit]
    set count [sizing::positive "MiM count" $count]
    return [expr {$count * $mim_area * ($unit + $mim_grow) ** 2}]
}

proc degeneration::table_mim {stage} {
    set cs [dict get $stage cs]
    return [degeneration::mim [dict get $cs unit] [expr {[dict get $cs rows] * [dict get $cs columns]}]]
}

# netlist

# The table's stage under a new name, with lines dropped, lines added
# before .ends and ports added.
proc degeneration::variant {text suffix lines {drop {}} {ports {}}} {
    if {![regexp {^\.subckt (\S+)} $text -> name]} {
        error "no .subckt line in the stage netlist"
    }
    set kept {}
    foreach line [split [string trimright $text \n] \n] {
        if {$drop ne "" && [regexp $drop $line]} {
            continue
        }
        if {$line eq ".ends $name"} {
            lappend kept {*}$lines
        }
        lappend kept $line
    }
    if {[lindex $kept end] ne ".ends $name"} {
        error "the stage netlist does not end with .ends $name"
    }
    lset kept 0 [concat [lindex $kept 0] $ports]
    return [string map [list $name ${name}_$suffix] [join $kept \n]]\n
}

proc degeneration::netlist {table index} {
    set stages [dict get $table stages]
    if {![dict exists $stages $index] || ![dict exists $stages [expr {$index + 1}]]} {
        error "stage $index needs a next stage to load it"
    }
    set stage [dict get $stages $index]
    set plain [sizing::stage $index $stage]
    set text $plain

    # sources tied, and C_S replaced by a capacitor that the deck sets
    append text [degeneration::variant $plain tied {{Vtie S1 S2 0}}]
    append text [degeneration::variant $plain matched {{Cmatch S1 S2 1p}} $degeneration::cs_lines]
    append text [degeneration::variant $plain bare {} $degeneration::rs_cs_lines S1]
    append text [sizing::stage [expr {$index + 1}] [dict get $stages [expr {$index + 1}]]]

    set rs [dict get $stage rs]
    append text ".subckt degeneration_rs S1 S2 VSS\n"
    for {set leg 1} {$leg <= [dict get $rs legs]} {incr leg} {
        append text [sizing::res_leg rs$leg S1 S2 VSS $rs]
    }
    append text ".ends degeneration_rs\n"
    append text ".subckt degeneration_cs TOP BOT\n[sizing::mim cs TOP BOT [dict get $stage cs]].ends degeneration_cs\n"
    return $text
}

# The stage runs at the bias, input common mode and source voltage that the
# cut gives it at this corner.
proc degeneration::deck {table corner cut} {
    variable stage
    variable points
    variable start
    variable stop
    variable probe_volts
    variable probe_frequency
    set previous [expr {$stage - 1}]
    set source [dict get $cut source_$stage]

    return [sizing::deck degeneration [dict create \
        header [sizing::header $corner] netlist [degeneration::netlist $table $stage] \
        stage la_stage$stage next la_stage[expr {$stage + 1}] \
        vbn [dict get $cut vbn] vcasn [dict get $cut vcasn] cm [dict get $cut out_cm_$previous] \
        source $source source_probe [expr {$source + $probe_volts}] probe_frequency $probe_frequency \
        fingers [dict get $table stages $stage pair fingers] \
        points $points start $start stop $stop]]
}

# figures from a log

variable degeneration::names {gm gmbs gds id rs vs rd cp gp cs_f gm_low gm_tied d_low f_mid
    bw_flat cmatch bw_match a_flat a_match}

# Every figure must be there and above zero.
proc degeneration::figures {log} {
    variable names
    set figures [dict create]
    foreach name $names {
        dict set figures $name [sizing::positive $name [sizing::value $log $name]]
    }
    return $figures
}

# hand values from the operating point, R_S and C_S as simulated

# g_m + g_mb + g_ds, the transconductance from the source
proc degeneration::source_gm {figures} {
    dict with figures {}
    return [expr {$gm + $gmbs + $gds}]
}

# Gain and bandwidth trade through the drain pole, whose resistance is
# R_D || r_o with the sources tied and about R_D || D r_o with R_S, so the
# bandwidth gain is (D + g_ds R_D) / (1 + g_ds R_D), D when r_o is large.
proc degeneration::bandwidth_gain {factor gds rd} {
    set factor [sizing::positive D $factor]
    set load [expr {[sizing::positive g_ds $gds] * [sizing::positive R_D $rd]}]
    return [expr {($factor + $load) / (1.0 + $load)}]
}

proc degeneration::figure {name corner value unit} {
    return [dict create name $name corner $corner value $value unit $unit limit - verdict reported]
}

proc degeneration::compare {figures corner {nominal_cs {}}} {
    variable stage
    variable factor_tolerance
    variable transconductance_tolerance
    variable midpoint_tolerance
    variable bandwidth_tolerance
    variable capacitance_tolerance
    dict with figures {}
    set where "stage $stage, $corner"
    set source [degeneration::source_gm $figures]
    set factor [degeneration::factor $source $rs]
    set zero [degeneration::zero $rs $cs_f]

    set rows {}
    lappend rows [sizing::compare "D = 1 + (g_m + g_mb + g_ds) R_S / 2, $where" \
        $factor $d_low $factor_tolerance]
    lappend rows [sizing::compare "G_m at 1 MHz = g_m / D, $where" \
        [expr {$gm / $factor}] $gm_low $transconductance_tolerance]
    lappend rows [sizing::compare "sqrt(f_z f_p) = f_z sqrt(D), $where" \
        [expr {$zero * sqrt($factor)}] $f_mid $midpoint_tolerance]
    lappend rows [sizing::compare "bandwidth gain with R_S C_S = R_D C_L, $where" \
        [degeneration::bandwidth_gain $factor $gds $rd] [expr {$bw_match / $bw_flat}] $bandwidth_tolerance]
    if {$nominal_cs ne ""} {
        lappend rows [sizing::compare "C_S by the kit formula, $where" \
            $nominal_cs $cs_f $capacitance_tolerance]
    }

    lappend rows [degeneration::figure "g_m of one side, $where" $corner [expr {$gm * 1e3}] mS]
    lappend rows [degeneration::figure "g_mb + g_ds of one side, $where" $corner [expr {($gmbs + $gds) * 1e3}] mS]
    lappend rows [degeneration::figure "R_S, $where" $corner $rs Ohm]
    lappend rows [degeneration::figure "C_S, $where" $corner [expr {$cs_f * 1e15}] fF]
    lappend rows [degeneration::figure "C_p of one source node, $where" $corner [expr {$cp * 1e15}] fF]
    lappend rows [degeneration::figure "C_p / (2 C_S + C_p), $where" $corner [expr {$cp / (2 * $cs_f + $cp)}] -]
    lappend rows [degeneration::figure "D with g_m alone, $where" $corner [degeneration::factor $gm $rs] -]
    lappend rows [degeneration::figure "f_z = 1 / (2 pi R_S C_S), $where" $corner [expr {$zero / 1e9}] GHz]
    lappend rows [degeneration::figure "f_p = D f_z, $where" $corner [expr {$factor * $zero / 1e9}] GHz]
    lappend rows [degeneration::figure "bandwidth with the sources tied, $where" $corner [expr {$bw_flat / 1e9}] GHz]
    lappend rows [degeneration::figure "bandwidth with the zero on the drain pole, $where" $corner [expr {$bw_match / 1e9}] GHz]
    lappend rows [degeneration::figure "C_S set for R_S C_S = R_D C_L, $where" $corner [expr {$cmatch * 1e15}] fF]
    return $rows
}

# entry: one cut and one stage deck a corner, run one after the other
proc degeneration::rows {table folder} {
    variable stage
    variable corners
    set nominal [degeneration::table_mim [dict get $table stages $stage]]
    set rows {}
    foreach corner $corners {
        set cut [cut::run $table $corner $folder]
        set name degeneration_$corner
        set log [sizing::run [file join $folder $name] $name [degeneration::deck $table $corner $cut]]
        lappend rows {*}[degeneration::compare [degeneration::figures $log] $corner \
            [expr {$corner eq "tt" ? $nominal : ""}]]
    }
    return $rows
}
