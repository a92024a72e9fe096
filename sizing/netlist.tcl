# Transistor-level netlists of the limiting amplifier's parts, written from
# layout/sizes/limiting_amp.tcl for the hand-sizing decks. Every finger is
# its own instance, as in the primitives' netlists.
#
# Like the primitives' netlists, the fingers carry no junction areas by
# default, so the decks see what the schematic will see. Setting diffusion
# to a length (0.29 um is an unshared contacted diffusion) adds the drain
# and source junctions as a rough layout estimate.

namespace eval sizing {
    variable diffusion 0
    variable table_keys {
        stages {pair load rs cs tail}
        pair {w l fingers}
        load {w l segments}
        rs {w l segments legs}
        cs {unit rows columns}
        tail {w l ref ratio cw cl}
        bias {core resistor mirror cascode startup decoupling}
        loop {rf cf sense sense_load sense_tail drain_cap feedback feedback_tail}
    }
}

# Reads the size table into a dict {stages .. bias .. loop ..} and checks
# that every entry has its keys with numbers.
proc sizing::table {path} {
    variable table_keys
    if {![file readable $path]} {
        error "no size table at $path"
    }
    set reader [interp create -safe]
    try {
        $reader eval [sizing::read_text $path]
        set table [dict create]
        foreach name {stages bias loop} {
            if {![$reader eval [list info exists ::limiting_amp::$name]]} {
                error "$path sets no limiting_amp::$name"
            }
            dict set table $name [$reader eval [list set ::limiting_amp::$name]]
        }
    } finally {
        interp delete $reader
    }

    set stages [dict get $table stages]
    if {[dict keys $stages] ne {1 2 3 4 5}} {
        error "$path: the stages are [dict keys $stages], not 1 to 5"
    }
    dict for {index stage} $stages {
        foreach part [dict get $table_keys stages] {
            if {![dict exists $stage $part]} {
                error "$path: stage $index has no $part"
            }
            sizing::numbers "stage $index $part" [dict get $stage $part] [dict get $table_keys $part]
        }
    }
    foreach part [dict get $table_keys bias] {
        if {![dict exists $table bias $part]} {
            error "$path: the bias has no $part"
        }
    }
    foreach part [dict get $table_keys loop] {
        if {![dict exists $table loop $part]} {
            error "$path: the loop has no $part"
        }
    }
    return $table
}

proc sizing::numbers {what entry keys} {
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "$what has no $key"
        }
        set value [dict get $entry $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$what: $key = '$value' is not a positive number"
        }
    }
}

# fingers of one device, each its own instance
proc sizing::fet {name type drain gate source body w l count} {
    variable diffusion
    set area [format %.4g [expr {$w * $diffusion}]]
    set perimeter [format %.4g [expr {2 * ($w + $diffusion)}]]
    set text ""
    for {set finger 1} {$finger <= $count} {incr finger} {
        append text "X$name$finger $drain $gate $source $body sky130_fd_pr__${type}_01v8 w=$w l=$l"
        if {$diffusion > 0} {
            append text " ad=$area as=$area pd=$perimeter ps=$perimeter"
        }
        append text "\n"
    }
    return $text
}

