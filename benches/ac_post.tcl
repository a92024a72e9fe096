# Figures of the ac bench from its sweeps: gain, bandwidth with and without the wiring budget, noise, PSRR and input capacitance

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

namespace eval ac_post {
    variable gain_hz 100e6
    variable start_hz 1e3
    variable noise_hz 2e9
    variable cin_hz 625e6
    variable least_points 10
    variable noise_tolerance 0.03
    variable cin_tolerance 0.001
    variable op_share 0.001

    # Least sweep density that each figure is read at. Against dec 50 sweeps
    # these moved the figures by well under their tolerances (see the ac bench
    # notes in the block's design notes).
    variable bandwidth_per_decade 20
    variable psrr_per_decade 20
    variable noise_per_decade 10

    # The noise sweep (dec 10 from 1 kHz to 2 GHz) stops at its last grid
    # point below 2 GHz, so that point is all a run can be asked to reach.
    variable noise_end_hz [expr {1e3 * 10 ** (63 / 10.0)}]

    # the sweeps a run folder must hold, by the kind of run
    variable sweeps {
        corner {ac_dm.txt ac_dm_budget.txt ac_dd.txt ac_cin.txt ac_noise.txt}
        sample {ac_dm.txt ac_dd.txt}
    }

    # frequencies this close, relative, are the same point
    variable same 1e-6
}

# sweep files

# A wrdata file as a list of rows of numbers, frequency first and rising.
proc ac_post::parse_sweep {text where columns} {
    set rows {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$where, line $row: [llength $fields] columns where $columns were expected"
        }
        set values [lmap field $fields {bench_post::value $field "$where, line $row"}]
        set frequency [lindex $values 0]
        if {$frequency <= 0} {
            error "$where, line $row: frequency $frequency is not positive"
        }
        if {[llength $rows] > 0 && $frequency <= [lindex $rows end 0]} {
            error "$where, line $row: frequency $frequency does not rise"
        }
        lappend rows $values
    }
    return $rows
}

proc ac_post::read_sweep {path columns} {
    return [ac_post::parse_sweep [bench_post::read_file $path] $path $columns]
}

proc ac_post::check_sweep {rows where end_hz {begin_hz ""}} {
    variable start_hz
    variable least_points
    variable same
    if {$begin_hz eq ""} {
        set begin_hz $start_hz
    }
    if {[llength $rows] < $least_points} {
        error "$where: [llength $rows] points, fewer than $least_points"
    }
    set first [lindex $rows 0 0]
    if {$first > $begin_hz * (1 + $same)} {
        error "$where: the sweep starts at $first Hz, above $begin_hz Hz"
    }
    set last [lindex $rows end 0]
    if {$last < $end_hz * (1 - $same)} {
        error "$where: the sweep ends at $last Hz, below $end_hz Hz"
    }
}

# No step between neighbouring points from low to high wider than a
# sweep of the given points per decade takes.
proc ac_post::check_density {rows where low high per_decade} {
    variable same
    set widest [expr {10 ** (1.0 / $per_decade) * (1 + $same)}]
    set previous ""
    foreach row $rows {
        set frequency [lindex $row 0]
        if {$previous ne "" && $frequency > $low * (1 + $same) && $previous < $high * (1 - $same)} {
            if {$frequency / $previous > $widest} {
                error "$where: a step from $previous Hz to $frequency Hz, wider than $per_decade points a decade"
            }
        }
        set previous $frequency
    }
}

# complex rows to {frequency dB} points
proc ac_post::levels {rows where} {
    set points {}
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "$where: no output at $frequency Hz"
        }
        lappend points [list $frequency [expr {20 * log10($magnitude)}]]
    }
    return $points
}

# gain, bandwidth, low corner and peaking

