# cap_mim_m3_1 unit array with a dummy ring, split into two halves on request

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval mim_array {
    variable device sky130_fd_pr__cap_mim_m3_1

    # Magic keeps metal3 that is not a bottom plate 1.34 um from any capm,
    # which sets the space from a plate edge to a bottom-plate track
    variable plate_to_track 1.20
    variable column_gap 4.20
    variable row_gap 2.80
    variable track_width 0.60
    # from a plate edge to the centre of a top-plate track
    variable channel_offset 0.80
    variable stub_width 1.00
    variable trunk_width 1.00
    variable edge_space 1.50
    variable ring_gap 1.20
    variable ring_width 0.55
}

proc mim_array::parameters {params} {
    variable device
    hc::require $params {kit cell out unit rows columns split}
    hc::load_kit [dict get $params kit]

    set defaults [sky130::${device}_defaults]
    set unit [hc::number $params unit [dict get $defaults wmin] [dict get $defaults wmax]]
    if {abs($unit / 0.01 - round($unit / 0.01)) > 1e-6} {
        error "parameter unit = $unit um is not a multiple of 0.01 um"
    }
    # written as the shortest number, so 14.0 goes into the netlist as 14
    set unit [expr {round($unit * 100) / 100.0}]
    if {$unit == round($unit)} {
        set unit [expr {int($unit)}]
    }
    set rows [hc::count $params rows 1 16]
    set columns [hc::count $params columns 1 16]
    set split [hc::choice $params split {none halves}]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $params cell]]} {
        error "cell name '[dict get $params cell]' is not a plain identifier"
    }
    if {$split eq "halves" && [mim_array::pattern $rows $columns] eq ""} {
        error "split halves needs an even row count and a column count that is a multiple of four,\
            or the reverse, for two common-centroid halves (got $rows rows and $columns columns)"
    }

    # the kit's own check quietly clamps what it dislikes, so a change is an error
    set checked [sky130::${device}_check [dict merge $defaults [dict create w $unit l $unit]]]
    if {[dict get $checked w] != $unit || [dict get $checked l] != $unit} {
        error "the kit's $device check changed w $unit l $unit to w [dict get $checked w] l [dict get $checked l]"
    }

    return [dict create cell [dict get $params cell] out [dict get $params out] \
        unit $unit rows $rows columns $columns split $split]
}

# Which half each active unit belongs to. Half B is half A turned through
# a half turn, and every row and every column holds as many A units as B
# units, so both halves have their centroid at the array's centre. With
# an even row count and four, eight, ... columns the rows read ABBA and
# BAAB in turn, and the transposed rule covers the other way round.
# Returns "" when neither rule fits.
proc mim_array::pattern {rows columns} {
    if {$rows % 2 == 0 && $columns % 4 == 0} {
        set rule columns
    } elseif {$columns % 2 == 0 && $rows % 4 == 0} {
        set rule rows
    } else {
        return ""
    }
    set pattern {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            if {$rule eq "columns"} {
                set first [expr {($column % 4 == 0 || $column % 4 == 3) != ($row % 2)}]
            } else {
                set first [expr {($row % 4 == 0 || $row % 4 == 3) != ($column % 2)}]
            }
            lappend line [expr {$first ? "A" : "B"}]
        }
        lappend pattern $line
    }
    return $pattern
}

# the half of every active unit, rows from the bottom
proc mim_array::halves {design} {
    dict with design {}
    if {$split eq "halves"} {
        return [mim_array::pattern $rows $columns]
    }
    return [lrepeat $rows [lrepeat $columns A]]
}

proc mim_array::ports {split} {
    if {$split eq "halves"} {
        return {TOPA BOTA TOPB BOTB B}
    }
    return {TOP BOT B}
}

# netlist