proc sizing::res_model {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

# one leg of segments in series
proc sizing::res_leg {name from to body entry} {
    set model [sizing::res_model [dict get $entry w]]
    set count [dict get $entry segments]
    set text ""
    set node $from
    for {set segment 1} {$segment <= $count} {incr segment} {
        set next [expr {$segment == $count ? $to : "${name}_$segment"}]
        append text "X${name}_r$segment $node $next $body $model l=[dict get $entry l]\n"
        set node $next
    }
    return $text
}

proc sizing::mim {name top bottom entry} {
    set unit [dict get $entry unit]
    set count [expr {[dict get $entry rows] * [dict get $entry columns]}]
    set text ""
    for {set index 1} {$index <= $count} {incr index} {
        append text "X$name$index $top $bottom sky130_fd_pr__cap_mim_m3_1 w=$unit l=$unit\n"
    }
    return $text
}

# A cascoded nfet half-tail whose reference stacks hang on the bias line.
proc sizing::half_tail {name out vbn vcas vss entry} {
    dict with entry {}
    set text [sizing::fet ${name}mr nfet ${name}_ref $vbn $vss $vss $w $l $ref]
    append text [sizing::fet ${name}cr nfet $vbn $vcas ${name}_ref $vss $cw $cl $ref]
    append text [sizing::fet ${name}mo nfet ${name}_out $vbn $vss $vss $w $l [expr {$ref * $ratio}]]
    append text [sizing::fet ${name}co nfet $out $vcas ${name}_out $vss $cw $cl [expr {$ref * $ratio}]]
    return $text
}

# One gain stage. D1 (gate INP) drives OUTN, so the stage does not invert.
proc sizing::stage {index stage} {
    set pair [dict get $stage pair]
    set text ".subckt la_stage$index INP INN OUTP OUTN VDD VSS VBN VCASN\n"
    append text [sizing::res_leg loadp VDD OUTP VSS [dict get $stage load]]
    append text [sizing::res_leg loadn VDD OUTN VSS [dict get $stage load]]
    append text [sizing::fet a nfet OUTN INP S1 VSS [dict get $pair w] [dict get $pair l] [dict get $pair fingers]]
    append text [sizing::fet b nfet OUTP INN S2 VSS [dict get $pair w] [dict get $pair l] [dict get $pair fingers]]
    set rs [dict get $stage rs]
    for {set leg 1} {$leg <= [dict get $rs legs]} {incr leg} {
        set ends [expr {$leg % 2 ? {S1 S2} : {S2 S1}}]
        append text [sizing::res_leg rs$leg {*}$ends VSS $rs]
    }
    append text [sizing::mim cs S1 S2 [dict get $stage cs]]
    append text [sizing::half_tail t1 S1 VBN VCASN VSS [dict get $stage tail]]
    append text [sizing::half_tail t2 S2 VBN VCASN VSS [dict get $stage tail]]
    append text ".ends la_stage$index\n"
    return $text
}

# The constant-gm cell. The tails' reference stacks, on VBN, are its diode
# side. The start-up resistor keeps VBN off zero when everything is off.
proc sizing::bias {bias} {
    set text ".subckt la_bias VDD VSS VBN VCASN VCASP\n"
    dict with bias {}

    # core branch on the resistor, and the pfet mirror's reference
    append text [sizing::fet core nfet core_top VBN core_src VSS [dict get $core w] [dict get $core l] [dict get $core fingers]]
    append text [sizing::fet corec nfet VBP VCASN core_top VSS [dict get $core cw] [dict get $core cl] [dict get $core fingers]]
    append text [sizing::res_leg rb core_src VSS VSS $resistor]
    set ref [dict get $mirror ref]
    set out [expr {$ref * [dict get $mirror ratio]}]
    append text [sizing::fet pmr pfet pref VBP VDD VDD [dict get $mirror w] [dict get $mirror l] $ref]
    append text [sizing::fet pcr pfet VBP VCASP pref VDD [dict get $mirror cw] [dict get $mirror cl] $ref]
    append text [sizing::fet pmo pfet pout VBP VDD VDD [dict get $mirror w] [dict get $mirror l] $out]
    append text [sizing::fet pco pfet VBN VCASP pout VDD [dict get $mirror cw] [dict get $mirror cl] $out]

    # VCASN: a pfet finger's current through an nfet diode over a triode nfet
    append text [sizing::fet pn pfet pn_mid VBP VDD VDD [dict get $mirror w] [dict get $mirror l] $ref]
    append text [sizing::fet pnc pfet VCASN VCASP pn_mid VDD [dict get $mirror cw] [dict get $mirror cl] $ref]
    append text [sizing::fet casn nfet VCASN VCASN casn_mid VSS [dict get $cascode w] [dict get $cascode l] 1]
    append text [sizing::fet casnt nfet casn_mid VCASN VSS VSS [dict get $cascode tw] [dict get $cascode tl] 1]

    # VCASP: a narrow nfet finger's current through a pfet diode over a triode pfet
    append text [sizing::fet np nfet np_mid VBN VSS VSS [dict get $cascode nw] [dict get $core l] 1]
    append text [sizing::fet npc nfet VCASP VCASN np_mid VSS [dict get $cascode nw] [dict get $core cl] 1]
    append text [sizing::fet casp pfet VCASP VCASP casp_mid VDD [dict get $cascode pw] [dict get $cascode pl] 1]
    append text [sizing::fet caspt pfet casp_mid VCASP VDD VDD [dict get $cascode ptw] [dict get $cascode ptl] 1]

    append text [sizing::res_leg start VDD VBN VSS $startup]
    append text [sizing::mim dec VBN VSS $decoupling]
    append text ".ends la_bias\n"
    return $text
}