# level at a frequency, straight in dB against log frequency between points
proc ac_post::level_at {points frequency where} {
    variable same
    set previous {}
    foreach point $points {
        lassign $point at level
        if {abs($at - $frequency) <= $same * $frequency} {
            return $level
        }
        if {$at > $frequency} {
            if {$previous eq ""} {
                break
            }
            lassign $previous below below_level
            set share [expr {log($frequency / $below) / log($at / $below)}]
            return [expr {$below_level + $share * ($level - $below_level)}]
        }
        set previous $point
    }
    error "$where: no points around $frequency Hz"
}

proc ac_post::gain_db {points where} {
    variable gain_hz
    return [ac_post::level_at $points $gain_hz $where]
}

# Walks away from 100 MHz, up or down, and returns the first frequency where
# the level is 3 dB below the reference.
proc ac_post::crossing {points reference direction where} {
    variable gain_hz
    variable same
    if {$direction eq "up"} {
        set side [lmap point $points {
            if {[lindex $point 0] <= $gain_hz * (1 + $same)} continue
            set point
        }]
        set side_name above
    } else {
        set side [lreverse [lmap point $points {
            if {[lindex $point 0] >= $gain_hz * (1 - $same)} continue
            set point
        }]]
        set side_name below
    }

    set target [expr {$reference - 3.0}]
    set previous [list $gain_hz $reference]
    foreach point $side {
        lassign $point frequency level
        if {$level <= $target} {
            lassign $previous near near_level
            set share [expr {($near_level - $target) / ($near_level - $level)}]
            return [expr {$near * ($frequency / $near) ** $share}]
        }
        set previous $point
    }
    error "$where: the gain never falls 3 dB $side_name $gain_hz Hz inside the sweep"
}

proc ac_post::bandwidth_hz {points reference where} {
    return [ac_post::crossing $points $reference up $where]
}

proc ac_post::low_corner_hz {points reference where} {
    return [ac_post::crossing $points $reference down $where]
}

# largest level above 100 MHz over the reference, never below zero
proc ac_post::peaking_db {points reference} {
    variable gain_hz
    variable same
    set peaking 0.0
    foreach point $points {
        lassign $point frequency level
        if {$frequency > $gain_hz * (1 + $same)} {
            set peaking [expr {max($peaking, $level - $reference)}]
        }
    }
    return $peaking
}

# PSRR

# points of a sweep from 1 kHz to 100 MHz
proc ac_post::band {rows} {
    variable start_hz
    variable gain_hz
    variable same
    return [lmap row $rows {
        set frequency [lindex $row 0]
        if {$frequency < $start_hz * (1 - $same) || $frequency > $gain_hz * (1 + $same)} continue
        set row
    }]
}

# Least 20 log(|A_dm| / |A_dd|) from 1 kHz to 100 MHz, as {dB Hz}. Both
# sweeps must hold the same points in that band. A point where A_dd is
# exactly zero is skipped. A symmetric run leaves only solver noise in
# A_dd, so figures near 250 dB are normal.
proc ac_post::psrr {dm dd where_dm where_dd} {
    variable start_hz
    variable gain_hz
    variable same
    set dm [ac_post::band $dm]
    set dd [ac_post::band $dd]
    if {[llength $dm] != [llength $dd]} {
        error "$where_dd: [llength $dd] points from $start_hz Hz to $gain_hz Hz against [llength $dm] in $where_dm"
    }
    if {[llength $dd] == 0} {
        error "$where_dd: no point from $start_hz Hz to $gain_hz Hz"
    }

    set least {}
    foreach dm_row $dm dd_row $dd {
        lassign $dm_row frequency dm_real dm_imaginary
        lassign $dd_row dd_frequency dd_real dd_imaginary
        if {abs($frequency - $dd_frequency) > $same * $frequency} {
            error "$where_dd: point at $dd_frequency Hz where $where_dm has $frequency Hz"
        }
        set supply [expr {hypot($dd_real, $dd_imaginary)}]
        if {$supply == 0} {
            continue
        }
        set signal [expr {hypot($dm_real, $dm_imaginary)}]
        if {$signal == 0} {
            error "$where_dm: no output at $frequency Hz"
        }
        set ratio [expr {20 * log10($signal / $supply)}]
        if {$least eq "" || $ratio < [lindex $least 0]} {
            set least [list $ratio $frequency]
        }
    }

    if {$least eq ""} {
        error "$where_dd: the supply response is exactly zero at every point from $start_hz Hz to $gain_hz Hz"
    }
    return $least
}