proc mim_array::netlist {design} {
    variable device
    dict with design {}
    set size "w=$unit l=$unit"
    set text "* $cell: cap_mim_m3_1 array with a dummy ring, written by layout/mim_array.tcl\n"
    append text ".subckt $cell [mim_array::ports $split]\n"
    if {$split eq "halves"} {
        set count [expr {$rows * $columns / 2}]
        foreach half {A B} {
            for {set index 1} {$index <= $count} {incr index} {
                append text "X$half$index TOP$half BOT$half $device $size\n"
            }
        }
    } else {
        for {set index 1} {$index <= $rows * $columns} {incr index} {
            append text "XC$index TOP BOT $device $size\n"
        }
    }
    set dummies [expr {2 * ($rows + $columns) + 4}]
    for {set index 1} {$index <= $dummies} {incr index} {
        append text "XDUMMY$index B B $device $size\n"
    }
    append text ".ends $cell\n"
    return $text
}

# layout

proc mim_array::draw {design} {
    variable device
    variable plate_to_track
    variable column_gap
    variable row_gap
    variable track_width
    variable channel_offset
    variable stub_width
    variable trunk_width
    variable edge_space
    variable ring_gap
    variable ring_width
    dict with design {}

    hc::new_cell $cell

    # Unit geometry as the kit draws it, centred on the unit's box: the
    # metal3 plate reaches 0.2 um past capm, and the bottom-plate contact
    # sits on the right, which pushes capm and the top plate 0.73 um left.
    set half_x [expr {$unit / 2.0 + 0.93}]
    set half_y [expr {$unit / 2.0 + 0.2}]
    set offset 0.73
    set top_edge [expr {$unit / 2.0 - 0.2}]
    set pitch_x [expr {2 * $half_x + $column_gap}]
    set pitch_y [expr {2 * $half_y + $row_gap}]
    set half_track [expr {$track_width / 2.0}]
    set half_stub [expr {$stub_width / 2.0}]
    set grid_columns [expr {$columns + 2}]
    set grid_rows [expr {$rows + 2}]

    # outline, lower left ring corner at the origin
    set trunk_low [expr {$ring_width + $ring_gap}]
    set first_x [expr {$trunk_low + $trunk_width + $edge_space + $half_x}]
    set first_y [expr {$trunk_low + $trunk_width + $edge_space + $half_y}]
    lassign [mim_array::outline $design] right top
    set trunk_high_x [expr {$right - $trunk_low}]
    set trunk_high_y [expr {$top - $trunk_low}]

    # Half B units are turned through a half turn, so their top plate sits
    # right of centre and their bottom-plate contact faces left. Dummies in
    # the left half are turned as well, which keeps the whole ring
    # symmetric under the half turn.
    set halves [mim_array::halves $design]
    set units {}
    for {set row 0} {$row < $grid_rows} {incr row} {
        for {set column 0} {$column < $grid_columns} {incr column} {
            set active [expr {$row > 0 && $row <= $rows && $column > 0 && $column <= $columns}]
            if {$active} {
                set role [lindex $halves [expr {$row - 1}] [expr {$column - 1}]]
                set turned [expr {$role eq "B"}]
            } else {
                set role D
                set turned [expr {2 * $column < $grid_columns}]
            }
            lappend units [dict create row $row column $column role $role turned $turned \
                x [expr {$first_x + $column * $pitch_x}] y [expr {$first_y + $row * $pitch_y}]]
        }
    }

    # The kit draws every unit centred on the origin, so the units are
    # placed one lift above their places and brought down together.
    set lift [expr {$top + 20.0}]
    set kit_params [dict create w $unit l $unit nx 1 ny 1]
    foreach placed $units {
        magic::box values 0 0 0 0
        sky130::${device}_draw $kit_params
        hc::setbox [expr {-$half_x - 0.1}] [expr {-$half_y - 0.1}] [expr {$half_x + 0.1}] [expr {$half_y + 0.1}]
        select area
        set found [lindex [what -list] 0]
        foreach type {mimcap mimcapcontact metal3 metal4 via3} {
            if {$type ni $found} {
                error "the kit's $device draw left no $type (found: $found)"
            }
        }
        set expected [list [hc::i [expr {-$half_x}]] [hc::i [expr {-$half_y}]] [hc::i $half_x] [hc::i $half_y]]
        if {[select bbox] ne $expected} {
            error "the kit's $device draw spans [select bbox], not $expected"
        }
        if {[dict get $placed turned]} {
            clockwise 180
        }
        move e [hc::i [dict get $placed x]]
        move n [hc::i [expr {[dict get $placed y] + $lift}]]
        select clear
    }
    hc::setbox -1 [expr {$lift - 1.0}] [expr {$right + 1.0}] [expr {$lift + $top + 1.0}]
    select area
    move s [hc::i $lift]
    select clear
    # each kit draw leaves its own outline as the cell's fixed box
    property FIXED_BBOX {}

    # Top plates go to the metal4 track in the channel above the row for
    # half A and below it for half B, bottom plates to the metal3 track in
    # the column gap right of the unit for A and left of it for B. Each
    # channel and gap then holds an A track on one side and a B track on
    # the other, and no stub crosses a track.
    set reach [dict create]
    foreach placed $units {
        dict with placed {}
        if {$role eq "D"} {
            mim_array::tie_dummy $placed $design
            continue
        }
        set sign [expr {$role eq "A" ? 1 : -1}]
        set plate_x [expr {$x - $sign * $offset}]

        set track_y [expr {$y + $sign * ($half_y + $channel_offset)}]
        hc::rect m4 [expr {$plate_x - $half_stub}] [expr {$y + $sign * $top_edge}] \
            [expr {$plate_x + $half_stub}] [expr {$track_y + $sign * $half_track}]
        mim_array::extend reach [list top $role $row] [expr {$plate_x + $sign * $half_stub}] $sign

        set track_x [expr {$x + $sign * ($half_x + $plate_to_track + $half_track)}]
        hc::rect m3 [expr {$x + $sign * ($half_x - 0.05)}] [expr {$y - $half_stub}] \
            [expr {$track_x + $sign * $half_track}] [expr {$y + $half_stub}]
        mim_array::extend reach [list bottom $role $column] [expr {$y + $sign * $half_stub}] $sign
    }

    # tracks and trunks: A from the left and bottom, B from the right and top
    set names [expr {$split eq "halves" ? {A TOPA BOTA B TOPB BOTB} : {A TOP BOT}}]
    foreach {role top_name bottom_name} $names {
        set sign [expr {$role eq "A" ? 1 : -1}]
        set trunk_x [expr {$sign > 0 ? $trunk_low : $trunk_high_x}]
        set trunk_y [expr {$sign > 0 ? $trunk_low : $trunk_high_y}]
        set outer_x [expr {$sign > 0 ? 0 : $right}]

        set track_ys {}
        for {set row 1} {$row <= $rows} {incr row} {
            if {![dict exists $reach [list top $role $row]]} {
                continue
            }
            set y [expr {$first_y + $row * $pitch_y + $sign * ($half_y + $channel_offset)}]
            lappend track_ys $y
            hc::rect m4 $trunk_x [expr {$y - $half_track}] [dict get $reach [list top $role $row]] [expr {$y + $half_track}]
        }
        set track_ys [lsort -real $track_ys]
        set port_y [expr {$sign > 0 ? [lindex $track_ys 0] : [lindex $track_ys end]}]
        hc::rect m4 [expr {$trunk_x + $sign * $trunk_width}] [expr {[lindex $track_ys 0] - $half_track}] \
            $trunk_x [expr {[lindex $track_ys end] + $half_track}]
        hc::rect m4 $outer_x [expr {$port_y - $half_track}] $trunk_x [expr {$port_y + $half_track}]
        hc::port_label $top_name m4 $outer_x [expr {$port_y - $half_track}] \
            [expr {$outer_x + $sign * $ring_width}] [expr {$port_y + $half_track}]

        set track_xs {}
        for {set column 1} {$column <= $columns} {incr column} {
            if {![dict exists $reach [list bottom $role $column]]} {
                continue
            }
            set x [expr {$first_x + $column * $pitch_x + $sign * ($half_x + $plate_to_track + $half_track)}]
            lappend track_xs $x
            hc::rect m3 [expr {$x - $half_track}] $trunk_y [expr {$x + $half_track}] \
                [dict get $reach [list bottom $role $column]]
        }
        set track_xs [lsort -real $track_xs]
        set far_x [expr {$sign > 0 ? [lindex $track_xs end] + $half_track : [lindex $track_xs 0] - $half_track}]
        hc::rect m3 $outer_x $trunk_y $far_x [expr {$trunk_y + $sign * $trunk_width}]
        hc::port_label $bottom_name m3 $outer_x $trunk_y [expr {$outer_x + $sign * $ring_width}] \
            [expr {$trunk_y + $sign * $trunk_width}]
    }

    hc::tap_ring 0 0 $right $top $ring_width
    hc::port_label B m1 0 [expr {$top / 2.0 - 0.2}] $ring_width [expr {$top / 2.0 + 0.2}]

    save $cell
}

