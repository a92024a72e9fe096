# Hand lines of the signal path and the bias: the constant-gm current, each
# stage's current, drop, input headroom and gain, and the supply current,
# worked from single-finger curves and resistor values at the corner and
# set beside the five-stage cut

namespace eval budget {
    variable vdd 1.8
    variable input_cm 1.4

    # The pair fingers' curves are taken with the source this far above the
    # body, about where the cut puts them, so the body effect is in V_GS, and
    # at two drain voltages for g_ds. The core finger sits on its resistor,
    # so it has a second curve with its source raised. The tail fingers see
    # about 0.2 V under their cascodes.
    variable pair_source 0.55
    variable pair_drain 0.85
    variable core_source 0.1
    variable tail_drain 0.2

    # the sweep of every finger's V_GS
    variable sweep {0.2 1.3 0.002}
}

proc budget::key {type w l} {
    return [string map {. p} "${type}_w${w}_l$l"]
}

# Every finger and resistor leg that the hand lines read
proc budget::parts {table} {
    variable pair_source
    variable pair_drain
    variable core_source
    variable tail_drain
    set fingers [dict create]
    set legs [dict create]
    dict for {index stage} [dict get $table stages] {
        set tail [dict get $stage tail]
        foreach {w l} [list [dict get $tail w] [dict get $tail l] [dict get $tail cw] [dict get $tail cl]] {
            dict set fingers [budget::key n $w $l] [list nfet $w $l 0 $tail_drain]
        }
        set pair [dict get $stage pair]
        set w [dict get $pair w]
        set l [dict get $pair l]
        dict set fingers [budget::key pair $w $l] [list nfet $w $l $pair_source [expr {$pair_source + $pair_drain}]]
        dict set fingers [budget::key pair_high $w $l] \
            [list nfet $w $l $pair_source [expr {$pair_source + $pair_drain + 0.1}]]
        dict set fingers [budget::key pair_body $w $l] \
            [list nfet $w $l [expr {$pair_source + 0.05}] [expr {$pair_source + $pair_drain + 0.05}]]
        dict set legs load$index [dict get $stage load]
        dict set legs rs$index [dict get $stage rs]
    }
    foreach name {sense_tail feedback_tail} {
        set tail [dict get $table loop $name]
        foreach {w l} [list [dict get $tail w] [dict get $tail l] [dict get $tail cw] [dict get $tail cl]] {
            dict set fingers [budget::key n $w $l] [list nfet $w $l 0 $tail_drain]
        }
    }
    set bias [dict get $table bias]
    set core [dict get $bias core]
    set w [dict get $core w]
    set l [dict get $core l]
    dict set fingers [budget::key n $w $l] [list nfet $w $l 0 $tail_drain]
    dict set fingers [budget::key raised $w $l] [list nfet $w $l $core_source [expr {$core_source + $tail_drain}]]
    dict set legs resistor [dict get $bias resistor]
    dict set legs startup [dict get $bias startup]
    return [list $fingers $legs]
}

proc budget::deck {table corner folder} {
    variable sweep
    lassign [budget::parts $table] fingers legs

    set devices ""
    set sweeps ""
    set index 0
    dict for {key finger} $fingers {
        lassign $finger type w l source drain
        incr index
        append devices "Vs$index s$index 0 $source\n"
        append devices "Vd$index d$index 0 $drain\n"
        append devices "Vg$index g$index s$index 0\n"
        append devices "X$index d$index g$index s$index 0 sky130_fd_pr__${type}_01v8 w=$w l=$l\n"
        append sweeps "dc Vg$index [join $sweep { }]\n"
        append sweeps "wrdata [file join $folder $key.txt] -i(Vd$index)\n"
    }

    set resistors ""
    set resistances ""
    dict for {name leg} $legs {
        append resistors "V$name top_$name 0 1\n"
        append resistors [sizing::res_leg $name top_$name 0 0 $leg]
        append resistances "let r_$name = -1 / i(V$name)\necho \"r_$name = \$&r_$name\"\n"
    }

    return [sizing::deck devices [dict create header [sizing::header $corner] \
        fingers $devices legs $resistors resistances $resistances sweeps $sweeps]]
}

