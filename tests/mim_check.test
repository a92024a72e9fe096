package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build mim_check]
source [file join $root tests spice.tcl]
set models [file join [file dirname $kit] continuous]
source [file join $root benches mim_post.tcl]

# The planted faults, in copies of the written netlists: one unit of half A
# of the C_F array is drawn 1 um larger, which gives a positive error, and
# one unit of half A of the drain-capacitor array is removed, which gives a
# negative one.
set plants {
    mim_array_u14_r4_c4_split {XA1 larger 15}
    mim_array_u11_r4_c4_split {XA3 removed {}}
}
set samples 30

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

# kit values

# We read the cap_mim_m3_1 numbers from the kit's own files. The tt section
# takes the nominal capacitance parameters with corner_factor 1, whose
# corner terms are zero, so each is its base value. camimc of the rescap
# files is read for the record only, since the model does not use it.
proc kit_values {} {
    global models kit
    if {[info exists ::kit_result]} {
        return $::kit_result
    }
    set parameters [read_text [file join $models parameters_cap_nom.spice]]
    set global [read_text [file join $models models_global.spice]]
    set capacitors [read_text [file join $models models_capacitors.spice]]
    set library [read_text $kit]
    set rescap [read_text [file join [file dirname $kit] rescap res_typical__cap_typical__lin.spice]]
    if {![regexp {\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s.*?\.ends\s+sky130_fd_pr__cap_mim_m3_1} $capacitors device]} {
        error "models_capacitors.spice holds no sky130_fd_pr__cap_mim_m3_1"
    }
    if {![regexp -lineanchor {^\.lib\s+tt\s*$.*?^\.endl\s+tt\s*$} $library section]} {
        error "sky130.lib.spice has no tt section"
    }

    set number {([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)}
    set patterns [dict create \
        area_cap [list $parameters "sw_cap_mim_ca\\s*=\\s*\\x7b$number\\+corner_factor\\*$number\\x7d"] \
        width_add [list $parameters "sw_cap_mim_dw\\s*=\\s*\\x7b$number\\+corner_factor\\*$number\\x7d"] \
        corner_factor [list $section "corner_factor\\s*=\\s*$number"] \
        mismatch_factor [list $section "mismatch_factor\\s*=\\s*$number"] \
        sw_mm_cmim [list $global "sw_mm_cmim\\s*=\\s*$number"] \
        width_scale [list $device "wc\\s*=\\s*\\x7bw\\+sw_cap_mim_dw\\*$number\\x7d"] \
        length_scale [list $device "lc\\s*=\\s*\\x7bl\\+sw_cap_mim_dw\\*$number\\x7d"] \
        mismatch_sigma [list $device "carea\\s*=\\s*\\x7bsw_cap_mim_ca\\*wc\\*lc\\*\\(1\\+mismatch_factor\\*MC_MM_SWITCH\\*AGAUSS\\(0,$number,1\\)\\*sw_mm_cmim/sqrt\\(wc\\*lc\\*mult\\)\\)\\x7d"] \
        camimc [list $rescap "camimc\\s*=\\s*$number"]]
    set found [dict create]
    dict for {name pattern} $patterns {
        lassign $pattern text expression
        set matched [regexp -inline -nocase $expression $text]
        if {[llength $matched] == 0} {
            error "no $name value in the kit's cap_mim_m3_1 files"
        }
        dict set found $name [lrange $matched 1 end]
    }
    set values [dict create]
    set factor [lindex [dict get $found corner_factor] 0]
    foreach name {area_cap width_add} {
        lassign [dict get $found $name] base corner
        dict set values $name [expr {$base + $factor * $corner}]
    }
    if {[lindex [dict get $found width_scale] 0] != [lindex [dict get $found length_scale] 0]} {
        error "the kit's cap_mim_m3_1 scales its width and length terms apart"
    }
    dict set values width_add [expr {[dict get $values width_add] * [lindex [dict get $found width_scale] 0]}]
    foreach name {mismatch_factor sw_mm_cmim mismatch_sigma camimc} {
        dict set values $name [lindex [dict get $found $name] 0]
    }
    set ::kit_result $values
    return $values
}

# one unit's capacitance in fF, w and l in um, as the model gives it
proc unit_ff {w l} {
    set kit [kit_values]
    return [expr {1e15 * [dict get $kit area_cap] * ($w + [dict get $kit width_add]) * ($l + [dict get $kit width_add])}]
}

# hand capacitance of each half in fF, from the units that a netlist holds
proc hand_halves {netlist} {
    set halves [dict create A 0.0 B 0.0]
    set counted 0
    foreach line [split $netlist \n] {
        if {[regexp {^X([AB])[0-9]+\s+TOP([AB])\s+BOT([AB])\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)$} \
                $line -> name top bottom w l]} {
            if {$top ne $name || $bottom ne $name} {
                error "unit line on the other half's plates: $line"
            }
            dict set halves $name [expr {[dict get $halves $name] + [unit_ff $w $l]}]
            incr counted
        }
    }
    if {$counted < 2 || [dict get $halves A] == 0 || [dict get $halves B] == 0} {
        error "the netlist holds no units of both halves"
    }
    return $halves
}

