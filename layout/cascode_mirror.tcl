# Low-voltage cascoded current mirror, nfet_01v8 or pfet_01v8

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval cascode_mirror {
    # diffusion to diffusion between neighbouring fingers, dummies included
    variable unit_space 0.40

    variable bus_width 0.40
    variable bus_pitch 0.70
    variable source_width 1.00
    variable join_width 0.50
    variable ring_width 0.50
    # n-well past the outer edge of the pfet tap ring
    variable well_margin 0.30
}

proc cascode_mirror::parameters {params} {
    hc::require $params {kit cell out type w l ref ratio cw cl dummies source}
    hc::load_kit [dict get $params kit]
    set type [hc::choice $params type {nfet pfet}]
    set device ${type}_01v8
    set w [hc::finger_width $device [hc::number $params w 0.42 100]]
    set l [cascode_mirror::length $params l]
    set ref [hc::count $params ref 1 32]
    set ratio [hc::count $params ratio 1 16]
    if {$ref * (1 + $ratio) > 128} {
        error "ref = $ref and ratio = $ratio give [expr {$ref * (1 + $ratio)}] fingers a row, more than 128"
    }
    set cw [hc::finger_width $device [hc::number $params cw 0.42 100]]
    set cl [cascode_mirror::length $params cl]
    set dummies [hc::count $params dummies 1 4]
    set source [hc::choice $params source {shared split}]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $params cell]]} {
        error "cell name '[dict get $params cell]' is not a plain identifier"
    }
    return [dict create cell [dict get $params cell] out [dict get $params out] type $type \
        w $w l $l ref $ref ratio $ratio cw $cw cl $cl dummies $dummies source $source]
}

# The kit centres each gate on the origin, so half a length must fall on the grid.
proc cascode_mirror::length {params key} {
    set value [hc::number $params $key 0.15 8]
    if {abs($value / 0.01 - round($value / 0.01)) > 1e-6} {
        error "parameter $key = $value um is not a multiple of 0.01 um"
    }
    return $value
}

# Reference (R) and output (O) fingers along a row. Whenever a palindrome
# exists the row is one, which puts both centroids on the row's centre.
# Both counts odd leaves no palindrome, so the odd pair sits at the centre
# and the centroids end up 1/(2 ref) + 1/(2 out) pitches apart.
proc cascode_mirror::order {ref ratio} {
    set out [expr {$ref * $ratio}]
    set middle {}
    if {$ref % 2 && $out % 2} {
        set middle {R O}
    } elseif {$ref % 2} {
        set middle {R}
    }
    set half_ref [expr {$ref / 2}]
    set half_out [expr {$out / 2}]
    set half_count [expr {$half_ref + $half_out}]

    # reference fingers spread evenly through the half row
    set half {}
    for {set index 0} {$index < $half_count} {incr index} {
        lappend half O
    }
    for {set index 0} {$index < $half_ref} {incr index} {
        lset half [expr {int(($index + 0.5) * $half_count / $half_ref)}] R
    }
    return [concat $half $middle [lreverse $half]]
}

# With split sources the output fingers stand on SO, for example a resistor
# in a constant-gm cell, while the reference fingers stay on S.
proc cascode_mirror::ports {source} {
    if {$source eq "shared"} {
        return {IN OUT VCAS S B}
    }
    return {IN OUT VCAS S SO B}
}

proc cascode_mirror::source_net {source branch} {
    expr {$source eq "split" && $branch eq "O" ? "SO" : "S"}
}

# netlist

