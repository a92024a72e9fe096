# Common-centroid nfet_01v8 differential pair

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval diff_pair {
    # diffusion to diffusion, between pair fingers and from the pair to its dummies
    variable unit_space 0.40
    variable dummy_space 0.40

    variable bus_width 0.40
    variable bus_pitch 0.70
    variable join_width 0.50
    variable join_pitch 0.90
    variable ring_width 0.50
}

# Row one holds ABBA..., row two its complement, so each side has the same
# centroid. With a finger count that is a multiple of four the whole cell,
# wiring included, maps onto itself under a half turn with A and B swapped.
proc diff_pair::side {row index} {
    set first [expr {($index % 4) == 0 || ($index % 4) == 3}]
    if {$row == 2} {
        set first [expr {!$first}]
    }
    return [expr {$first ? "A" : "B"}]
}

proc diff_pair::parameters {params} {
    hc::require $params {kit cell out w l fingers dummies source}
    hc::load_kit [dict get $params kit]
    set w [hc::finger_width nfet_01v8 [hc::number $params w 0.42 100]]
    set l [hc::number $params l 0.15 4]
    set fingers [hc::count $params fingers 2 64]
    if {$fingers % 2} {
        error "fingers = $fingers: a common-centroid pair needs an even finger count per side"
    }
    set dummies [hc::count $params dummies 1 4]
    set source [hc::choice $params source {shared split}]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $params cell]]} {
        error "cell name '[dict get $params cell]' is not a plain identifier"
    }
    return [dict create cell [dict get $params cell] out [dict get $params out] \
        w $w l $l fingers $fingers dummies $dummies source $source]
}

proc diff_pair::ports {source} {
    if {$source eq "shared"} {
        return {D1 D2 G1 G2 S B}
    }
    return {D1 D2 G1 G2 S1 S2 B}
}

# netlist

proc diff_pair::netlist {design} {
    dict with design {}
    set model sky130_fd_pr__nfet_01v8
    set junctions [hc::junctions $w]
    set text "* $cell: common-centroid nfet_01v8 pair, written by layout/diff_pair.tcl\n"
    append text ".subckt $cell [diff_pair::ports $source]\n"
    foreach {side drain gate} {A D1 G1 B D2 G2} {
        set node [expr {$source eq "shared" ? "S" : ($side eq "A" ? "S1" : "S2")}]
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            append text "X$side$finger $drain $gate $node B $model w=$w l=$l $junctions\n"
        }
    }
    for {set dummy 1} {$dummy <= 4 * $dummies} {incr dummy} {
        append text "XDUMMY$dummy B B B B $model w=$w l=$l $junctions\n"
    }
    append text ".ends $cell\n"
    return $text
}

# layout

proc diff_pair::buses {source} {
    if {$source eq "shared"} {
        return {row1 {DA DB S} row2 {DB DA S}}
    }
    return {row1 {DA DB SA SB} row2 {DB DA SB SA}}
}

