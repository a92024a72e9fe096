package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build pair_check]
source [file join $root tests spice.tcl]
source [file join $root benches pair_post.tcl]

# The planted fault: 1 % more load on side 1 of diff_pair_w2_f4 (4 kOhm
# loads, 100 uA per side). The servo must then settle near
# -(dR/R) I_D / g_m, about -0.8 mV.
set planted 0.01
set load 4000.0
set tail 200e-6

proc printed {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $log -> value]} {
        error "ngspice printed no $name"
    }
    return [bench_post::value $value $name]
}

# Make builds every pair that the bench instantiates, and does nothing when
# the netlists are current.
proc netlists {} {
    global root kit work
    set sizes [pair_post::sizes [file join $root layout sizes primitives.mk]]
    make_cells $sizes
    set includes {}
    foreach size $sizes {
        set path [file join $root build spice $size.spice]
        if {![file readable $path]} {
            error "make left no netlist $path"
        }
        append includes ".include $path\n"
    }
    file mkdir $work
    return $includes
}

# bench servo

proc servo {} {
    global root kit planted load
    if {[info exists ::servo_result]} {
        return $::servo_result
    }
    set includes [netlists]
    set channel [open [file join $root benches pair.sp] r]
    set bench [read $channel]
    close $channel

    # The bench gets the kit, the netlists and vdd that signoff would give it.
    set lines [split $bench \n]
    set deck [lindex $lines 0]\n
    append deck ".lib $kit tt\n$includes.param vdd=1.8\n"
    set loaded 0
    set probed 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^Rload1_f4\s+vdd\s+d1_f4\s+\S+$} $line]} {
            set line "Rload1_f4 vdd d1_f4 [expr {$load * (1 + $planted)}]"
            incr loaded
        }
        append deck $line\n
        if {[string trim $line] eq "op"} {
            foreach side {a b} {
                foreach quantity {gm id} {
                    append deck "let ${quantity}_$side = 0\n"
                    for {set finger 1} {$finger <= 4} {incr finger} {
                        append deck "let ${quantity}_$side = ${quantity}_$side +\
                            @m.xf4.x$side$finger.msky130_fd_pr__nfet_01v8\[$quantity\]\n"
                    }
                    append deck "print ${quantity}_$side\n"
                }
            }
            incr probed
        }
    }
    if {$loaded != 1 || $probed != 1} {
        error "benches/pair.sp no longer has one Rload1_f4 and one op line"
    }

    set log [ngspice_run servo $deck]
    set result [dict create vos_uv [dict get [pair_post::parse $log \
        [pair_post::sizes [file join $root layout sizes primitives.mk]]] diff_pair_w2_f4]]
    foreach name {gm_a gm_b id_a id_b} {
        dict set result $name [printed $log $name]
    }
    set ::servo_result $result
    return $result
}

# DC sweep

# The same fixture without the servo: the differential input is swept and
# the zero of V(D1) - V(D2) is found from the written points.
proc sweep {} {
    global kit planted load tail work
    if {[info exists ::sweep_result]} {
        return $::sweep_result
    }
    set includes [netlists]
    set data [file join $work sweep.txt]
    file delete $data
    set deck "pair check: DC sweep of diff_pair_w2_f4 with a planted load imbalance\n"
    append deck ".lib $kit tt\n$includes"
    append deck ".options num_threads=1\n"
    append deck "Vdd vdd 0 1.8\n"
    append deck "Vcm cm 0 1.4\n"
    append deck "Vid vid 0 0\n"
    append deck "Eg1 g1 cm vid 0 0.5\n"
    append deck "Eg2 g2 cm vid 0 -0.5\n"
    append deck "R1 vdd d1 [expr {$load * (1 + $planted)}]\n"
    append deck "R2 vdd d2 $load\n"
    append deck "Itail s 0 $tail\n"
    append deck "X1 d1 d2 g1 g2 s 0 diff_pair_w2_f4\n"
    append deck ".control\n"
    append deck "dc Vid -3m 3m 20u\n"
    append deck "let split = v(d1) - v(d2)\n"
    append deck "wrdata $data split\n"
    append deck ".endc\n.end\n"
    ngspice_run sweep $deck

    if {![file readable $data]} {
        error "the sweep wrote no $data"
    }
    set channel [open $data r]
    set points {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] \
                || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "sweep.txt: cannot read '$line'"
        }
        lappend points $line
    }
    close $channel
    if {[llength $points] < 100} {
        error "sweep.txt holds [llength $points] points"
    }

    set crossings {}
    foreach previous [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $previous x0 y0
        lassign $next x1 y1
        if {($y0 > 0) != ($y1 > 0)} {
            lappend crossings [expr {$x0 - $y0 * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    if {[llength $crossings] != 1} {
        error "V(D1) - V(D2) crosses zero [llength $crossings] times in the sweep"
    }
    set ::sweep_result [expr {1e6 * [lindex $crossings 0]}]
    return $::sweep_result
}

# hand estimate

# Balance needs I_D2 - I_D1 = (dR/R) I_D, and the pair turns an input of
# vid into g_m vid of current difference, with both taken as the sides' mean.
proc estimate {} {
    global planted
    set op [servo]
    set gm [expr {([dict get $op gm_a] + [dict get $op gm_b]) / 2}]
    set id [expr {([dict get $op id_a] + [dict get $op id_b]) / 2}]
    return [expr {-1e6 * $planted * $id / $gm}]
}

test pair_check-1.1 {the servo and the sweep agree within 1 %} -body {
    set servo [dict get [servo] vos_uv]
    set sweep [sweep]
    list [agree $servo $sweep 0.01] $servo $sweep
} -match glob -result {1 *}

test pair_check-1.2 {the servo and the hand estimate agree within 10 % and in sign} -body {
    set servo [dict get [servo] vos_uv]
    set hand [estimate]
    list [agree $servo $hand 0.10] $servo $hand
} -match glob -result {1 *}

test pair_check-1.3 {more load on side 1 needs a negative input} -body {
    expr {[dict get [servo] vos_uv] < 0 && [sweep] < 0}
} -result 1

test pair_check-1.4 {the operating point is the bench's: 100 uA per side} -body {
    set op [servo]
    list [expr {abs([dict get $op id_a] - 100e-6) < 2e-6}] [expr {abs([dict get $op id_b] - 100e-6) < 2e-6}]
} -result {1 1}

# record of the numbers

test pair_check-2.1 {the numbers are written down} -body {
    set op [servo]
    set channel [open [file join $work numbers.txt] w]
    puts $channel "servo_uv = [dict get $op vos_uv]"
    puts $channel "sweep_uv = [sweep]"
    puts $channel "hand_uv = [estimate]"
    foreach name {gm_a gm_b id_a id_b} {
        puts $channel "$name = [dict get $op $name]"
    }
    close $channel
    file readable [file join $work numbers.txt]
} -result 1

cleanupTests
