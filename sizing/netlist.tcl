# Transistor-level netlists of the limiting amplifier's parts, written from
# layout/sizes/limiting_amp.tcl for the hand-sizing decks. Every finger is
# its own instance with its drawn drain and source junctions, written by the
# primitives' own procedure, so the decks see what the schematic sees.

source [file join [file dirname [file dirname [file normalize [info script]]]] layout junctions.tcl]

namespace eval sizing {
    variable table_keys {
        stages {pair load rs cs cn tail}
        pair {w l fingers}
        load {w l segments}
        rs {w l segments legs}
        cs {unit rows columns}
        cn {unit rows columns}
        tail {w l ref ratio cw cl}
        bias {core resistor mirror feed vcasn vcasp startup decoupling kick kick_load}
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
    set junctions [hc::junctions $w]
    set text ""
    for {set finger 1} {$finger <= $count} {incr finger} {
        append text "X$name$finger $drain $gate $source $body sky130_fd_pr__${type}_01v8 w=$w l=$l $junctions\n"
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

# One half of a split array: half of its units
proc sizing::half {entry} {
    set count [expr {[dict get $entry rows] * [dict get $entry columns]}]
    if {$count % 2} {
        error "a split MiM array of $count units has no two halves"
    }
    return [dict replace $entry rows 1 columns [expr {$count / 2}]]
}

# A low-voltage cascoded mirror as the cascode_mirror generator draws it:
# reference fingers from IN, output fingers to OUT, cascodes on VCAS. With
# output_source set, the output fingers' sources are brought out apart.
proc sizing::mirror {name type in out vcas source body entry {output_source ""}} {
    dict with entry {}
    if {$output_source eq ""} {
        set output_source $source
    }
    set count [expr {$ref * $ratio}]
    set text [sizing::fet ${name}mr $type ${name}_ref $in $source $body $w $l $ref]
    append text [sizing::fet ${name}cr $type $in $vcas ${name}_ref $body $cw $cl $ref]
    append text [sizing::fet ${name}mo $type ${name}_out $in $output_source $body $w $l $count]
    append text [sizing::fet ${name}co $type $out $vcas ${name}_out $body $cw $cl $count]
    return $text
}

# A cascoded nfet half-tail whose reference stacks hang on the bias line.
proc sizing::half_tail {name out vbn vcas vss entry} {
    return [sizing::mirror $name nfet $vbn $out $vcas $vss $vss $entry]
}

# legs of a res_array in series, from one end to the other
proc sizing::res_series {name from to body entry} {
    set legs [dict get $entry legs]
    set text ""
    set node $from
    for {set leg 1} {$leg <= $legs} {incr leg} {
        set next [expr {$leg == $legs ? $to : "${name}_leg$leg"}]
        append text [sizing::res_leg $name$leg $node $next $body $entry]
        set node $next
    }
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
    # C_S is a split array whose two halves run in anti-parallel, so that
    # S1 and S2 see the same plate capacitance
    set half [sizing::half [dict get $stage cs]]
    append text [sizing::mim csa S1 S2 $half]
    append text [sizing::mim csb S2 S1 $half]
    # neutralisation, each gate to the other side's drain
    append text [sizing::mim cnp INP OUTP [dict get $stage cn]]
    append text [sizing::mim cnn INN OUTN [dict get $stage cn]]
    append text [sizing::half_tail t1 S1 VBN VCASN VSS [dict get $stage tail]]
    append text [sizing::half_tail t2 S2 VBN VCASN VSS [dict get $stage tail]]
    append text ".ends la_stage$index\n"
    return $text
}

# The constant-gm cell. The tails' reference stacks and the core mirror's
# own reference stack, all on VBN, are its diode side. The core mirror's
# output fingers sit on R_B and feed the pfet mirrors' reference on VBP.
# VCASN and VCASP each come from a mirror whose cascode is tied to its
# input, a diode over a device in triode. The start-up resistor keeps VBN
# off zero when everything is off, and the kick lifts VCASN until the bias
# runs.
proc sizing::bias {bias} {
    set text ".subckt la_bias VDD VSS VBN VCASN VCASP\n"
    dict with bias {}

    append text [sizing::mirror core nfet VBN VBP VCASN VSS VSS $core core_source]
    append text [sizing::res_series rb core_source VSS VSS $resistor]
    append text [sizing::mirror pm pfet VBP VBN VCASP VDD VDD $mirror]
    append text [sizing::mirror pf pfet VBP VCASN VCASP VDD VDD $feed]

    # the VCASN stack's output draws the VCASP stack's current
    append text [sizing::mirror casn nfet VCASN VCASP VCASN VSS VSS $vcasn]
    append text [sizing::mirror casp pfet VCASP VCASP VCASP VDD VDD $vcasp]

    append text [sizing::res_series start VDD VBN VSS $startup]
    append text [sizing::mim dec VBN VSS $decoupling]

    # start-up kick into VCASN, off once the bias runs
    set size [list [dict get $kick w] [dict get $kick l] [dict get $kick fingers]]
    append text [sizing::fet ks nfet KICK VCASN VSS VSS {*}$size]
    append text [sizing::fet kd nfet VDD KICK VCASN VSS {*}$size]
    append text [sizing::res_series kick VDD KICK VSS $kick_load]
    append text ".ends la_bias\n"
    return $text
}