proc hand_error {halves} {
    return [expr {100 * ([dict get $halves A] / [dict get $halves B] - 1)}]
}

# Sigma of half_error_pct in %: each unit carries its own area mismatch of
# mismatch_factor x sigma x sw_mm_cmim / sqrt(wc lc), so a half of n equal
# units carries that over sqrt(n), and the difference of two halves sqrt(2)
# times that.
proc hand_sigma {netlist} {
    set kit [kit_values]
    set count 0
    foreach line [split $netlist \n] {
        if {[regexp {^XA[0-9]+\s.*\sw=(\S+)\s+l=(\S+)$} $line -> w l]} {
            incr count
            set area [expr {($w + [dict get $kit width_add]) * ($l + [dict get $kit width_add])}]
        }
    }
    if {$count == 0} {
        error "the netlist holds no half A unit"
    }
    return [expr {100 * [dict get $kit mismatch_factor] * [dict get $kit mismatch_sigma] \
        * [dict get $kit sw_mm_cmim] / sqrt($area) * sqrt(2.0 / $count)}]
}

# Make builds every split array that the bench instantiates, and does
# nothing when the netlists are current.
proc netlists {} {
    global root work plants
    set sizes [mim_post::sizes [file join $root layout sizes primitives.mk]]
    if {[lsort $sizes] ne [lsort [dict keys $plants]]} {
        error "the sizes to plant ([dict keys $plants]) are not MIM_SPLITS ($sizes)"
    }
    make_cells [bench_post::size_list [file join $root layout sizes primitives.mk] MIM_ARRAYS]
    file mkdir $work
    return $sizes
}

# The bench also measures the unsplit arrays, which go in as written.
proc unsplit_paths {} {
    global root
    set makefile [file join $root layout sizes primitives.mk]
    set splits [mim_post::sizes $makefile]
    lmap size [bench_post::size_list $makefile MIM_ARRAYS] {
        expr {$size in $splits ? [continue] : [file join $root build spice $size.spice]}
    }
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
        lassign [dict get $plants $size] device change side
        set count 0
        set lines {}
        foreach line [split $text \n] {
            if {[regexp "^$device\\s" $line]} {
                incr count
                if {$change eq "removed"} {
                    continue
                }
                regsub {w=\S+ l=\S+$} $line "w=$side l=$side" line
            }
            lappend lines $line
        }
        if {$count != 1} {
            error "$size.spice has $count lines for $device, not one"
        }
        set text [join $lines \n]
        set path [file join $work $size.spice]
        write_text $path $text
        dict set result $size [dict create path $path halves [hand_halves $text]]
    }
    set ::planted_result $result
    return $result
}

# bench runs

# The deck as signoff would run it, with the given header and netlists.
proc deck {header paths} {
    global root
    set lines [split [read_text [file join $root benches mim.sp]] \n]
    set deck [lindex $lines 0]\n$header
    foreach path [concat $paths [unsplit_paths]] {
        append deck ".include $path\n"
    }
    append deck [join [lrange $lines 1 end] \n]
    return $deck
}

proc printed {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $log -> value]} {
        error "ngspice printed no $name"
    }
    return [bench_post::value $value $name]
}

proc bench {} {
    global kit
    if {[info exists ::bench_result]} {
        return $::bench_result
    }
    set planted [planted]
    set paths [lmap size [dict keys $planted] {dict get $planted $size path}]
    set log [ngspice_run bench [deck ".lib $kit tt\n" $paths]]
    set sizes [dict keys $planted]
    set errors [mim_post::parse $log $sizes]
    set result [dict create errors $errors post [mim_post::figures $errors]]
    foreach size $sizes {
        foreach half {a b} {
            dict set result caps $size [string toupper $half] [printed $log cap_ff_${size}_$half]
        }
    }
    set ::bench_result $result
    return $result
}

