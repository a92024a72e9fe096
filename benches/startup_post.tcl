# Post script of the startup bench: supply current after each ramp over the operating point

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

namespace eval startup_post {
    variable ramps {1us 100us}

    # VDD must have reached its final value when the current is read
    variable vdd_tolerance 1e-3
}

# each ramp's current over the operating point's, and the smaller
proc startup_post::ratios {values} {
    variable ramps
    variable vdd_tolerance
    set op [dict get $values idd_op_ma]
    if {$op <= 0} {
        error "the operating point draws $op mA from VDD"
    }
    set vdd [dict get $values vdd_op]
    set figures [dict create]
    set least ""
    foreach ramp $ramps {
        set end [dict get $values vdd_$ramp]
        if {abs($end - $vdd) > $vdd_tolerance} {
            error "VDD is $end V when the current of the $ramp ramp is read, not $vdd V"
        }
        set ratio [expr {[dict get $values idd_${ramp}_ma] / $op}]
        dict set figures ratio_$ramp $ratio
        if {$least eq "" || $ratio < $least} {
            set least $ratio
        }
    }
    dict set figures current_ratio $least
    return $figures
}

proc startup_post::figures {folder} {
    variable ramps
    set path [file join $folder run.log]
    set log [bench_post::read_file $path]
    bench_post::log_errors $log $path
    set names {idd_op_ma vdd_op}
    foreach ramp $ramps {
        lappend names idd_${ramp}_ma vdd_$ramp
    }
    set values [dict create]
    foreach name $names {
        dict set values $name [bench_post::log_value $log $name $path]
    }
    return [startup_post::ratios $values]
}

proc startup_post::report {figures} {
    variable ramps
    set lines [list "current_ratio = [dict get $figures current_ratio]"]
    foreach ramp $ramps {
        lappend lines "ratio_$ramp = [dict get $figures ratio_$ramp]"
    }
    return [join $lines \n]
}

bench_post::main [info script] startup_post {
    puts [startup_post::report [startup_post::figures $::env(SIGNOFF_DIR)]]
}