# How far each track must run: the farthest stub edge along it, in the
# direction away from its trunk.
proc mim_array::extend {name key edge sign} {
    upvar 1 $name reach
    if {[dict exists $reach $key]} {
        set known [dict get $reach $key]
        set edge [expr {$sign > 0 ? max($edge, $known) : min($edge, $known)}]
    }
    dict set reach $key $edge
}

# Both plates of a dummy go to the ring. A metal4 bridge joins the top
# plate to the bottom-plate contact. Dummies in the outer columns reach
# the ring on metal3 under the top-plate trunks, and those in the top and
# bottom rows on metal4 over the bottom-plate trunks.
proc mim_array::tie_dummy {placed design} {
    variable ring_width
    variable stub_width
    dict with placed {}
    set unit [dict get $design unit]
    set grid_columns [expr {[dict get $design columns] + 2}]
    set half_x [expr {$unit / 2.0 + 0.93}]
    set half_stub [expr {$stub_width / 2.0}]
    set sign [expr {$turned ? -1 : 1}]

    # bridge from the cut area's edge to the contact's plain metal4
    hc::rect m4 [expr {$x + $sign * ($unit / 2.0 - 0.93)}] [expr {$y - $half_stub}] \
        [expr {$x + $sign * ($unit / 2.0 + 0.47)}] [expr {$y + $half_stub}]

    set stack [expr {$ring_width + 0.35}]
    if {$column == 0 || $column == $grid_columns - 1} {
        set outward [expr {$column == 0 ? -1 : 1}]
        set ring_x [expr {$outward < 0 ? $stack : [lindex [mim_array::outline $design] 0] - $stack}]
        hc::rect m3 $ring_x [expr {$y - $half_stub}] [expr {$x + $outward * ($half_x - 0.05)}] [expr {$y + $half_stub}]
        mim_array::stack $ring_x $y m3 $outward 0
    } else {
        set outward [expr {$row == 0 ? -1 : 1}]
        set ring_y [expr {$outward < 0 ? $stack : [lindex [mim_array::outline $design] 1] - $stack}]
        set plate_x [expr {$x - $sign * 0.73}]
        hc::rect m4 [expr {$plate_x - $half_stub}] $ring_y [expr {$plate_x + $half_stub}] \
            [expr {$y + $outward * ($unit / 2.0 - 0.2)}]
        mim_array::stack $plate_x $ring_y m4 0 $outward
    }
}