# The tt header that signoff writes for a mismatch sample: the kit's tt
# section with the mismatch switch on and a fixed seed.
proc sample_header {seed} {
    global kit
    set section [regexp -inline -lineanchor {^\.lib\s+tt\s*$.*?^\.endl\s+tt\s*$} [read_text $kit]]
    if {$section eq ""} {
        error "sky130.lib.spice has no tt section"
    }
    set header ""
    set switched 0
    foreach line [split [lindex $section 0] \n] {
        if {[regexp {^\.(lib|endl)\s} $line]} {
            continue
        }
        if {[regexp {^\.param\s+MC_MM_SWITCH\s*=} $line]} {
            set line ".param MC_MM_SWITCH=1"
            incr switched
        }
        if {[regexp {^\.include\s+(\S+)$} $line -> file]} {
            set line ".include [file join [file dirname $kit] $file]"
        }
        append header $line\n
    }
    if {$switched != 1} {
        error "the kit's tt section sets MC_MM_SWITCH $switched times"
    }
    append header ".option seed=$seed\n"
    return $header
}

# the sample sigma of half_error_pct per size over seeds 1 to samples
proc sampled {} {
    global root samples
    if {[info exists ::sampled_result]} {
        return $::sampled_result
    }
    set sizes [netlists]
    set paths [lmap size $sizes {file join $root build spice $size.spice}]
    set values [dict create]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set log [ngspice_run sample [deck [sample_header $seed] $paths]]
        dict for {size value} [mim_post::parse $log $sizes] {
            dict lappend values $size $value
        }
    }
    set result [dict create]
    dict for {size list} $values {
        set mean [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
        set squares [tcl::mathop::+ {*}[lmap value $list {expr {($value - $mean) ** 2}}]]
        dict set result $size [expr {sqrt($squares / ([llength $list] - 1))}]
    }
    set ::sampled_result $result
    return $result
}

# hand figures against the bench

test mim_check-1.1 {every half reads within 1 % of units x camim x (w + dw) x (l + dw)} -body {
    set off {}
    dict for {size record} [planted] {
        dict for {half value} [dict get $record halves] {
            set bench [dict get [bench] caps $size $half]
            if {![agree $bench $value 0.01]} {
                lappend off "$size half $half: bench $bench fF, hand $value fF"
            }
        }
    }
    set off
} -result {}

test mim_check-1.2 {a larger unit in half A gives a positive error, within 10 % of the hand figure} -body {
    set bench [dict get [bench] errors mim_array_u14_r4_c4_split]
    set hand [hand_error [dict get [planted] mim_array_u14_r4_c4_split halves]]
    list [agree $bench $hand 0.10] [expr {$bench > 0}] $bench $hand
} -match glob -result {1 1 *}

test mim_check-1.3 {a unit removed from half A gives a negative error, within 10 % of the hand figure} -body {
    set bench [dict get [bench] errors mim_array_u11_r4_c4_split]
    set hand [hand_error [dict get [planted] mim_array_u11_r4_c4_split halves]]
    list [agree $bench $hand 0.10] [expr {$bench < 0}] $bench $hand
} -match glob -result {1 1 *}

test mim_check-1.4 {the post script's worst is the largest hand error} -body {
    set hand 0.0
    dict for {size record} [planted] {
        set hand [expr {max($hand, abs([hand_error [dict get $record halves]]))}]
    }
    if {![regexp -line {^ratio_error_pct = (\S+)$} [dict get [bench] post] -> worst]} {
        error "the post script printed no ratio_error_pct"
    }
    list [agree $worst $hand 0.10] $worst $hand
} -match glob -result {1 *}

test mim_check-1.5 {the 30-sample sigma lies within a factor of 1.5 of the sw_mm_cmim hand value} -body {
    set off {}
    dict for {size sigma} [sampled] {
        set hand [hand_sigma [read_text [file join $root build spice $size.spice]]]
        if {!($sigma > $hand / 1.5 && $sigma < $hand * 1.5)} {
            lappend off "$size: sampled $sigma %, hand $hand %"
        }
    }
    set off
} -result {}

# record of the numbers

test mim_check-2.1 {the numbers are written down} -body {
    set channel [open [file join $work numbers.txt] w]
    dict for {name value} [kit_values] {
        puts $channel "kit_$name = $value"
    }
    dict for {size record} [planted] {
        dict for {half value} [dict get $record halves] {
            puts $channel "hand_ff_${size}_$half = $value"
            puts $channel "bench_ff_${size}_$half = [dict get [bench] caps $size $half]"
        }
        puts $channel "hand_error_pct_$size = [hand_error [dict get $record halves]]"
        puts $channel "bench_error_pct_$size = [dict get [bench] errors $size]"
    }
    dict for {size sigma} [sampled] {
        puts $channel "sampled_sigma_pct_$size = $sigma"
        puts $channel "hand_sigma_pct_$size = [hand_sigma [read_text [file join $root build spice $size.spice]]]"
    }
    puts $channel [dict get [bench] post]
    close $channel
    file readable [file join $work numbers.txt]
} -result 1

cleanupTests
