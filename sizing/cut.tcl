# The five-stage cut: the stages, the bias and the offset loop at
# transistor level. Operating point, headroom, tail margins, and gain and
# bandwidth with the loop closed, one ngspice run a corner.

namespace eval cut {
    variable here [file dirname [file normalize [info script]]]
    variable done [dict create]
}
source [file join $cut::here loop.tcl]

proc cut::device {path finger {type nfet}} {
    return "@m.xcut.$path$finger.msky130_fd_pr__${type}_01v8"
}

proc cut::outputs {index} {
    if {$index == 5} {
        return {outp outn}
    }
    return [list xcut.o${index}p xcut.o${index}n]
}

# ngspice lines that print each stage's operating point
proc cut::op_probes {table} {
    set text ""
    dict for {index stage} [dict get $table stages] {
        lassign [cut::outputs $index] outp outn
        set fingers [dict get $stage pair fingers]
        set tail [dict get $stage tail]
        set count [expr {[dict get $tail ref] * [dict get $tail ratio]}]

        append text [sizing::echo out_cm_$index "(v($outp) + v($outn)) / 2"]
        append text [sizing::echo drop_mv_$index "(v(vdd) - out_cm_$index) * 1e3"]
        append text [sizing::echo source_$index "v(xcut.xs$index.s1)"]
        append text [sizing::echo gm_ms_$index "[cut::device xs$index.xa 1]\[gm\] * $fingers * 1e3"]
        append text [sizing::echo half_tail_ua_$index "[cut::device xs$index.xt1mo 1]\[id\] * $count * 1e6"]

        # least V_DS - V_DSAT of the four tail devices
        set margins {}
        foreach side {t1 t2} source {s1 s2} {
            set inner "v(xcut.xs$index.${side}_out)"
            lappend margins "$inner - [cut::device xs$index.x${side}mo 1]\[vdsat\]"
            lappend margins "v(xcut.xs$index.$source) - $inner - [cut::device xs$index.x${side}co 1]\[vdsat\]"
        }
        append text "let margin = [lindex $margins 0]\n"
        foreach margin [lrange $margins 1 end] {
            append text "let next = $margin\nif next < margin\n  let margin = next\nend\n"
        }
        append text [sizing::echo tail_margin_mv_$index "margin * 1e3"]
        append text [sizing::echo tail_sum_mv_$index "([join [lrange $margins 0 1] { + }]) * 1e3"]
    }

    set bias [dict get $table bias]
    set core [expr {[dict get $bias core ref] * [dict get $bias core ratio]}]
    append text [sizing::echo bias_core_ua "[cut::device xbias.xcoremo 1]\[id\] * $core * 1e6"]
    set out [expr {[dict get $bias mirror ref] * [dict get $bias mirror ratio]}]
    append text [sizing::echo bias_line_ua "[cut::device xbias.xpmmo 1 pfet]\[id\] * $out * -1e6"]
    append text [sizing::echo vbn "v(xcut.vbn)"]
    append text [sizing::echo vcasn "v(xcut.vcasn)"]
    append text [sizing::echo vcasp "v(xcut.vcasp)"]
    return $text
}

# each stage's gain at 100 MHz and its -3 dB point in the cut, and with a
# suffix the same on the sweep with the wiring budget
proc cut::ac_probes {table {suffix ""}} {
    set text ""
    set previous {inp inn}
    dict for {index stage} [dict get $table stages] {
        lassign [cut::outputs $index] outp outn
        lassign $previous inp inn
        append text "let stage = db(v($outp) - v($outn)) - db(v($inp) - v($inn))\n"
        append text "meas ac stage${suffix}_db_$index find stage at=100e6\n"
        append text "let down = stage${suffix}_db_$index - 3\n"
        append text "meas ac stage${suffix}_bw_hz_$index when stage=down fall=1 from=100e6\n"
        append text [sizing::echo stage${suffix}_bw_mhz_$index "stage${suffix}_bw_hz_$index / 1e6"]
        set previous [list $outp $outn]
    }
    return $text
}

proc cut::deck {table corner {rc ""} {cm 1.4}} {
    return [sizing::deck cut [dict create \
        header [sizing::header $corner $rc] netlist [loop::amplifier $table] cm $cm \
        op_probes [cut::op_probes $table] ac_probes [cut::ac_probes $table] \
        budget_probes [cut::ac_probes $table _budget]]]
}

variable cut::names {idd_ma gain_db bw_mhz peaking_db bw_budget_mhz peaking_budget_db
    bias_core_ua bias_line_ua vbn vcasn vcasp}
variable cut::stage_names {out_cm drop_mv source gm_ms half_tail_ua tail_margin_mv tail_sum_mv stage_db stage_bw_mhz
    stage_budget_bw_mhz}

# Runs the cut at one corner and returns its figures as a dict. The hand
# lines and several comparisons need the same corner, so a deck that has
# run once in this process is not run again.
proc cut::run {table corner folder {rc ""} {cm 1.4}} {
    variable names
    variable stage_names
    variable done
    set deck [cut::deck $table $corner $rc $cm]
    if {[dict exists $done $deck]} {
        return [dict get $done $deck]
    }
    set name cut_$corner
    set log [sizing::run [file join $folder $name] $name $deck]
    set figures [dict create corner $corner]
    foreach name $names {
        dict set figures $name [sizing::value $log $name]
    }
    foreach name $stage_names {
        foreach index {1 2 3 4 5} {
            dict set figures ${name}_$index [sizing::value $log ${name}_$index]
        }
    }
    dict set done $deck $figures
    return $figures
}