proc cascode_mirror::netlist {design} {
    dict with design {}
    set model sky130_fd_pr__${type}_01v8
    set text "* $cell: low-voltage cascoded ${type}_01v8 mirror, written by layout/cascode_mirror.tcl\n"
    append text ".subckt $cell [cascode_mirror::ports $source]\n"
    foreach {branch count drain inner} [list R $ref IN inner_ref O [expr {$ref * $ratio}] OUT inner_out] {
        set node [cascode_mirror::source_net $source $branch]
        for {set finger 1} {$finger <= $count} {incr finger} {
            append text "XM$branch$finger $inner IN $node B $model w=$w l=$l [hc::junctions $w]\n"
        }
        for {set finger 1} {$finger <= $count} {incr finger} {
            append text "XC$branch$finger $drain VCAS $inner B $model w=$cw l=$cl [hc::junctions $cw]\n"
        }
    }
    set dummy 0
    foreach {width length} [list $w $l $cw $cl] {
        for {set index 0} {$index < 2 * $dummies} {incr index} {
            append text "XDUMMY[incr dummy] B B B B $model w=$width l=$length [hc::junctions $width]\n"
        }
    }
    append text ".ends $cell\n"
    return $text
}

# layout

proc cascode_mirror::ring {type x0 y0 x3 y3} {
    variable ring_width
    variable well_margin
    if {$type eq "nfet"} {
        hc::tap_ring $x0 $y0 $x3 $y3 $ring_width
        return
    }

    # n+ taps in one n-well that holds the whole cell
    hc::rect nwell [expr {$x0 - $well_margin}] [expr {$y0 - $well_margin}] \
        [expr {$x3 + $well_margin}] [expr {$y3 + $well_margin}]
    hc::tap_ring $x0 $y0 $x3 $y3 $ring_width n
}

# m1 pad and via1 onto a bus, h tall
proc cascode_mirror::tap {x y {h 0.26}} {
    hc::rect m1 [expr {$x - 0.13}] [expr {$y - $h / 2.0 - 0.06}] [expr {$x + 0.13}] [expr {$y + $h / 2.0 + 0.06}]
    hc::rect via1 [expr {$x - 0.13}] [expr {$y - $h / 2.0}] [expr {$x + 0.13}] [expr {$y + $h / 2.0}]
}