# noise

# Output noise power in V^2 from 1 kHz to 2 GHz. Between two points the
# power density is taken as a power of frequency, as ngspice integrates it,
# which holds a dec 10 sweep close to a dense one. A segment with a zero
# end falls back to a trapezoid.
proc ac_post::noise_power {rows} {
    variable start_hz
    variable noise_hz
    variable same
    set power 0.0
    set previous {}
    foreach row $rows {
        lassign $row frequency density
        if {$frequency < $start_hz * (1 - $same) || $frequency > $noise_hz * (1 + $same)} {
            continue
        }
        if {$previous ne ""} {
            lassign $previous below below_density
            set power [expr {$power + [ac_post::segment $below [expr {$below_density ** 2}] \
                $frequency [expr {$density ** 2}]]}]
        }
        set previous $row
    }
    return $power
}

proc ac_post::segment {low low_density high high_density} {
    if {$low_density <= 0 || $high_density <= 0} {
        return [expr {0.5 * ($low_density + $high_density) * ($high - $low)}]
    }
    set span [expr {log($high / $low)}]
    set slope [expr {log($high_density / $low_density) / $span}]
    if {abs($slope + 1) < 1e-9} {
        return [expr {$low_density * $low * $span}]
    }
    return [expr {$low_density * $low / ($slope + 1) * (($high / $low) ** ($slope + 1) - 1)}]
}

# Our integral against ngspice's onoise_total, in V rms.
proc ac_post::noise_check {power total where} {
    variable noise_tolerance
    if {!($total > 0)} {
        error "$where: onoise_total_v is $total, not a noise voltage"
    }
    set own [expr {sqrt($power)}]
    set apart [expr {$own / $total - 1}]
    if {abs($apart) > $noise_tolerance} {
        error [format "%s: integrated noise %.6g V against ngspice's %.6g V, %+.2f %% apart" \
            $where $own $total [expr {100 * $apart}]]
    }
    return $own
}

proc ac_post::input_noise_uv {power gain_db} {
    return [expr {1e6 * sqrt($power) / 10 ** ($gain_db / 20.0)}]
}

# input capacitance

proc ac_post::cin_ff {rows where} {
    variable cin_hz
    variable cin_tolerance
    if {[llength $rows] != 1} {
        error "$where: [llength $rows] rows where one was expected"
    }
    lassign [lindex $rows 0] frequency real imaginary
    if {abs($frequency / $cin_hz - 1) > $cin_tolerance} {
        error "$where: the point is at $frequency Hz, not $cin_hz Hz"
    }
    return [expr {1e15 * $imaginary / (2 * acos(-1) * $frequency)}]
}

# the run folder

# A differential sweep's levels, its gain at 100 MHz, its bandwidth in MHz
# and its peaking
proc ac_post::response {rows where} {
    variable bandwidth_per_decade
    ac_post::check_density $rows $where 0 Inf $bandwidth_per_decade
    set points [ac_post::levels $rows $where]
    set gain [ac_post::gain_db $points $where]
    return [list $points $gain [expr {[ac_post::bandwidth_hz $points $gain $where] / 1e6}] \
        [ac_post::peaking_db $points $gain]]
}

# A run at a corner, or at a mismatch sample, from SIGNOFF_SEED: empty at a
# corner, a positive whole number at a sample.
proc ac_post::kind {seed} {
    if {$seed eq ""} {
        return corner
    }
    if {[string is digit -strict $seed] && $seed > 0} {
        return sample
    }
    error "SIGNOFF_SEED is '$seed', neither empty nor a sample number"
}

