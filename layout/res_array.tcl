# Interdigitated res_high_po load array

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval res_array {
    variable widths {0.35 0.69 1.41 2.85 5.73}

    # xhrpoly to xhrpoly, as the kit tiles its own arrays
    variable bar_space 0.48
    # xhrpoly and xpc to the tap ring, with margin over poly.9
    variable ring_space 0.60
    variable ring_width 0.55
    variable track_width 0.40
    variable track_pitch 0.64
    # from a bar's end to the nearest track, and from the last track to the ring
    variable track_offset 0.30
    variable ring_gap 0.50
}

proc res_array::parameters {params} {
    variable widths
    hc::require $params {kit cell out w l segments legs}
    hc::load_kit [dict get $params kit]

    set w [hc::number $params w 0 100]
    set matched ""
    foreach width $widths {
        if {abs($width - $w) < 1e-6} {
            set matched $width
        }
    }
    if {$matched eq ""} {
        error "parameter w = $w um is not a res_high_po width (allowed: [join $widths {, }])"
    }
    set l [hc::number $params l 1 50]
    # the kit centres each bar, so half of l must also fall on the grid
    if {abs($l / 0.01 - round($l / 0.01)) > 1e-6} {
        error "parameter l = $l um is not a multiple of 0.01 um"
    }
    set segments [hc::count $params segments 1 16]
    set legs [hc::count $params legs 2 8]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $params cell]]} {
        error "cell name '[dict get $params cell]' is not a plain identifier"
    }

    # the kit's own check quietly clamps what it dislikes, so a change is an error
    set device [res_array::device $matched]
    set kit_params [dict merge [sky130::${device}_defaults] [dict create w $matched l $l nx 1 m 1]]
    set checked [sky130::${device}_check $kit_params]
    if {[dict get $checked w] != $matched || [dict get $checked l] != $l} {
        error "the kit's $device check changed w $matched l $l to w [dict get $checked w] l [dict get $checked l]"
    }

    return [dict create cell [dict get $params cell] out [dict get $params out] \
        w $matched l $l segments $segments legs $legs device $device]
}

proc res_array::device {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
}

proc res_array::ports {legs} {
    set ports {}
    for {set leg 1} {$leg <= $legs} {incr leg} {
        lappend ports P$leg N$leg
    }
    lappend ports B
    return $ports
}

# placement

# Segment j of every leg sits in group j, and a leg takes the same place in
# every group or its mirror place. A join from group j to j + 1 then spans
# legs + (place after - place before) bars, so when the first and last groups
# use the same order every leg's joins add up to the same length. The middle
# groups are mirrored so that the places of each leg sum to the same total,
# which makes the centroids equal for an even segment count of four or more.
# We keep the joins equal where both cannot hold: an odd count leaves the
# centroids up to (legs - 1) / segments bars apart, and one or two segments
# leave them legs - 1 bars apart.
proc res_array::orders {segments legs} {
    set straight {}
    set mirrored {}
    for {set leg 0} {$leg < $legs} {incr leg} {
        lappend straight $leg
        lappend mirrored [expr {$legs - 1 - $leg}]
    }
    if {$segments == 1} {
        return [list $straight]
    }
    set middle {}
    for {set index 0} {$index < $segments - 2} {incr index} {
        lappend middle [expr {$index < 2 || $index % 2 ? "mirrored" : "straight"}]
    }
    set orders [list $straight]
    foreach kind $middle {
        lappend orders [set $kind]
    }
    lappend orders $straight
    return $orders
}

# Bar index along the row (0 is the left dummy) of every leg's segments,
# as a list per leg in series order.
proc res_array::places {segments legs} {
    set places {}
    for {set leg 0} {$leg < $legs} {incr leg} {
        lappend places {}
    }
    set group 0
    foreach order [res_array::orders $segments $legs] {
        set slot 0
        foreach leg $order {
            lset places $leg [concat [lindex $places $leg] [expr {1 + $group * $legs + $slot}]]
            incr slot
        }
        incr group
    }
    return $places
}

# netlist

