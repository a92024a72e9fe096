# Substrate rings, n-well rings and the deep n-well enclosure

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval guard_ring {
    # p+ tap to n-well, both sides of the n-well ring
    variable well_gap 0.60
    # n+ tap inside its n-well, and the n-well past the deep n-well's edge
    # outward and inward, with margin over the kit's 0.4 um and 1.03 um
    variable tap_in_well 0.30
    variable well_outside 0.50
    variable well_inside 1.10
    # Magic's latch-up rules (LU.2, LU.2.1, LU.3) want a tap contact within
    # 15 um of the diffusion. We place a local tap from 14 um on, to keep a
    # margin.
    variable latchup_reach 14.0
    variable local_tap_gap 0.50
    variable local_tap_width 0.50
    variable strap_width 0.50

    # the device each kind may hold, with the tap type that serves as its body
    variable fits {psub {nfet p} nwell {pfet n} dnw {nfet p}}
    # finger width, and the kit's gate contact pad above the centre (low, high)
    variable devices {
        nfet {model nfet_01v8 width 1 pad {0.66 0.89}}
        pfet {model pfet_01v8 width 1.5 pad {0.955 1.185}}
    }
    variable device_length 0.15
    # half the drawn diffusion across the gate, the same for both devices
    variable diffusion_half 0.365
}

proc guard_ring::parameters {params} {
    variable fits
    hc::require $params {kit cell out kind width height ring device}
    hc::load_kit [dict get $params kit]
    set kind [hc::choice $params kind {psub nwell dnw}]
    set device [hc::choice $params device {none nfet pfet}]
    set fit [lindex [dict get $fits $kind] 0]
    if {$device ni [list none $fit]} {
        error "kind $kind takes device none or $fit, not $device: [guard_ring::body_of $kind]"
    }
    set least [expr {$device eq "none" ? 1 : 5}]
    set width [hc::number $params width $least 500]
    set height [hc::number $params height $least 500]
    set ring [hc::number $params ring 0.5 5]
    foreach {key value} [list width $width height $height ring $ring] {
        if {abs($value / 0.01 - round($value / 0.01)) > 1e-6} {
            error "parameter $key = $value um is not a multiple of 0.01 um"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $params cell]]} {
        error "cell name '[dict get $params cell]' is not a plain identifier"
    }
    return [dict create cell [dict get $params cell] out [dict get $params out] \
        kind $kind width $width height $height ring $ring device $device]
}

proc guard_ring::body_of {kind} {
    return [dict get {
        psub "the ring taps the substrate, which only an nfet can use as its body"
        nwell "the ring taps an n-well, which only a pfet can use as its body"
        dnw "the inner ring taps the isolated p-well, which only an nfet can use as its body"
    } $kind]
}

proc guard_ring::ports {kind device} {
    set rings [dict get {psub {B} nwell {VDD} dnw {VDD VSS VSUB}} $kind]
    if {$device eq "none"} {
        return $rings
    }
    return [concat {D G S} $rings]
}

# netlist

proc guard_ring::netlist {design} {
    variable devices
    variable device_length
    dict with design {}
    set what [dict get {psub "p+ substrate ring" nwell "n-well ring" dnw "deep n-well enclosure"} $kind]
    if {$device ne "none"} {
        set model [dict get $devices $device model]
        append what " around one $model"
    }
    set text "* $cell: $what, written by layout/guard_ring.tcl\n"
    append text ".subckt $cell [guard_ring::ports $kind $device]\n"
    if {$device ne "none"} {
        set w [hc::finger_width $model [dict get $devices $device width]]
        set body [dict get {psub B nwell VDD dnw VSS} $kind]
        append text "XM1 D G S $body sky130_fd_pr__$model w=$w l=$device_length [hc::junctions $w]\n"
    }
    append text ".ends $cell\n"
    return $text
}

# rings, drawn around a box in the current cell

# Each ring proc takes the clear box inside it and returns the ring's outer
# box, a box on its metal for a label, the box through the middle of its
# contact row (contact_box) and the inner edge of its metal on the left
# (metal_x). The label goes on the lower left corner, away from any strap
# that joins the ring halfway up its side, so that the label never rests on
# a strap alone.
proc guard_ring::label_spot {x0 y0 width} {
    return [list $x0 $y0 [expr {$x0 + $width}] [expr {$y0 + $width}]]
}

