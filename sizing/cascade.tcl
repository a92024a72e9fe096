# Bandwidth of a cascade of identical single-pole stages, by hand and on a
# behavioural ngspice deck ("Cascade Gain Stages", "Find an optimum value of N")

namespace eval cascade {
    # ratio chains: any gain, one pole
    variable ratio_counts {2 4}
    variable ratio_gain 2
    variable ratio_pole 1e9

    # trade-off chains: fixed total gain and per-stage gain-bandwidth product
    variable gains_db {40 44}
    variable gain_bandwidth 20e9
    variable largest 14

    variable points 1000
    variable start 1e3
    variable stop 1e11

    # The AC grid and the measure's interpolation put the simulated ratio
    # within about 1e-5 of sqrt(2^(1/N) - 1). One percent still tells it
    # from the notes' 0.9/sqrt(N) shortcut, which is 3.5 % high at N = 4.
    variable ratio_tolerance 0.01

    # The notes reach N_opt = 2 ln A_tot through 0.9/sqrt(N), and the exact
    # optimum sits about 0.35 lower. The simulated best N is a whole number,
    # up to 0.5 further off. Both together are under 9.3 % at 40 dB and above.
    variable optimum_tolerance 0.1

    # The exact bandwidth at the fractional N_opt is within 0.1 % of the
    # best whole N, because the curve is flat at its peak.
    variable peak_tolerance 0.01

    # The notes' closed form for the peak keeps the 0.9/sqrt(N) fit, which
    # reads 6 to 7 % high for N from 9 to 14.
    variable notes_tolerance 0.1
}

# input checks

proc cascade::check_count {count} {
    set count [sizing::number "stage count" $count]
    if {$count < 1} {
        error "stage count $count is below 1"
    }
    return $count
}

proc cascade::check_gain {gain} {
    set gain [sizing::number "total gain" $gain]
    if {$gain <= 1} {
        error "total gain $gain is not above 1"
    }
    return $gain
}

proc cascade::from_db {db} {
    return [expr {pow(10.0, [sizing::number "gain in dB" $db] / 20.0)}]
}

# hand formulas

# omega_-3dB / omega_0 = sqrt(2^(1/N) - 1)
proc cascade::ratio {count} {
    set count [cascade::check_count $count]
    return [expr {sqrt(pow(2.0, 1.0 / $count) - 1.0)}]
}

# N_opt = 2 ln A_tot
proc cascade::optimum {gain} {
    return [expr {2.0 * log([cascade::check_gain $gain])}]
}

# omega_-3dB = B sqrt(2^(1/N) - 1) / A_tot^(1/N)
proc cascade::bandwidth {product gain count} {
    set product [sizing::number "gain-bandwidth product" $product]
    set gain [cascade::check_gain $gain]
    return [expr {$product * [cascade::ratio $count] / pow($gain, 1.0 / [cascade::check_count $count])}]
}

# omega_max = 0.9 B / sqrt(2 ln A_tot) * A_tot^(-1 / (2 ln A_tot)), as the notes give it
proc cascade::notes_peak {product gain} {
    set product [sizing::number "gain-bandwidth product" $product]
    set optimum [cascade::optimum $gain]
    return [expr {0.9 * $product / sqrt($optimum) * pow($gain, -1.0 / $optimum)}]
}

# the whole N with the widest bandwidth by the formula
proc cascade::best_whole {gain} {
    set gain [cascade::check_gain $gain]
    set bandwidths [dict create]
    set last [expr {int(ceil(2.0 * [cascade::optimum $gain])) + 2}]
    for {set count 1} {$count <= $last} {incr count} {
        dict set bandwidths $count [cascade::bandwidth 1 $gain $count]
    }
    return [cascade::best_n $bandwidths]
}

# The N of the widest bandwidth in a dict N -> bandwidth. A peak at either
# end of the sweep is an error, since the true best may lie beyond it.
proc cascade::best_n {bandwidths} {
    if {[dict size $bandwidths] < 3} {
        error "too few stage counts to find a peak: '$bandwidths'"
    }
    dict for {count value} $bandwidths {
        if {![string is integer -strict $count] || $count < 1} {
            error "stage count '$count' is not a whole number from 1"
        }
        sizing::number "bandwidth at N = $count" $value
    }
    lassign [sizing::extreme $bandwidths greatest] best
    foreach neighbour [list [expr {$best - 1}] [expr {$best + 1}]] {
        if {![dict exists $bandwidths $neighbour]} {
            error "the widest bandwidth is at N = $best, the edge of the sweep"
        }
    }
    return $best
}

# deck

proc cascade::ratio_name {count} {
    return r$count
}

proc cascade::trade_name {db count} {
    return g[string map {. p - m} $db]n$count
}