# The noise deck runs the sparse solver and finds its own operating point,
# which must be the ac deck's. Where its stepping failed, ngspice took a
# transient operating point 0.25 % off on the parts view.
proc ac_post::same_op {ac noise where} {
    variable op_share
    set apart [expr {$noise / $ac - 1}]
    if {abs($apart) > $op_share} {
        error "$where: the noise deck draws $noise mA against the ac deck's $ac mA,\
            [format %+.3f [expr {100 * $apart}]] % apart"
    }
}

proc ac_post::figures {folder kind} {
    variable gain_hz
    variable noise_end_hz
    variable psrr_per_decade
    variable noise_per_decade
    variable sweeps
    if {![dict exists $sweeps $kind]} {
        error "no run of kind '$kind'"
    }

    set dm_path [file join $folder ac_dm.txt]
    set dm [ac_post::read_sweep $dm_path 3]
    ac_post::check_sweep $dm $dm_path $gain_hz
    set dd_path [file join $folder ac_dd.txt]
    set dd [ac_post::read_sweep $dd_path 3]
    ac_post::check_sweep $dd $dd_path $gain_hz
    ac_post::check_density $dd $dd_path 0 $gain_hz $psrr_per_decade
    ac_post::check_density $dm $dm_path 0 $gain_hz $psrr_per_decade
    lassign [ac_post::psrr $dm $dd $dm_path $dd_path] psrr psrr_hz
    dict set figures psrr_db $psrr
    dict set figures psrr_mhz [expr {$psrr_hz / 1e6}]
    if {$kind eq "sample"} {
        return $figures
    }

    lassign [ac_post::response $dm $dm_path] points gain bandwidth peaking
    dict set figures gain_db $gain
    dict set figures bw_mhz $bandwidth
    dict set figures peaking_db $peaking
    dict set figures low_corner_mhz [expr {[ac_post::low_corner_hz $points $gain $dm_path] / 1e6}]

    set budget_path [file join $folder ac_dm_budget.txt]
    set budget [ac_post::read_sweep $budget_path 3]
    ac_post::check_sweep $budget $budget_path [expr {10 * $gain_hz}] $gain_hz
    lassign [ac_post::response $budget $budget_path] -> gain_budget bandwidth peaking
    dict set figures gain_budget_db $gain_budget
    dict set figures bw_budget_mhz $bandwidth
    dict set figures peaking_budget_db $peaking

    set log_path [file join $folder ac_noise.log]
    set log [bench_post::read_file $log_path]
    set noise_path [file join $folder ac_noise.txt]
    set noise [ac_post::read_sweep $noise_path 2]
    ac_post::check_sweep $noise $noise_path $noise_end_hz
    ac_post::check_density $noise $noise_path 0 Inf $noise_per_decade
    set power [ac_post::noise_power $noise]
    ac_post::noise_check $power [bench_post::log_value $log onoise_total_v $log_path] $noise_path
    set ac_path [file join $folder ac.log]
    ac_post::same_op [bench_post::log_value [bench_post::read_file $ac_path] idd_ma $ac_path] \
        [bench_post::log_value $log noise_idd_ma $log_path] $log_path
    dict set figures noise_uvrms [ac_post::input_noise_uv $power $gain]

    set cin_path [file join $folder ac_cin.txt]
    dict set figures cin_ff [ac_post::cin_ff [ac_post::read_sweep $cin_path 3] $cin_path]
    return $figures
}

# The decks print idd_ma and loop_vdiff_mv themselves, and a second line
# under either name would replace its value, so they stay out of this list.
proc ac_post::report {figures} {
    set lines {}
    foreach name {gain_db bw_mhz peaking_db low_corner_mhz gain_budget_db bw_budget_mhz peaking_budget_db
            noise_uvrms psrr_db psrr_mhz cin_ff} {
        if {[dict exists $figures $name]} {
            lappend lines "$name = [dict get $figures $name]"
        }
    }
    return [join $lines \n]
}