proc guard_ring::p_ring {x0 y0 x1 y1 ring} {
    set outer [list [expr {$x0 - $ring}] [expr {$y0 - $ring}] [expr {$x1 + $ring}] [expr {$y1 + $ring}]]
    hc::tap_ring {*}$outer $ring
    lassign $outer a b c d
    set half [expr {$ring / 2.0}]
    return [dict create outer $outer spot [guard_ring::label_spot $a $b $ring] metal_x $x0 \
        contact_box [list [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]]]
}

proc guard_ring::n_ring {x0 y0 x1 y1 ring} {
    variable tap_in_well
    set well [expr {$ring + 2 * $tap_in_well}]
    set outer [list [expr {$x0 - $well}] [expr {$y0 - $well}] [expr {$x1 + $well}] [expr {$y1 + $well}]]
    hc::frame nwell {*}$outer $well
    lassign $outer a b c d
    set tap [list [expr {$a + $tap_in_well}] [expr {$b + $tap_in_well}] \
        [expr {$c - $tap_in_well}] [expr {$d - $tap_in_well}]]
    hc::tap_ring {*}$tap $ring n
    lassign $tap a b c d
    set half [expr {$ring / 2.0}]
    return [dict create outer $outer spot [guard_ring::label_spot $a $b $ring] metal_x [expr {$a + $ring}] \
        contact_box [list [expr {$a + $half}] [expr {$b + $half}] [expr {$c - $half}] [expr {$d - $half}]]]
}

# The deep n-well enclosure. From the box outward: the inner p+ ring on the
# isolated p-well (VSS), the n-well ring over the deep n-well's edge with its
# n+ tap (VDD), and the p+ substrate ring outside the deep n-well (VSUB).
proc guard_ring::enclosure {x0 y0 x1 y1 ring} {
    variable well_gap
    variable tap_in_well
    variable well_outside
    variable well_inside
    set inner [guard_ring::p_ring $x0 $y0 $x1 $y1 $ring]
    lassign [dict get $inner outer] a b c d

    # n-well ring
    set well [expr {max($well_inside + $well_outside, $ring + 2 * $tap_in_well)}]
    set wa [expr {$a - $well_gap - $well}]
    set wb [expr {$b - $well_gap - $well}]
    set wc [expr {$c + $well_gap + $well}]
    set wd [expr {$d + $well_gap + $well}]
    hc::frame nwell $wa $wb $wc $wd $well
    set in [expr {($well - $ring) / 2.0}]
    hc::tap_ring [expr {$wa + $in}] [expr {$wb + $in}] [expr {$wc - $in}] [expr {$wd - $in}] $ring n

    # deep n-well, ending inside the n-well ring
    hc::rect dnwell [expr {$wa + $well_outside}] [expr {$wb + $well_outside}] \
        [expr {$wc - $well_outside}] [expr {$wd - $well_outside}]

    set outer [guard_ring::p_ring [expr {$wa - $well_gap}] [expr {$wb - $well_gap}] \
        [expr {$wc + $well_gap}] [expr {$wd + $well_gap}] $ring]
    set vdd [guard_ring::label_spot [expr {$wa + $in}] [expr {$wb + $in}] $ring]
    return [dict create outer [dict get $outer outer] vss [dict get $inner spot] vdd $vdd \
        vsub [dict get $outer spot] metal_x $x0 contact_box [list [expr {$x0 - $ring / 2.0}] \
        [expr {$y0 - $ring / 2.0}] [expr {$x1 + $ring / 2.0}] [expr {$y1 + $ring / 2.0}]]]
}