proc res_array::netlist {design} {
    dict with design {}
    set text "* $cell: interdigitated res_high_po array, written by layout/res_array.tcl\n"
    append text ".subckt $cell [res_array::ports $legs]\n"
    for {set leg 1} {$leg <= $legs} {incr leg} {
        for {set segment 1} {$segment <= $segments} {incr segment} {
            set from [expr {$segment == 1 ? "P$leg" : "n${leg}_[expr {$segment - 1}]"}]
            set to [expr {$segment == $segments ? "N$leg" : "n${leg}_$segment"}]
            append text "XR${leg}_$segment $from $to B $device l=$l\n"
        }
    }
    append text "XDUMMY1 B B B $device l=$l\n"
    append text "XDUMMY2 B B B $device l=$l\n"
    append text ".ends $cell\n"
    return $text
}

# layout

proc res_array::draw {design} {
    variable bar_space
    variable ring_space
    variable ring_width
    variable track_width
    variable track_pitch
    variable track_offset
    variable ring_gap
    dict with design {}

    hc::new_cell $cell

    # bar geometry as the kit draws it: xpc heads 2.16 long at both ends of
    # an xhrpoly body 0.16 shorter than l
    set half_bar [expr {$l / 2.0 + 2.08}]
    set head_inner [expr {$l / 2.0 - 0.08}]
    set pitch [expr {$w + $bar_space}]
    set stub_width [expr {max($w - 0.10, 0.38)}]
    set half_stub [expr {$stub_width / 2.0}]
    set cut_width [expr {$stub_width - 0.12}]
    set half_track [expr {$track_width / 2.0}]
    set bars [expr {$segments * $legs + 2}]

    # outline, lower left ring corner at the origin
    set ring_in_left $ring_width
    set first_x [expr {$ring_in_left + $ring_space + $w / 2.0}]
    set last_x [expr {$first_x + ($bars - 1) * $pitch}]
    set ring_in_right [expr {$last_x + $w / 2.0 + $ring_space}]
    set right [expr {$ring_in_right + $ring_width}]

    set ring_in_bottom $ring_width
    set bottom_far [expr {$ring_in_bottom + $ring_gap + $half_track}]
    set bar_y [expr {$bottom_far + ($legs - 1) * $track_pitch + $half_track + $track_offset + $half_bar}]
    set bottom_near [expr {$bar_y - $half_bar - $track_offset - $half_track}]
    set top_near [expr {$bar_y + $half_bar + $track_offset + $half_track}]
    set ring_in_top [expr {$top_near + ($legs - 1) * $track_pitch + $half_track + $ring_gap}]
    set top [expr {$ring_in_top + $ring_width}]

    # Tracks are counted outward from the row on both sides. Leg k takes
    # track k above the row and track legs - 1 - k below it, and every leg
    # has as many stubs above as below, so the stubs of every leg add up to
    # the same length.
    # Note that Magic's extresist takes a stub shorter than its own width as
    # carrying current sideways and reads it low, so on wide bars the legs
    # can still read a few hundredths of a percent apart after extraction.
    set track_y [dict create]
    for {set leg 0} {$leg < $legs} {incr leg} {
        dict set track_y top $leg [expr {$top_near + $leg * $track_pitch}]
        dict set track_y bottom $leg [expr {$bottom_near - $leg * $track_pitch}]
    }

    # The kit draws every bar centred on the origin, so each bar is moved
    # out of the way at once, and the row is brought down to its place once
    # all bars are drawn.
    set lift [expr {2 * $half_bar + 10.0}]
    set draw_params [dict create w $w l $l m 1 nx 1 guard 0 snake 0 vias 1]
    for {set bar 0} {$bar < $bars} {incr bar} {
        set x [expr {$first_x + $bar * $pitch}]
        magic::box values 0 0 0 0
        sky130::${device}_draw $draw_params
        hc::setbox [expr {-$w / 2.0}] [expr {-$half_bar}] [expr {$w / 2.0}] $half_bar
        select area
        set found [lindex [what -list] 0]
        foreach type {ppolyres xpolycontact metal1} {
            if {$type ni $found} {
                error "the kit's $device draw left no $type for bar $bar (found: $found)"
            }
        }
        move e [hc::i $x]
        move n [hc::i [expr {$bar_y + $lift}]]
        select clear
    }
    hc::setbox 0 [expr {$lift - 1.0}] $right [expr {$lift + $top + 1.0}]
    select area
    move s [hc::i $lift]
    select clear

    # wiring
    set places [res_array::places $segments $legs]
    for {set leg 0} {$leg < $legs} {incr leg} {
        set bar_x {}
        foreach place [lindex $places $leg] {
            lappend bar_x [expr {$first_x + $place * $pitch}]
        }
        set top_track [dict get $track_y top $leg]
        set bottom_track [dict get $track_y bottom [expr {$legs - 1 - $leg}]]

        # series joins, top then bottom
        for {set segment 0} {$segment < $segments - 1} {incr segment} {
            set side [expr {$segment % 2 ? "bottom" : "top"}]
            set y [expr {$side eq "top" ? $top_track : $bottom_track}]
            set xa [lindex $bar_x $segment]
            set xb [lindex $bar_x [expr {$segment + 1}]]
            foreach x [list $xa $xb] {
                res_array::stub $x $side $y $bar_y $head_inner $half_stub $cut_width
            }
            hc::rect m2 [expr {min($xa, $xb) - $half_stub}] [expr {$y - $half_track}] \
                [expr {max($xa, $xb) + $half_stub}] [expr {$y + $half_track}]
        }

        # Leg heads run out to the ring's outer edge. P is reached from the
        # left and N from the right, so their runs also sum to one length.
        set first [lindex $bar_x 0]
        res_array::stub $first bottom $bottom_track $bar_y $head_inner $half_stub $cut_width
        hc::rect m2 0 [expr {$bottom_track - $half_track}] [expr {$first + $half_stub}] \
            [expr {$bottom_track + $half_track}]
        hc::port_label P[expr {$leg + 1}] m2 0 [expr {$bottom_track - $half_track}] \
            $ring_width [expr {$bottom_track + $half_track}]

        set last [lindex $bar_x end]
        set side [expr {$segments % 2 ? "top" : "bottom"}]
        set y [expr {$side eq "top" ? $top_track : $bottom_track}]
        res_array::stub $last $side $y $bar_y $head_inner $half_stub $cut_width
        hc::rect m2 [expr {$last - $half_stub}] [expr {$y - $half_track}] $right [expr {$y + $half_track}]
        hc::port_label N[expr {$leg + 1}] m2 [expr {$right - $ring_width}] [expr {$y - $half_track}] \
            $right [expr {$y + $half_track}]
    }

    # dummies, both ends to the ring metal
    foreach x [list $first_x $last_x] {
        hc::rect m1 [expr {$x - $half_stub}] [expr {$ring_in_bottom - 0.1}] \
            [expr {$x + $half_stub}] [expr {$bar_y - $head_inner - 1.0}]
        hc::rect m1 [expr {$x - $half_stub}] [expr {$bar_y + $head_inner + 1.0}] \
            [expr {$x + $half_stub}] [expr {$ring_in_top + 0.1}]
    }

    res_array::ring 0 0 $right $top
    hc::port_label B m1 0 [expr {$top / 2.0 - 0.2}] $ring_width [expr {$top / 2.0 + 0.2}]

    save $cell
}

# One m1 stub from a bar's head to its track, with the via onto the track.
proc res_array::stub {x side track bar_y head_inner half_stub cut_width} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set from [expr {$bar_y + $sign * ($head_inner + 1.0)}]
    set to [expr {$track + $sign * 0.25}]
    hc::rect m1 [expr {$x - $half_stub}] $from [expr {$x + $half_stub}] $to
    hc::via1 $x $track $cut_width 0.26
}

proc res_array::ring {x0 y0 x3 y3} {
    variable ring_width
    hc::tap_ring $x0 $y0 $x3 $y3 $ring_width
}

hc::generate res_array