proc cascode_mirror::draw {design} {
    variable unit_space
    variable bus_width
    variable bus_pitch
    variable source_width
    variable join_width
    variable ring_width
    dict with design {}

    # finger geometry from the kit's rules
    set ruleset $sky130::ruleset
    set to_contact [dict get $ruleset gate_to_diffcont]
    # the kit's pfet draw puts its poly contacts further out than the ruleset says
    set to_polycont [expr {$type eq "pfet" ? 0.32 : [dict get $ruleset gate_to_polycont]}]
    set contact [dict get $ruleset contact_size]
    set surround [dict get $ruleset diff_surround]
    set poly_surround [dict get $ruleset poly_surround]
    set gate_extension [dict get $ruleset gate_extension]
    set strip_half 0.115
    set pad_half_h 0.115
    # the kit centres a one-sided device off the gate by this much
    set shift [expr {($to_polycont + $contact / 2.0 + $poly_surround - $gate_extension) / 2.0}]
    set sizes [dict create]
    foreach {row width length} [list mirror $w $l cascode $cw $cl] {
        dict set sizes $row width $width
        dict set sizes $row half_diff [expr {$length / 2.0 + $to_contact + $contact / 2.0 + $surround}]
        dict set sizes $row strip_x [expr {$length / 2.0 + $to_contact}]
        dict set sizes $row pad_half_w [expr {max($length - 2 * $poly_surround, $contact) / 2.0 + 0.06}]
    }
    set half_diff [expr {max([dict get $sizes mirror half_diff], [dict get $sizes cascode half_diff])}]
    set pitch [expr {2 * $half_diff + $unit_space}]

    # Rows and buses from the bottom up. The mirror row has its gate
    # contacts below and the cascode row above, so every drain and source
    # strip runs into the space between the rows. A split cell puts SO
    # just above S, at the same width.
    set y_mirror 0.0
    set mirror_pad [expr {-$w / 2.0 - $to_polycont}]
    set bus_y [dict create]
    dict set bus_y GATE [expr {$mirror_pad - 0.7}]
    set sources [lrange [cascode_mirror::ports $source] 3 end-1]
    set y [expr {$w / 2.0 + 0.4 + $source_width / 2.0}]
    foreach net $sources {
        dict set bus_y $net $y
        set y [expr {$y + $source_width + 0.3}]
    }
    set y [expr {$y - $source_width / 2.0 + $bus_width / 2.0}]
    foreach net {INNER_REF INNER_OUT IN OUT} {
        dict set bus_y $net $y
        set y [expr {$y + $bus_pitch}]
    }
    set y_cascode [expr {[dict get $bus_y OUT] + $bus_width / 2.0 + 0.4 + $cw / 2.0}]
    set cascode_pad [expr {$y_cascode + $cw / 2.0 + $to_polycont}]
    dict set bus_y VCAS [expr {$cascode_pad + 0.7}]
    set rows [dict create mirror $y_mirror cascode $y_cascode]

    # columns
    set order [cascode_mirror::order $ref $ratio]
    set count [llength $order]
    set positions {}
    for {set index 0} {$index < $count} {incr index} {
        lappend positions [expr {($index - ($count - 1) / 2.0) * $pitch}]
    }
    set dummy_x {}
    for {set index 1} {$index <= $dummies} {incr index} {
        set x [expr {[lindex $positions end] + $index * $pitch}]
        lappend dummy_x $x [expr {-$x}]
    }
    set last_dummy [expr {[lindex $positions end] + $dummies * $pitch}]
    set join_x [expr {$last_dummy + $half_diff + 1.0}]
    set bus_right [expr {$join_x + $join_width / 2.0 + 0.1}]
    set bus_left [expr {-$bus_right}]
    set ring_in_x [expr {$bus_right + 0.6}]
    set ring_bottom [expr {[dict get $bus_y GATE] - $bus_width / 2.0 - 0.6}]
    set ring_top [expr {[dict get $bus_y VCAS] + $bus_width / 2.0 + 0.6}]

    # devices, one finger cell per row
    foreach {row width length contacts} [list mirror $w $l {topc 0 botc 1} cascode $cw $cl {topc 1 botc 0}] {
        hc::new_cell ${cell}_$row
        sky130::sky130_fd_pr__${type}_01v8_draw [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
            [dict create w $width l $length nf 1 m 1 guard 0 {*}$contacts]]
        save ${cell}_$row
    }
    hc::new_cell $cell
    foreach {row sign} {mirror -1 cascode 1} {
        set y [hc::i [expr {[dict get $rows $row] + $sign * $shift}]]
        foreach x [concat $positions $dummy_x] {
            getcell ${cell}_$row child 0 0 parent [hc::i $x] $y
        }
    }

    # Each finger's strips and gate stub are drawn the same way, so the two
    # branches see the same wiring finger for finger.
    for {set index 0} {$index < $count} {incr index} {
        set x [lindex $positions $index]
        set branch [lindex $order $index]
        set inner [expr {$branch eq "R" ? "INNER_REF" : "INNER_OUT"}]
        set drain [expr {$branch eq "R" ? "IN" : "OUT"}]

        # mirror: drain left to its inner bus, source right to S or SO
        set strip_x [dict get $sizes mirror strip_x]
        set y [dict get $bus_y $inner]
        hc::rect m1 [expr {$x - $strip_x - $strip_half}] $y_mirror [expr {$x - $strip_x + $strip_half}] $y
        cascode_mirror::tap [expr {$x - $strip_x}] $y
        set y [dict get $bus_y [cascode_mirror::source_net $source $branch]]
        hc::rect m1 [expr {$x + $strip_x - $strip_half}] $y_mirror [expr {$x + $strip_x + $strip_half}] $y
        cascode_mirror::tap [expr {$x + $strip_x}] $y [expr {$source_width - 0.2}]
        set half [expr {max([dict get $sizes mirror pad_half_w], 0.13)}]
        set y [dict get $bus_y GATE]
        hc::rect m1 [expr {$x - $half}] [expr {$mirror_pad + $pad_half_h}] [expr {$x + $half}] [expr {$y - 0.19}]
        cascode_mirror::tap $x $y

        # cascode: drain left to IN or OUT, source right to the inner bus
        set strip_x [dict get $sizes cascode strip_x]
        set y [dict get $bus_y $drain]
        hc::rect m1 [expr {$x - $strip_x - $strip_half}] $y [expr {$x - $strip_x + $strip_half}] $y_cascode
        cascode_mirror::tap [expr {$x - $strip_x}] $y
        set y [dict get $bus_y $inner]
        hc::rect m1 [expr {$x + $strip_x - $strip_half}] $y [expr {$x + $strip_x + $strip_half}] $y_cascode
        cascode_mirror::tap [expr {$x + $strip_x}] $y
        set half [expr {max([dict get $sizes cascode pad_half_w], 0.13)}]
        set y [dict get $bus_y VCAS]
        hc::rect m1 [expr {$x - $half}] [expr {$cascode_pad - $pad_half_h}] [expr {$x + $half}] [expr {$y + 0.19}]
        cascode_mirror::tap $x $y
    }

    # dummies tie every terminal to the ring
    foreach {row sign pad} [list mirror 1 $mirror_pad cascode -1 $cascode_pad] {
        set centre [dict get $rows $row]
        set edge [expr {$centre + $sign * [dict get $sizes $row width] / 2.0}]
        set strip_x [dict get $sizes $row strip_x]
        set bar_y [expr {$edge + $sign * 0.2}]
        foreach x $dummy_x {
            set outward [expr {$x < 0 ? -1 : 1}]
            set ring_edge [expr {$outward * ($ring_in_x + 0.05)}]
            foreach strip [list [expr {$x - $strip_x}] [expr {$x + $strip_x}]] {
                hc::rect m1 [expr {$strip - $strip_half}] $centre [expr {$strip + $strip_half}] [expr {$bar_y + $sign * 0.23}]
            }
            hc::rect m1 $ring_edge $bar_y [expr {$x - $outward * ($strip_x + $strip_half)}] [expr {$bar_y + $sign * 0.23}]
            hc::rect m1 $ring_edge [expr {$pad - $pad_half_h}] $x [expr {$pad + $pad_half_h}]
        }
    }

    # buses
    dict for {net y} $bus_y {
        set half [expr {$net in $sources ? $source_width / 2.0 : $bus_width / 2.0}]
        hc::rect m2 $bus_left [expr {$y - $half}] $bus_right [expr {$y + $half}]
    }

    # IN joins the mirror gates to the reference drains at both ends
    set y1 [dict get $bus_y GATE]
    set y2 [dict get $bus_y IN]
    foreach x [list [expr {-$join_x}] $join_x] {
        hc::rect m3 [expr {$x - $join_width / 2.0}] [expr {$y1 - 0.3}] [expr {$x + $join_width / 2.0}] [expr {$y2 + 0.3}]
        foreach y [list $y1 $y2] {
            hc::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
    }

    # ring
    set x0 [expr {-$ring_in_x - $ring_width}]
    set y0 [expr {$ring_bottom - $ring_width}]
    set y3 [expr {$ring_top + $ring_width}]
    cascode_mirror::ring $type $x0 $y0 [expr {-$x0}] $y3

    # port labels
    set x [expr {-$join_x}]
    set y [dict get $bus_y S]
    hc::port_label IN m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    foreach net [concat {OUT VCAS} $sources] {
        set y [dict get $bus_y $net]
        hc::port_label $net m2 -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}]
    }
    set y [dict get $bus_y S]
    hc::port_label B m1 $x0 [expr {$y - 0.2}] [expr {$x0 + $ring_width}] [expr {$y + 0.2}]

    save $cell
}

hc::generate cascode_mirror