# A local tap at (x, y), p+ (type p) or n+ (type n), strapped in metal1
# along its own row to the ring metal at ring_x. It must reach the ring's
# port through the ring only, so that a missing ring still leaves the well
# off that port and lvs sees it.
proc guard_ring::local_tap {x y ring_x {type p}} {
    variable local_tap_width
    variable strap_width
    set implant [dict get {p psd n nsd} $type]
    set contact [dict get {p psc n nsc} $type]
    set half_w [expr {$local_tap_width / 2.0}]
    set half_h 0.5
    hc::rect $implant [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
    hc::rect m1 [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
    hc::rect li [expr {$x - 0.165}] [expr {$y - $half_h + 0.085}] [expr {$x + 0.165}] [expr {$y + $half_h - 0.085}]
    foreach layer [list $contact mcon] {
        hc::rect $layer [expr {$x - 0.085}] [expr {$y - $half_h + 0.165}] [expr {$x + 0.085}] [expr {$y + $half_h - 0.165}]
    }
    hc::rect m1 $ring_x [expr {$y - $strap_width / 2.0}] $x [expr {$y + $strap_width / 2.0}]
}

# Distance from the ring's contact row, given as its middle line, to the
# point of a diffusion box that lies farthest from it. The two axes are
# independent, so that point is the one nearest the middle of the ring.
proc guard_ring::reach {contact_box x0 y0 x1 y1} {
    lassign $contact_box cx0 cy0 cx1 cy1
    set mid_x [expr {($cx0 + $cx1) / 2.0}]
    set mid_y [expr {($cy0 + $cy1) / 2.0}]
    set x [expr {min(max($mid_x, $x0), $x1)}]
    set y [expr {min(max($mid_y, $y0), $y1)}]
    return [expr {double(min(min($x - $cx0, $cx1 - $x), min($y - $cy0, $cy1 - $y)))}]
}

proc guard_ring::needs_tap {contact_box x0 y0 x1 y1} {
    variable latchup_reach
    return [expr {[guard_ring::reach $contact_box $x0 $y0 $x1 $y1] > $latchup_reach}]
}

# layout

proc guard_ring::draw {design} {
    variable fits
    dict with design {}

    hc::new_cell $cell

    # clear box centred on the origin
    set x0 [expr {-$width / 2.0}]
    set y0 [expr {-$height / 2.0}]
    set x1 [expr {$width / 2.0}]
    set y1 [expr {$height / 2.0}]

    switch $kind {
        psub {
            set drawn [guard_ring::p_ring $x0 $y0 $x1 $y1 $ring]
            hc::port_label B m1 {*}[dict get $drawn spot]
        }
        nwell {
            set drawn [guard_ring::n_ring $x0 $y0 $x1 $y1 $ring]
            hc::port_label VDD m1 {*}[dict get $drawn spot]

            # A pfet's body is the n-well, so the well then fills the ring.
            if {$device ne "none"} {
                hc::rect nwell {*}[dict get $drawn outer]
            }
        }
        dnw {
            set drawn [guard_ring::enclosure $x0 $y0 $x1 $y1 $ring]
            foreach port {VDD VSS VSUB} {
                hc::port_label $port m1 {*}[dict get $drawn [string tolower $port]]
            }
        }
    }

    if {$device ne "none"} {
        set diffusion [guard_ring::device $device]
        if {[guard_ring::needs_tap [dict get $drawn contact_box] {*}$diffusion]} {
            guard_ring::place_tap [lindex [dict get $fits $kind] 1] [dict get $drawn metal_x]
        }
    }

    save $cell
}

# One transistor in the middle of the ring, with no tap ring of its own
# (guard 0), its terminals labelled on its own metal. The kit's metal1 on
# the gate contacts is below the minimum area, so both pads are widened.
# Returns the diffusion box.
proc guard_ring::device {device} {
    variable devices
    variable device_length
    variable diffusion_half
    set model [dict get $devices $device model]
    set w [hc::finger_width $model [dict get $devices $device width]]
    lassign [dict get $devices $device pad] pad_low pad_high

    magic::box values 0 0 0 0
    sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [dict create w $w l $device_length nf 1 m 1 guard 0]]
    select clear
    foreach sign {1 -1} {
        hc::rect m1 -0.3 [expr {$sign * $pad_low}] 0.3 [expr {$sign * $pad_high}]
    }
    hc::port_label D m1 -0.335 -0.2 -0.105 0.2
    hc::port_label S m1 0.105 -0.2 0.335 0.2
    hc::port_label G m1 -0.145 $pad_low 0.145 $pad_high
    return [list [expr {-$diffusion_half}] [expr {-$w / 2.0}] $diffusion_half [expr {$w / 2.0}]]
}

# local tap left of the device, strapped to the ring's left side
proc guard_ring::place_tap {type metal_x} {
    variable local_tap_gap
    variable local_tap_width
    variable diffusion_half
    set x [expr {-$diffusion_half - $local_tap_gap - $local_tap_width / 2.0}]
    guard_ring::local_tap $x 0 [expr {$metal_x - 0.1}] $type
}

# A block generator sources this file for the procedures above and sets
# guard_ring::library first, so that nothing is generated.
if {![info exists guard_ring::library]} {
    hc::generate guard_ring
}
