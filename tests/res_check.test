package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build res_check]
source [file join $root tests spice.tcl]
set models [file join [file dirname $kit] continuous]
source [file join $root benches res_post.tcl]

# The planted faults: one segment of a leg is written longer in a copy of
# the netlist. Leg 1 of the k2 load gets a negative leg error, leg 2 of the
# bias array a positive one, and leg 3 of the k4 load only a spread. The
# low-gain load is left alone and must read zero.
set plants {
    res_array_w2p85_l2_s4_k2 {XR1_1 2.2}
    res_array_w2p85_l2_s4_k4 {XR3_2 2.2}
    res_array_w0p35_l8_s4_k2 {XR2_4 8.8}
    res_array_w5p73_l2_s4_k2 {}
}

proc read_text {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# kit values

# We read the res_high_po numbers from the kit's own files, so a kit with
# other values moves the hand figures with it. The tt section sets
# corner_factor to 1, which makes each parameter its base plus its corner
# term. sw_polycd is zero at tt, and the width terms that carry it drop out.
proc kit_values {} {
    global models
    if {[info exists ::kit_result]} {
        return $::kit_result
    }
    set parameters [read_text [file join $models parameters_res_nom.spice]]
    set resistors [read_text [file join $models models_resistors.spice]]
    if {![regexp {\.subckt\s+sky130_fd_pr__res_high_po\s.*?\.ends\s+sky130_fd_pr__res_high_po} \
            $resistors device]} {
        error "models_resistors.spice holds no sky130_fd_pr__res_high_po"
    }

    set number {([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)}
    set patterns [dict create \
        sheet [list $parameters "sw_sky130_fd_pr__res_high_po_rs\\s*=\\s*\\x7b$number\\+corner_factor\\*$number\\x7d"] \
        head_factor [list $parameters "sw_poly_head_res\\s*=\\s*\\x7b$number\\+corner_factor\\*$number\\x7d"] \
        head [list $device "rhead_ps\\s*=\\s*$number"] \
        body_dw [list $device "rbody_dw\\s*=\\s*\\x7b$number\\+sw_polycd"] \
        narrow [list $device "weff\\s*=\\s*\\x7bw\\+rbody_dw-$number\\*max\\($number-w,0\\)"] \
        length_add [list $device "leff\\s*=\\s*\\x7bl\\+$number\\x7d"] \
        head_width_add [list $device "rhead\\s+r0\\s+rb\\s+rhead_model\\s+w\\s*=\\s*\\x7bweff\\+$number\\x7d"] \
        tnom [list $device "tc2\\s*=\\s*\\x7btc2sky130_fd_pr__res_generic_pobody\\x7d\\s+tnom\\s*=\\s*$number"]]
    set values [dict create]
    dict for {name pattern} $patterns {
        lassign $pattern text expression
        set found [regexp -inline $expression $text]
        if {[llength $found] == 0} {
            error "no $name value in the kit's res_high_po model"
        }
        set found [lrange $found 1 end]
        switch -- $name {
            sheet - head_factor {
                dict set values $name [expr {[lindex $found 0] + [lindex $found 1]}]
            }
            narrow {
                dict set values narrow [lindex $found 0]
                dict set values narrow_below [lindex $found 1]
            }
            default {
                dict set values $name [lindex $found 0]
            }
        }
    }
    set ::kit_result $values
    return $values
}

# Segment resistance at the body's tnom: sheet x (l + dl) / weff for the body,
# and one head term for both heads, as the kit models it.
proc segment {w l} {
    set kit [kit_values]
    dict with kit {}
    set weff [expr {$w + $body_dw - $narrow * max($narrow_below - $w, 0)}]
    return [expr {$sheet * ($l + $length_add) / $weff + $head * $head_factor / ($weff + $head_width_add)}]
}

# hand leg resistances, from the segments that a netlist holds
proc hand_legs {netlist} {
    set legs [dict create]
    foreach line [split $netlist \n] {
        if {[regexp {^XR([0-9]+)_[0-9]+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po_([0-9]+)p([0-9]+)\s+l=(\S+)$} \
                $line -> leg whole part l]} {
            if {![dict exists $legs $leg]} {
                dict set legs $leg 0.0
            }
            dict set legs $leg [expr {[dict get $legs $leg] + [segment $whole.$part [spice_number $l]]}]
        }
    }
    if {[dict size $legs] < 2} {
        error "fewer than two res_high_po legs in the netlist"
    }
    return [lsort -integer -stride 2 -index 0 $legs]
}

proc hand_figures {legs} {
    set values [dict values $legs]
    set largest [tcl::mathfunc::max {*}$values]
    set smallest [tcl::mathfunc::min {*}$values]
    return [dict create \
        leg_error_pct [expr {100 * ([dict get $legs 2] / [dict get $legs 1] - 1)}] \
        spread_pct [expr {100 * ($largest / $smallest - 1)}]]
}

# Make builds every array that the bench instantiates, and does nothing
# when the netlists are current.
proc netlists {} {
    global root kit work plants
    set sizes [res_post::sizes [file join $root layout sizes primitives.mk]]
    if {[lsort $sizes] ne [lsort [dict keys $plants]]} {
        error "the sizes to plant ([dict keys $plants]) are not RES_ARRAYS ($sizes)"
    }
    make_cells $sizes
    file mkdir $work
    return $sizes
}

# planted netlists

proc planted {} {
    global root work plants
    if {[info exists ::planted_result]} {
        return $::planted_result
    }
    set result [dict create]
    foreach size [netlists] {
        set text [read_text [file join $root build spice $size.spice]]
        set plant [dict get $plants $size]
        if {[llength $plant]} {
            lassign $plant device length
            set count 0
            set lines {}
            foreach line [split $text \n] {
                if {[regexp "^($device\\s.*\\sl=)\\S+$" $line -> head]} {
                    set line $head$length
                    incr count
                }
                lappend lines $line
            }
            if {$count != 1} {
                error "$size.spice has $count lines for $device, not one"
            }
            set text [join $lines \n]
        }
        set path [file join $work $size.spice]
        write_text $path $text
        dict set result $size [dict create path $path legs [hand_legs $text]]
    }
    set ::planted_result $result
    return $result
}

# bench run

# The bench runs as signoff would run it at tt, on the planted netlists.
# The temperature is the body's tnom, so the hand figures need no
# temperature term. Each leg's drop is printed as well, from the bench's
# own nodes and currents.
proc bench {} {
    global root kit
    if {[info exists ::bench_result]} {
        return $::bench_result
    }
    set planted [planted]
    set bench [read_text [file join $root benches res.sp]]
    set lines [split $bench \n]

    set currents [dict create]
    set instances [dict create]
    foreach line $lines {
        if {[regexp {^I\S*\s+0\s+(\S+)\s+(\S+)$} $line -> node value]} {
            dict set currents $node [spice_number $value]
        }
        if {[regexp {^X\S*\s+(.*)\s+(res_array_\S+)$} $line -> nodes size]} {
            dict set instances $size $nodes
        }
    }
    set probes {}
    set legs [dict create]
    dict for {size record} $planted {
        if {![dict exists $instances $size]} {
            error "benches/res.sp has no instance of $size"
        }
        set nodes [dict get $instances $size]
        set count [dict size [dict get $record legs]]
        if {[llength $nodes] != 2 * $count + 1} {
            error "the $size instance has [llength $nodes] nodes, not [expr {2 * $count + 1}]"
        }
        for {set leg 1} {$leg <= $count} {incr leg} {
            set p [lindex $nodes [expr {2 * $leg - 2}]]
            set n [lindex $nodes [expr {2 * $leg - 1}]]
            if {![dict exists $currents $p]} {
                error "no current source drives $p of $size"
            }
            set name drop_check_${size}_$leg
            append probes "let $name = v($p) - v($n)\nprint $name\n"
            dict set legs $size $leg [list $name [dict get $currents $p]]
        }
    }

    set deck [lindex $lines 0]\n
    append deck ".lib $kit tt\n.temp [dict get [kit_values] tnom]\n"
    dict for {size record} $planted {
        append deck ".include [dict get $record path]\n"
    }
    set probed 0
    foreach line [lrange $lines 1 end] {
        append deck $line\n
        if {[string trim $line] eq "op"} {
            append deck $probes
            incr probed
        }
    }
    if {$probed != 1} {
        error "benches/res.sp no longer has one op line"
    }

    set log [ngspice_run bench $deck]
    set sizes [dict keys $planted]
    set figures [res_post::parse $log $sizes]
    set result [dict create figures $figures post [res_post::figures $figures]]
    dict for {size entries} $legs {
        dict for {leg entry} $entries {
            lassign $entry name current
            if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $log -> drop]} {
                error "ngspice printed no $name"
            }
            dict set result legs $size $leg [expr {[bench_post::value $drop $name] / $current}]
        }
    }
    set ::bench_result $result
    return $result
}