# N pole_stage instances from node in to a node named after the chain
proc cascade::chain {name count gain pole} {
    set text ""
    set from in
    for {set index 1} {$index <= $count} {incr index} {
        set to [expr {$index == $count ? $name : "${name}s$index"}]
        append text [format "X%ss%d %s %s pole_stage gain=%.12g fpole=%.12g\n" \
            $name $index $from $to $gain $pole]
        set from $to
    }
    return $text
}

proc cascade::deck {counts} {
    variable ratio_gain
    variable ratio_pole
    variable gains_db
    variable gain_bandwidth
    variable largest
    variable points
    variable start
    variable stop

    set chains ""
    set outputs {}
    foreach count $counts {
        set name [cascade::ratio_name $count]
        append chains [cascade::chain $name $count $ratio_gain $ratio_pole]
        lappend outputs $name
    }
    foreach db $gains_db {
        set total [cascade::from_db $db]
        for {set count 1} {$count <= $largest} {incr count} {
            set name [cascade::trade_name $db $count]
            set gain [expr {pow($total, 1.0 / $count)}]
            append chains [cascade::chain $name $count $gain [expr {$gain_bandwidth / $gain}]]
            lappend outputs $name
        }
    }

    return [sizing::deck cascade [dict create chains $chains outputs $outputs \
        points $points start $start stop $stop]]
}

# comparisons from a log

proc cascade::measured {log name} {
    return [sizing::value $log bw_$name]
}

proc cascade::compare_ratios {log counts} {
    variable ratio_pole
    variable ratio_tolerance
    set rows {}
    foreach count $counts {
        set simulated [expr {[cascade::measured $log [cascade::ratio_name $count]] / $ratio_pole}]
        lappend rows [sizing::compare "bandwidth ratio, N = $count" \
            [cascade::ratio $count] $simulated $ratio_tolerance]
    }
    return $rows
}

proc cascade::compare_tradeoff {log} {
    variable gains_db
    variable gain_bandwidth
    variable largest
    variable optimum_tolerance
    variable peak_tolerance
    variable notes_tolerance
    set rows {}
    foreach db $gains_db {
        set total [cascade::from_db $db]
        set bandwidths [dict create]
        for {set count 1} {$count <= $largest} {incr count} {
            dict set bandwidths $count \
                [expr {[cascade::measured $log [cascade::trade_name $db $count]] / $gain_bandwidth}]
        }
        set best [cascade::best_n $bandwidths]
        set peak [dict get $bandwidths $best]
        set optimum [cascade::optimum $total]

        lappend rows [sizing::compare "best N, $db dB" $optimum $best $optimum_tolerance]
        lappend rows [sizing::compare "peak bandwidth over B, $db dB" \
            [cascade::bandwidth 1 $total $optimum] $peak $peak_tolerance]
        lappend rows [sizing::compare "notes' peak bandwidth over B, $db dB" \
            [cascade::notes_peak 1 $total] $peak $notes_tolerance]
    }
    return $rows
}

# printed figures

proc cascade::figure {name value unit} {
    return [dict create name $name corner - value $value unit $unit limit - verdict reported]
}

proc cascade::figures {design} {
    variable gains_db
    if {![string is integer -strict $design] || $design < 1} {
        error "stage count '$design' is not a whole number from 1"
    }
    set rows {}
    lappend rows [cascade::figure "bandwidth ratio, N = 2" [cascade::ratio 2] -]
    foreach count [lsort -unique -integer [list 4 $design]] {
        lappend rows [cascade::figure "stage bandwidth over cascade bandwidth, N = $count" \
            [expr {1.0 / [cascade::ratio $count]}] -]
    }
    foreach db $gains_db {
        set total [cascade::from_db $db]
        set best [cascade::best_whole $total]
        set loss [expr {100.0 * (1.0 - [cascade::bandwidth 1 $total $design] / [cascade::bandwidth 1 $total $best])}]
        lappend rows [cascade::figure "N_opt = 2 ln A_tot, $db dB" [cascade::optimum $total] -]
        lappend rows [cascade::figure "best whole N, $db dB" $best -]
        lappend rows [cascade::figure "bandwidth lost at N = $design against N = $best, $db dB" $loss %]
    }
    return $rows
}

# entry: the design's stage count comes from the table
proc cascade::rows {table folder} {
    variable ratio_counts
    set design [dict size [dict get $table stages]]
    set counts [lsort -unique -integer [concat $ratio_counts $design]]
    set log [sizing::run $folder cascade [cascade::deck $counts]]
    return [concat [cascade::compare_ratios $log $counts] [cascade::compare_tradeoff $log] \
        [cascade::figures $design]]
}