# A curve written by wrdata: V_GS against drain current, rising
proc budget::read_curve {path} {
    set text [sizing::read_text $path]
    set voltages {}
    set currents {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] \
                || ![string is double -strict [lindex $line 1]]} {
            error "$path: unreadable line '$line'"
        }
        lappend voltages [lindex $line 0]
        lappend currents [lindex $line 1]
    }
    if {[llength $voltages] < 10} {
        error "$path holds [llength $voltages] points"
    }
    for {set point 1} {$point < [llength $currents]} {incr point} {
        if {[lindex $currents $point] <= [lindex $currents $point-1]} {
            error "$path: the current does not rise at V_GS = [lindex $voltages $point]"
        }
    }
    return [list $voltages $currents]
}

# y at x on a rising table of points, interpolated
proc budget::interpolate {xs ys x} {
    set upper [lsearch -bisect -real $xs $x]
    set x0 [lindex $xs $upper]
    set x1 [lindex $xs $upper+1]
    set y0 [lindex $ys $upper]
    set y1 [lindex $ys $upper+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# drain current at a V_GS
proc budget::current {curve vgs} {
    lassign $curve voltages currents
    if {$vgs <= [lindex $voltages 0]} {
        return [lindex $currents 0]
    }
    if {$vgs >= [lindex $voltages end]} {
        error "V_GS = $vgs V is beyond the sweep"
    }
    return [budget::interpolate $voltages $currents $vgs]
}

# V_GS for a drain current
proc budget::vgs {curve current} {
    lassign $curve voltages currents
    if {$current <= [lindex $currents 0] || $current >= [lindex $currents end]} {
        error "a current of $current A is outside the sweep"
    }
    return [budget::interpolate $currents $voltages $current]
}

proc budget::gm {curve vgs} {
    set step 0.004
    return [expr {([budget::current $curve [expr {$vgs + $step}]] \
        - [budget::current $curve [expr {$vgs - $step}]]) / (2 * $step)}]
}

# Runs the finger and resistor deck at a corner and returns its curves and
# resistances.
proc budget::measure {table corner folder} {
    set folder [file normalize [file join $folder devices_$corner]]
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *.txt] {
        file delete $old
    }
    set log [sizing::run $folder devices [budget::deck $table $corner $folder]]
    lassign [budget::parts $table] fingers legs
    set data [dict create]
    foreach key [dict keys $fingers] {
        dict set data curve $key [budget::read_curve [file join $folder $key.txt]]
    }
    foreach name [dict keys $legs] {
        dict set data r $name [sizing::value $log r_$name]
    }
    return $data
}

# Every cascoded mirror on the VBN line, with how many cells of it there
# are: two half-tails a stage, the loop's sense and feedback tails, and the
# bias core's own reference stack.
proc budget::tails {table} {
    set tails {}
    dict for {index stage} [dict get $table stages] {
        lappend tails [dict get $stage tail] 2
    }
    lappend tails [dict get $table loop sense_tail] 1 [dict get $table loop feedback_tail] 1
    lappend tails [dict get $table bias core] 1
    return $tails
}

proc budget::tail_current {table data bias name} {
    set tail [dict get $table loop $name]
    set curve [dict get $data curve [budget::key n [dict get $tail w] [dict get $tail l]]]
    return [expr {[dict get $tail ref] * [dict get $tail ratio] * [budget::current $curve [dict get $bias vbn]]}]
}

# The constant-gm cell by hand. The core mirror's output fingers sit on
# the resistor, and their current is shared among the pfet reference
# stacks. The main pfet mirror copies its share into the VBN line, where
# the reference stacks and the start-up resistor meet. VBN is the upper
# root: the lower one is the off state.
proc budget::bias {table data} {
    variable vdd
    set bias [dict get $table bias]
    set core [dict get $bias core]
    set core_curve [dict get $data curve [budget::key n [dict get $core w] [dict get $core l]]]
    set raised_curve [dict get $data curve [budget::key raised [dict get $core w] [dict get $core l]]]
    set r_bias [expr {[dict get $data r resistor] * [dict get $bias resistor legs]}]
    set r_start [expr {[dict get $data r startup] * [dict get $bias startup legs]}]
    set references [expr {double([dict get $bias mirror ref] + [dict get $bias feed ref])}]
    set ratio [expr {[dict get $bias mirror ref] * [dict get $bias mirror ratio] / $references}]
    set feed_ratio [expr {[dict get $bias feed ref] * [dict get $bias feed ratio] / $references}]

    set residual {{vbn} {
        upvar table table data data core core core_curve core_curve raised_curve raised_curve
        upvar r_bias r_bias r_start r_start ratio ratio
        set line 0.0
        foreach {tail count} [budget::tails $table] {
            set curve [dict get $data curve [budget::key n [dict get $tail w] [dict get $tail l]]]
            set line [expr {$line + $count * [dict get $tail ref] * [budget::current $curve $vbn]}]
        }
        set start [expr {(1.8 - $vbn) / $r_start}]
        set core_current [expr {($line - $start) / $ratio}]
        if {$core_current <= 0} {
            return [list -1.0 $core_current $line $start]
        }
        set source [expr {$core_current * $r_bias}]
        set gate [expr {$vbn - $source}]
        set share [expr {$source / $budget::core_source}]
        set low [budget::current $core_curve $gate]
        set high [budget::current $raised_curve $gate]
        set count [expr {[dict get $core ref] * [dict get $core ratio]}]
        set drawn [expr {$count * ($low + $share * ($high - $low))}]
        return [list [expr {$drawn - $core_current}] $core_current $line $start]
    }}

    # scan for the last change from positive to negative, then bisect
    set low ""
    for {set vbn 0.3} {$vbn < 1.2} {set vbn [expr {$vbn + 0.005}]} {
        set value [lindex [apply $residual $vbn] 0]
        if {$value > 0} {
            set low $vbn
        } elseif {$low ne "" && $value < 0} {
            set high $vbn
        }
    }
    if {$low eq "" || ![info exists high] || $high < $low} {
        error "the constant-gm cell has no running state by hand"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [apply $residual $middle] 0] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [apply $residual $low] -> core_current line start
    set vcasn_branch [expr {$feed_ratio * $core_current}]
    set vcasp_branch [expr {$vcasn_branch * [dict get $bias vcasn ratio]}]
    return [dict create vbn $low core $core_current line [expr {$ratio * $core_current}] \
        start $start vcasn_branch $vcasn_branch vcasp_branch $vcasp_branch]
}

# Each stage by hand: current, drop, output common mode, source, g_m, D and
# gain, with the tail's V_DSAT taken as 2 I_D / g_m.
proc budget::stages {table data bias} {
    variable vdd
    variable input_cm
    set lines [dict create]
    set input $input_cm
    dict for {index stage} [dict get $table stages] {
        set tail [dict get $stage tail]
        set mirror_curve [dict get $data curve [budget::key n [dict get $tail w] [dict get $tail l]]]
        set cascode_curve [dict get $data curve [budget::key n [dict get $tail cw] [dict get $tail cl]]]
        set pair [dict get $stage pair]
        set pair_curve [dict get $data curve [budget::key pair [dict get $pair w] [dict get $pair l]]]
        set rs [dict get $stage rs]

        set vbn [dict get $bias vbn]
        set finger [budget::current $mirror_curve $vbn]
        set half [expr {[dict get $tail ref] * [dict get $tail ratio] * $finger}]
        set load [dict get $data r load$index]

        # At balance half the feedback pair's tail flows in each stage-1 load.
        set extra [expr {$index == 1 ? [budget::tail_current $table $data $bias feedback_tail] / 2 : 0.0}]
        set drop [expr {($half + $extra) * $load}]
        set output [expr {$vdd - $drop}]
        set vgs [budget::vgs $pair_curve [expr {$half / [dict get $pair fingers]}]]
        set source [expr {$input - $vgs}]
        set gm [expr {[dict get $pair fingers] * [budget::gm $pair_curve $vgs]}]
        set high_curve [dict get $data curve [budget::key pair_high [dict get $pair w] [dict get $pair l]]]
        set gds [expr {[dict get $pair fingers] * ([budget::current $high_curve $vgs] - [budget::current $pair_curve $vgs]) / 0.1}]
        set body_curve [dict get $data curve [budget::key pair_body [dict get $pair w] [dict get $pair l]]]
        set gmb [expr {[dict get $pair fingers] * ([budget::current $pair_curve $vgs] - [budget::current $body_curve $vgs]) / 0.05}]
        set r_s [expr {[dict get $data r rs$index] / [dict get $rs legs]}]

        # The body sits on VSS, so the source's swing also acts through g_mb.
        set factor [expr {1 + ($gm + $gmb) * $r_s / 2}]

        # the pair's output resistance, raised by the degeneration
        set output_resistance [expr {$factor / $gds + $r_s / 2}]
        set parallel [expr {$load * $output_resistance / ($load + $output_resistance)}]
        set gain [expr {$gm * $parallel / $factor}]

        set mirror_sat [expr {2 * $finger / [budget::gm $mirror_curve $vbn]}]
        set cascode_finger [expr {$finger * [dict get $tail w] / double([dict get $tail cw])}]
        set cascode_vgs [budget::vgs $cascode_curve [expr {$finger * [dict get $tail cw] / double([dict get $tail w])}]]
        set cascode_sat [expr {2 * [budget::current $cascode_curve $cascode_vgs] / [budget::gm $cascode_curve $cascode_vgs]}]

        dict set lines $index [dict create half_tail_ua [expr {$half * 1e6}] load_ohm $load \
            drop_mv [expr {$drop * 1e3}] out_cm $output input_cm $input vgs $vgs source $source \
            gm_ms [expr {$gm * 1e3}] gmb_ms [expr {$gmb * 1e3}] gds_ms [expr {$gds * 1e3}] \
            rs_ohm $r_s factor $factor gain $gain \
            tail_sum_mv [expr {($source - $mirror_sat - $cascode_sat) * 1e3}]]
        set input $output
    }
    return $lines
}

proc budget::supply {table data bias stages} {
    set total 0.0
    dict for {index line} $stages {
        set total [expr {$total + 2 * [dict get $line half_tail_ua] * 1e-6}]
    }
    foreach name {sense_tail feedback_tail} {
        set total [expr {$total + [budget::tail_current $table $data $bias $name]}]
    }
    dict with bias {}
    set total [expr {$total + $line + $core + $vcasn_branch + $vcasp_branch + $start}]
    return [expr {$total * 1e3}]
}

# Rows at one corner: hand against the cut, and the budget lines
proc budget::rows {table corner folder {cut ""}} {
    if {$cut eq ""} {
        set cut [cut::run $table $corner $folder]
    }
    set data [budget::measure $table $corner $folder]
    set bias [budget::bias $table $data]
    set stages [budget::stages $table $data $bias]
    set rows {}

    lappend rows [dict merge [sizing::compare "bias core current (uA), $corner" \
        [expr {[dict get $bias core] * 1e6}] [dict get $cut bias_core_ua] 0.1] [dict create corner $corner]]
    lappend rows [dict merge [sizing::compare "supply current (mA), $corner" \
        [budget::supply $table $data $bias $stages] [dict get $cut idd_ma] 0.05] [dict create corner $corner]]

    set hand_db 0.0
    dict for {index line} $stages {
        lappend rows [dict merge [sizing::compare "stage $index drop (mV), $corner" \
            [dict get $line drop_mv] [dict get $cut drop_mv_$index] 0.05] [dict create corner $corner]]
        lappend rows [dict merge [sizing::compare "stage $index source (V), $corner" \
            [dict get $line source] [dict get $cut source_$index] 0.1] [dict create corner $corner]]
        lappend rows [dict merge [sizing::compare "stage $index gain, $corner" \
            [dict get $line gain] [expr {pow(10, [dict get $cut stage_db_$index] / 20.0)}] 0.15] \
            [dict create corner $corner]]
        set hand_db [expr {$hand_db + 20 * log10([dict get $line gain])}]
    }
    lappend rows [dict merge [sizing::compare "five-stage gain (dB), $corner" \
        $hand_db [dict get $cut gain_db] 0.05] [dict create corner $corner]]
    set stage_bandwidths [lmap index {1 2 3 4 5} {dict get $cut stage_bw_mhz_$index}]
    lappend rows [dict merge [sizing::compare "five-stage bandwidth from the stages' own (MHz), $corner" \
        [budget::cascade_bandwidth $stage_bandwidths] [dict get $cut bw_mhz] 0.1] [dict create corner $corner]]
    return [list $rows $bias $stages]
}

# The -3 dB frequency of single poles in cascade: the product of
# 1 + (f / f_k)^2 reaches 2.
proc budget::cascade_bandwidth {poles} {
    if {[llength $poles] == 0} {
        error "no stage bandwidths"
    }
    foreach pole $poles {
        if {![string is double -strict $pole] || $pole <= 0} {
            error "stage bandwidth '$pole' is not a positive number"
        }
    }
    set low 0.0
    set high [tcl::mathfunc::min {*}$poles]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set product 1.0
        foreach pole $poles {
            set product [expr {$product * (1 + ($middle / $pole) ** 2)}]
        }
        if {$product < 2} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}
