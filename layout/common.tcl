# Helpers shared by the primitive generators

namespace eval hc {
    variable grid 0.005
    variable kit ""
    variable here [file dirname [file normalize [info script]]]
}

source [file join $hc::here junctions.tcl]

# command line

proc hc::arguments {} {
    set at [lsearch -exact $::argv --]
    if {$at < 0} {
        error "no parameters: give them after -- as name value pairs"
    }
    set words [lrange $::argv [expr {$at + 1}] end]
    if {[llength $words] % 2} {
        error "parameters must come in name value pairs, got: $words"
    }
    return $words
}

proc hc::require {params allowed} {
    foreach key [dict keys $params] {
        if {$key ni $allowed} {
            error "unknown parameter '$key' (known: [join $allowed {, }])"
        }
    }
    foreach key $allowed {
        if {![dict exists $params $key]} {
            error "missing parameter '$key'"
        }
    }
}

proc hc::number {params key min max} {
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        error "parameter $key = '$value' is not a number"
    }
    if {$value < $min || $value > $max} {
        error "parameter $key = $value is outside $min to $max"
    }
    return $value
}

proc hc::count {params key min max} {
    set value [dict get $params $key]
    if {![string is integer -strict $value]} {
        error "parameter $key = '$value' is not a whole number"
    }
    if {$value < $min || $value > $max} {
        error "parameter $key = $value is outside $min to $max"
    }
    return $value
}

proc hc::choice {params key choices} {
    set value [dict get $params $key]
    if {$value ni $choices} {
        error "parameter $key = '$value' is not one of: [join $choices {, }]"
    }
    return $value
}

# kit

# The kit is checked before any technology is loaded. Magic falls back to
# its minimum technology when an rc file is missing, so the loaded name is
# checked again afterwards.
proc hc::load_kit {kit} {
    if {$kit ne "sky130A"} {
        error "kit '$kit' is not supported: the generators draw for sky130A only"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so kit '$kit' cannot be found"
    }
    set rc [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    if {![file readable $rc]} {
        error "kit '$kit' has no Magic rc file at $rc"
    }
    uplevel #0 [list source $rc]
    if {[tech name] ne $kit} {
        error "Magic loaded technology '[tech name]' instead of kit '$kit'"
    }
    set hc::kit $kit
    drc off
    snap internal
}

# finger widths

proc hc::finger_width {device width} {
    uplevel #0 [list source [file join $hc::here finger_widths.tcl]]
    if {![dict exists $hc::finger_widths $device]} {
        error "no finger widths are tabled for $device"
    }
    set widths [dict get $hc::finger_widths $device]
    foreach tabled $widths {
        if {abs($tabled - $width) < 1e-6} {
            return $tabled
        }
    }
    error "finger width $width um of $device is not in the finger-width table (allowed: [join $widths {, }])"
}

# drawing, in microns

proc hc::i {um} {
    return [expr {int(round($um / $hc::grid))}]
}

proc hc::setbox {x1 y1 x2 y2} {
    magic::box values [hc::i [expr {min($x1, $x2)}]] [hc::i [expr {min($y1, $y2)}]] \
        [hc::i [expr {max($x1, $x2)}]] [hc::i [expr {max($y1, $y2)}]]
}

proc hc::rect {layer x1 y1 x2 y2} {
    hc::setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Contact cuts are painted as Magic contact areas, which write the cut
# arrays to GDS. The pads around them carry the enclosure rules.
proc hc::via1 {x y {w 0.26} {h 0.26}} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    hc::rect m1 [expr {$x - $hw - 0.06}] [expr {$y - $hh - 0.06}] [expr {$x + $hw + 0.06}] [expr {$y + $hh + 0.06}]
    hc::rect m2 [expr {$x - $hw - 0.06}] [expr {$y - $hh - 0.06}] [expr {$x + $hw + 0.06}] [expr {$y + $hh + 0.06}]
    hc::rect via1 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc hc::via2 {x y {w 0.28} {h 0.28}} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    hc::rect m2 [expr {$x - $hw - 0.06}] [expr {$y - $hh - 0.06}] [expr {$x + $hw + 0.06}] [expr {$y + $hh + 0.06}]
    hc::rect m3 [expr {$x - $hw - 0.06}] [expr {$y - $hh - 0.06}] [expr {$x + $hw + 0.06}] [expr {$y + $hh + 0.06}]
    hc::rect via2 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc hc::mcon {x y {w 0.17} {h 0.17}} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    hc::rect li [expr {$x - $hw - 0.08}] [expr {$y - $hh - 0.08}] [expr {$x + $hw + 0.08}] [expr {$y + $hh + 0.08}]
    hc::rect m1 [expr {$x - $hw - 0.06}] [expr {$y - $hh - 0.06}] [expr {$x + $hw + 0.06}] [expr {$y + $hh + 0.06}]
    hc::rect mcon [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc hc::port_label {name layer x1 y1 x2 y2} {
    hc::setbox $x1 $y1 $x2 $y2
    magic::label $name c $layer
}

# a frame of one layer, outer box given
proc hc::frame {layer x0 y0 x3 y3 width} {
    set x1 [expr {$x0 + $width}]
    set y1 [expr {$y0 + $width}]
    set x2 [expr {$x3 - $width}]
    set y2 [expr {$y3 - $width}]
    foreach {a b c d} [list $x0 $y0 $x3 $y1  $x0 $y2 $x3 $y3  $x0 $y0 $x1 $y3  $x2 $y0 $x3 $y3] {
        hc::rect $layer $a $b $c $d
    }
}

# p+ (type p) or n+ (type n) tap ring with contacts along its middle,
# outer box given
proc hc::tap_ring {x0 y0 x3 y3 width {type p}} {
    set diffusion [dict get {p psd n nsd} $type]
    set contact [dict get {p psc n nsc} $type]
    hc::frame $diffusion $x0 $y0 $x3 $y3 $width
    hc::frame m1 $x0 $y0 $x3 $y3 $width
    set middle [expr {$width / 2.0}]
    foreach {layer half} [list li 0.165 $contact 0.085 mcon 0.085] {
        set inset [expr {$middle - $half}]
        hc::frame $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x3 - $inset}] [expr {$y3 - $inset}] [expr {2 * $half}]
    }
}

# A stale .mag in the run folder would be read back by load, so every
# cell starts from an empty file.
proc hc::new_cell {name} {
    file delete -force $name.mag
    load $name
    magic::box values 0 0 0 0
}

# output

proc hc::write_gds {cell dir} {
    file mkdir $dir
    set path [file join $dir $cell.gds]
    file delete -force $path
    select top cell
    gds write $path
    if {![file exists $path] || [file size $path] == 0} {
        error "Magic wrote no GDS for $cell at $path"
    }
    return $path
}

proc hc::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Magic batch mode exits 0 after an uncaught Tcl error, so every generator
# runs its body here and leaves with an explicit status.
proc hc::run {tool body} {
    if {[catch {uplevel #0 $body} message options]} {
        puts stderr "$tool: error: $message"
        puts stderr [dict get $options -errorinfo]
        exit 1
    }
    exit 0
}

# Every generator namespace provides parameters, draw and netlist.
proc hc::generate {generator} {
    hc::run $generator [list hc::build $generator]
}

proc hc::build {generator} {
    set design [${generator}::parameters [hc::arguments]]
    ${generator}::draw $design
    set cell [dict get $design cell]
    set out [dict get $design out]
    hc::write_gds $cell [file join $out gds]
    hc::write_text [file join $out spice $cell.spice] [${generator}::netlist $design]
}