proc figure {kind size} {
    return [dict get [bench] figures $kind $size]
}

proc hand {kind size} {
    return [dict get [hand_figures [dict get [planted] $size legs]] $kind]
}

# hand figures against the bench

test res_check-1.1 {every leg reads within 2 % of segments x (body + heads)} -body {
    set off {}
    dict for {size record} [planted] {
        dict for {leg value} [dict get $record legs] {
            set bench [dict get [bench] legs $size $leg]
            if {![agree $bench $value 0.02]} {
                lappend off "$size leg $leg: bench $bench, hand $value"
            }
        }
    }
    set off
} -result {}

test res_check-1.2 {a longer leg 1 gives a negative leg error, within 10 % of the hand figure} -body {
    set bench [figure leg_error_pct res_array_w2p85_l2_s4_k2]
    set hand [hand leg_error_pct res_array_w2p85_l2_s4_k2]
    list [agree $bench $hand 0.10] [expr {$bench < 0}] $bench $hand
} -match glob -result {1 1 *}

test res_check-1.3 {a longer leg 2 gives a positive leg error, within 10 % of the hand figure} -body {
    set bench [figure leg_error_pct res_array_w0p35_l8_s4_k2]
    set hand [hand leg_error_pct res_array_w0p35_l8_s4_k2]
    list [agree $bench $hand 0.10] [expr {$bench > 0}] $bench $hand
} -match glob -result {1 1 *}