proc diff_pair::draw {design} {
    variable unit_space
    variable dummy_space
    variable bus_width
    variable bus_pitch
    variable join_width
    variable join_pitch
    variable ring_width
    dict with design {}

    # unit geometry from the kit's nfet rules
    set ruleset $sky130::ruleset
    set to_contact [dict get $ruleset gate_to_diffcont]
    set to_polycont [dict get $ruleset gate_to_polycont]
    set contact [dict get $ruleset contact_size]
    set surround [dict get $ruleset diff_surround]
    set poly_surround [dict get $ruleset poly_surround]
    set gate_extension [dict get $ruleset gate_extension]
    set half_diff [expr {$l / 2.0 + $to_contact + $contact / 2.0 + $surround}]
    set strip_x [expr {$l / 2.0 + $to_contact}]
    set strip_half 0.115
    set pad_half_w [expr {max($l - 2 * $poly_surround, $contact) / 2.0 + 0.06}]
    set pad_half_h 0.115
    # the kit centres a one-sided device off the gate by this much
    set shift [expr {($to_polycont + $contact / 2.0 + $poly_surround - $gate_extension) / 2.0}]

    set pitch [expr {2 * $half_diff + $unit_space}]
    set buses [diff_pair::buses $source]
    set count [llength [dict get $buses row1]]
    set rows_apart [expr {$w + 1.0 + (2 * $count - 1) * $bus_pitch}]
    set row_y [dict create 1 [expr {$rows_apart / 2.0}] 2 [expr {-$rows_apart / 2.0}]]

    # bus heights
    set bus_y [dict create]
    foreach row {1 2} {
        set sign [expr {$row == 1 ? 1 : -1}]
        set centre [dict get $row_y $row]
        set edge [expr {$centre - $sign * $w / 2.0}]
        set index 0
        foreach net [dict get $buses row$row] {
            dict set bus_y $row $net [expr {$edge - $sign * (0.5 + $index * $bus_pitch)}]
            incr index
        }
        set pad_y [expr {$centre + $sign * ($w / 2.0 + $to_polycont)}]
        set gates [expr {$row == 1 ? {GA GB} : {GB GA}}]
        set index 0
        foreach net $gates {
            dict set bus_y $row $net [expr {$pad_y + $sign * (0.7 + $index * $bus_pitch)}]
            incr index
        }
    }

    # finger positions
    set positions {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend positions [expr {($index - ($fingers - 1) / 2.0) * $pitch}]
    }
    set outer [expr {[lindex $positions end] + 2 * $half_diff + $dummy_space}]
    set dummy_x {}
    for {set index 0} {$index < $dummies} {incr index} {
        set x [expr {$outer + $index * $pitch}]
        lappend dummy_x $x [expr {-$x}]
    }
    set last_dummy [expr {$outer + ($dummies - 1) * $pitch}]

    # join columns, A nets on the left and B nets on the right
    set joins [expr {$source eq "shared" ? {G D} : {G D S}}]
    set join_x [dict create]
    set index 0
    foreach kind $joins {
        set x [expr {$last_dummy + $half_diff + 1.0 + $index * $join_pitch}]
        dict set join_x ${kind}A [expr {-$x}]
        dict set join_x ${kind}B $x
        incr index
    }
    set join_outer [expr {$last_dummy + $half_diff + 1.0 + ($index - 1) * $join_pitch}]
    set bus_left [expr {-$join_outer - $join_width / 2.0 - 0.1}]
    set bus_right [expr {-$bus_left}]

    # ring box, inside edge
    set top [expr {max([dict get $bus_y 1 GA], [dict get $bus_y 1 GB]) + $bus_width / 2.0 + 0.6}]
    set ring_in_x [expr {$bus_right + 0.6}]
    set ring_in_y $top

    # devices, one finger cell per gate side
    foreach row {1 2} {
        set contacts [expr {$row == 1 ? {topc 1 botc 0} : {topc 0 botc 1}}]
        hc::new_cell ${cell}_finger$row
        sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
            [dict create w $w l $l nf 1 m 1 guard 0 {*}$contacts]]
        save ${cell}_finger$row
    }
    hc::new_cell $cell
    foreach row {1 2} {
        set sign [expr {$row == 1 ? 1 : -1}]
        set y [hc::i [expr {[dict get $row_y $row] + $sign * $shift}]]
        foreach x [concat $positions $dummy_x] {
            getcell ${cell}_finger$row child 0 0 parent [hc::i $x] $y
        }
    }

    # pair wiring
    foreach row {1 2} {
        set sign [expr {$row == 1 ? 1 : -1}]
        set centre [dict get $row_y $row]
        set edge [expr {$centre - $sign * $w / 2.0}]
        set pad_y [expr {$centre + $sign * ($w / 2.0 + $to_polycont)}]
        for {set index 0} {$index < $fingers} {incr index} {
            set x [lindex $positions $index]
            set side [diff_pair::side $row $index]

            # drain on the left in row one, on the right in row two
            set drain_x [expr {$x - $sign * $strip_x}]
            set source_x [expr {$x + $sign * $strip_x}]
            set source_net [expr {$source eq "shared" ? "S" : "S$side"}]
            foreach {strip_at net} [list $drain_x D$side $source_x $source_net] {
                set y [dict get $bus_y $row $net]
                hc::rect m1 [expr {$strip_at - $strip_half}] $edge \
                    [expr {$strip_at + $strip_half}] [expr {$y - $sign * 0.19}]
                hc::rect m1 [expr {$strip_at - 0.13}] [expr {$y - 0.19}] \
                    [expr {$strip_at + 0.13}] [expr {$y + 0.19}]
                hc::rect via1 [expr {$strip_at - 0.13}] [expr {$y - 0.13}] \
                    [expr {$strip_at + 0.13}] [expr {$y + 0.13}]
            }

            # gate stub
            set y [dict get $bus_y $row G$side]
            set half [expr {max($pad_half_w, 0.13)}]
            hc::rect m1 [expr {$x - $half}] [expr {$pad_y - $sign * $pad_half_h}] \
                [expr {$x + $half}] [expr {$y + $sign * 0.19}]
            hc::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }

        # dummies tie every terminal to the ring
        foreach x $dummy_x {
            set outward [expr {$x < 0 ? -1 : 1}]
            set ring_edge [expr {$outward * ($ring_in_x + 0.05)}]
            set bar_y [expr {$edge - $sign * 0.2}]
            hc::rect m1 [expr {$x - $strip_x - $strip_half}] $edge \
                [expr {$x + $strip_x + $strip_half}] [expr {$bar_y - $sign * 0.23}]
            hc::rect m1 $ring_edge $bar_y [expr {$x - $outward * ($strip_x + $strip_half)}] \
                [expr {$bar_y - $sign * 0.23}]
            hc::rect m1 $ring_edge [expr {$pad_y - $pad_half_h}] $x [expr {$pad_y + $pad_half_h}]
        }
    }

    # buses
    foreach row {1 2} {
        dict for {net y} [dict get $bus_y $row] {
            hc::rect m2 $bus_left [expr {$y - $bus_width / 2.0}] $bus_right [expr {$y + $bus_width / 2.0}]
        }
    }

    # joins between the two rows' buses
    dict for {net x} $join_x {
        set kind [string index $net 0]
        set bus_net [expr {$kind eq "G" ? "G[string index $net 1]" : $net}]
        set y1 [dict get $bus_y 1 $bus_net]
        set y2 [dict get $bus_y 2 $bus_net]
        hc::rect m3 [expr {$x - $join_width / 2.0}] [expr {min($y1, $y2) - 0.3}] \
            [expr {$x + $join_width / 2.0}] [expr {max($y1, $y2) + 0.3}]
        foreach y [list $y1 $y2] {
            hc::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
    }
    if {$source eq "shared"} {
        set y1 [dict get $bus_y 1 S]
        set y2 [dict get $bus_y 2 S]
        hc::rect m3 [expr {-$join_width / 2.0}] [expr {$y2 - 0.3}] [expr {$join_width / 2.0}] [expr {$y1 + 0.3}]
        foreach y [list $y1 $y2] {
            hc::rect via2 -0.14 [expr {$y - 0.14}] 0.14 [expr {$y + 0.14}]
        }
    }

    # substrate ring
    set x0 [expr {-$ring_in_x - $ring_width}]
    set y0 [expr {-$ring_in_y - $ring_width}]
    hc::tap_ring $x0 $y0 [expr {-$x0}] [expr {-$y0}] $ring_width
    set middle [expr {$ring_width / 2.0}]

    # port labels
    set labels [dict create G1 GA G2 GB D1 DA D2 DB]
    if {$source eq "split"} {
        dict set labels S1 SA
        dict set labels S2 SB
    }
    dict for {port net} $labels {
        set x [dict get $join_x $net]
        hc::port_label $port m3 [expr {$x - 0.2}] -0.2 [expr {$x + 0.2}] 0.2
    }
    if {$source eq "shared"} {
        hc::port_label S m3 -0.2 -0.2 0.2 0.2
    }
    hc::port_label B m1 $x0 [expr {-$middle - 0.2}] [expr {$x0 + $ring_width}] [expr {-$middle + 0.2}]

    save $cell
}

hc::generate diff_pair