# Vias from metal3 or metal4 down to metal1 beside the ring, and a metal1
# strap out to the ring, which lies in the direction given.
proc mim_array::stack {x y from dx dy} {
    variable ring_width
    if {$from eq "m4"} {
        hc::rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        hc::rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        hc::rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    hc::via2 $x $y
    hc::via1 $x $y
    set reach [expr {$ring_width / 2.0 + 0.35}]
    hc::rect m1 [expr {$x - 0.2 + min($dx, 0) * $reach}] [expr {$y - 0.2 + min($dy, 0) * $reach}] \
        [expr {$x + 0.2 + max($dx, 0) * $reach}] [expr {$y + 0.2 + max($dy, 0) * $reach}]
}

# right and top edges of the outline, which are the ring's outer edges
proc mim_array::outline {design} {
    variable column_gap
    variable row_gap
    variable trunk_width
    variable edge_space
    variable ring_gap
    variable ring_width
    set margin [expr {2 * ($ring_width + $ring_gap + $trunk_width + $edge_space)}]
    set unit [dict get $design unit]
    set edges {}
    foreach {count half gap} [list [dict get $design columns] [expr {$unit / 2.0 + 0.93}] $column_gap \
            [dict get $design rows] [expr {$unit / 2.0 + 0.2}] $row_gap] {
        lappend edges [expr {$margin + ($count + 2) * (2 * $half + $gap) - $gap}]
    }
    return $edges
}

hc::generate mim_array