test res_check-1.4 {a longer leg 3 shows in the spread and not in the leg error} -body {
    set spread [figure spread_pct res_array_w2p85_l2_s4_k4]
    set hand [hand spread_pct res_array_w2p85_l2_s4_k4]
    list [agree $spread $hand 0.10] [expr {abs([figure leg_error_pct res_array_w2p85_l2_s4_k4]) < 1e-6}] \
        $spread $hand
} -match glob -result {1 1 *}

test res_check-1.5 {the untouched array reads zero} -body {
    list [expr {abs([figure leg_error_pct res_array_w5p73_l2_s4_k2]) < 1e-6}] \
        [expr {[figure spread_pct res_array_w5p73_l2_s4_k2] < 1e-6}]
} -result {1 1}

test res_check-1.6 {the post script's worst is the largest hand spread} -body {
    set hand 0.0
    foreach size [dict keys [planted]] {
        set hand [expr {max($hand, [hand spread_pct $size])}]
    }
    if {![regexp -line {^ratio_error_pct = (\S+)$} [dict get [bench] post] -> worst]} {
        error "the post script printed no ratio_error_pct"
    }
    list [agree $worst $hand 0.10] $worst $hand
} -match glob -result {1 *}

# record of the numbers

test res_check-2.1 {the numbers are written down} -body {
    set channel [open [file join $work numbers.txt] w]
    dict for {name value} [kit_values] {
        puts $channel "kit_$name = $value"
    }
    dict for {size record} [planted] {
        dict for {leg value} [dict get $record legs] {
            puts $channel "hand_ohm_${size}_$leg = $value"
            puts $channel "bench_ohm_${size}_$leg = [dict get [bench] legs $size $leg]"
        }
        foreach kind {leg_error_pct spread_pct} {
            puts $channel "hand_${kind}_$size = [hand $kind $size]"
            puts $channel "bench_${kind}_$size = [figure $kind $size]"
        }
    }
    puts $channel [dict get [bench] post]
    close $channel
    file readable [file join $work numbers.txt]
} -result 1

cleanupTests
