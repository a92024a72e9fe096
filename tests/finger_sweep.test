package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing finger_sweep.tcl]

# sample logs

set clean_log {
Note: Compatibility modes selected: hs a


Circuit: * nfet_01v8, finger width 2 um, nf 4, L 0.15 um

option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 1
drain_current = 3.940923e-03
Note: Simulation executed from .control section 
}

set fatal_log {
Checking parameters for BSIM 4.5 model xdut:nshort_model.16
Fatal: u0 at current temperature = -0.0113935 is not positive.
Fatal error: detected during BSIM4v5.5.0 parameter checking for 
    model xdut:nshort_model.16 of device instance m.xdut.msky130_fd_pr__nfet_01v8

Note: Compatibility modes selected: hs a

drain_current = 3.940923e-03
}

set modelname_log {
Note: Compatibility modes selected: hs a
Error: Could not find a valid modelname for device xdut
drain_current = 3.940923e-03
}

proc log_with_current {value} {
    return [string map [list 3.940923e-03 $value] $::clean_log]
}

# temporary run folders

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] finger_sweep_test_[pid]]
file mkdir $scratch

proc run_folder {name status log} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    if {$status ne ""} {
        sweep::write_file [file join $dir status] $status\n
    }
    if {$log ne ""} {
        sweep::write_file [file join $dir ngspice.log] $log
    }
    return $dir
}

# Builds results for every finger count and length of one device. The
# densities map a finger width to a current per um of total width.
proc results_for {device densities} {
    set results [dict create]
    dict for {width density} $densities {
        foreach fingers $sweep::finger_counts {
            foreach length $sweep::lengths {
                set current [expr {$density * $width * $fingers}]
                dict set results [list $device $width $fingers $length] [sweep::verdict 1 "" $current]
            }
        }
    }
    return $results
}

# log classification

test classify-clean {a clean log gives its drain current} -body {
    set result [sweep::classify 0 $clean_log]
    list [dict get $result clean] [dict get $result current]
} -result {1 3.940923e-03}

test classify-fatal {a fatal model error is not clean even with exit status 0} -body {
    set result [sweep::classify 0 $fatal_log]
    list [dict get $result clean] [string match "log: Fatal*" [dict get $result reason]]
} -result {0 1}

test classify-modelname {a missing model bin is not clean} -body {
    dict get [sweep::classify 0 $modelname_log] clean
} -result 0

test classify-exit-status {a nonzero exit status is not clean} -body {
    dict get [sweep::classify 1 $clean_log] clean
} -result 0

test classify-killed {a run stopped by the CPU limit is not clean} -body {
    dict get [sweep::classify "killed by SIGXCPU" $clean_log] clean
} -result 0

test classify-no-value {a log without the drain current is not clean} -body {
    set log [string map {"drain_current = 3.940923e-03\n" ""} $clean_log]
    set result [sweep::classify 0 $log]
    list [dict get $result clean] [dict get $result reason]
} -result {0 {no drain current in the log}}

test classify-two-values {two drain current lines are not clean} -body {
    dict get [sweep::classify 0 "$clean_log\ndrain_current = 1.0e-03\n"] clean
} -result 0

test classify-garbled {a garbled number is not clean} -body {
    set verdicts {}
    foreach value {3.94O923e-03 3.940923e-0x3 nan inf {} 3.9e-03A} {
        lappend verdicts [dict get [sweep::classify 0 [log_with_current $value]] clean]
    }
    set verdicts
} -result {0 0 0 0 0 0}

test classify-sign {a zero or negative drain current is not clean} -body {
    list [dict get [sweep::classify 0 [log_with_current 0.0]] clean] \
        [dict get [sweep::classify 0 [log_with_current -3.9e-03]] clean]
} -result {0 0}

test classify-no-hsa {a run that did not read .spiceinit is not clean} -body {
    set log [string map {"Compatibility modes selected: hs a" "No compatibility mode selected!"} $clean_log]
    dict get [sweep::classify 0 $log] clean
} -result 0

# run folders

test run-clean {a finished run folder is read back} -body {
    dict get [sweep::classify_run [run_folder clean 0 $clean_log]] clean
} -result 1

test run-no-log {a run folder without a log is not clean} -body {
    set result [sweep::classify_run [run_folder no_log 0 ""]]
    list [dict get $result clean] [dict get $result reason]
} -result {0 {no ngspice log}}

test run-no-status {a run folder without an exit status is not clean} -body {
    dict get [sweep::classify_run [run_folder no_status "" $clean_log]] clean
} -result 0

# worst ratio

test worst-order {the ratio farthest from 1 wins in either order} -body {
    list [sweep::worst {0.97 1.04}] [sweep::worst {1.04 0.97}] \
        [sweep::worst {1.02 0.93}] [sweep::worst {0.93 1.02}]
} -result {1 0 1 0}

test worst-tie {on a tie the first ratio wins} -body {
    sweep::worst {0.96 1.04}
} -result 0

test worst-noise {deviations within 1e-4 count as a tie} -body {
    list [sweep::worst {0.9 0.89995}] [sweep::worst {1.04995 1.05}] [sweep::worst {1.0498 1.05}]
} -result {0 0 1}

# keeping widths

test judge-inside {a width just inside the tolerance is kept} -body {
    set results [results_for nfet_01v8 {2 100.0 1.5 104.9 3 95.1}]
    list [dict get [sweep::judge $results nfet_01v8 1.5] keep] \
        [dict get [sweep::judge $results nfet_01v8 3] keep]
} -result {1 1}

test judge-outside {a width just past the tolerance is dropped} -body {
    set results [results_for nfet_01v8 {2 100.0 1.5 105.1 3 94.9}]
    list [dict get [sweep::judge $results nfet_01v8 1.5] keep] \
        [dict get [sweep::judge $results nfet_01v8 3] keep]
} -result {0 0}

test judge-one-run-off {one run past the tolerance drops the width} -body {
    set results [results_for nfet_01v8 {2 100.0 1.5 100.0}]
    set run [list nfet_01v8 1.5 [lindex $sweep::finger_counts end] [lindex $sweep::lengths end]]
    dict set results $run current [expr {[dict get $results $run current] * 1.06}]
    set judgement [sweep::judge $results nfet_01v8 1.5]
    list [dict get $judgement keep] [format %.3f [dict get $judgement worst]]
} -result {0 1.060}

test judge-noise-past {a ratio past the tolerance drops the width even when tied for worst} -body {
    set results [results_for nfet_01v8 {2 100.0 1.5 100.0}]
    foreach fingers $sweep::finger_counts {
        foreach length $sweep::lengths {
            set run [list nfet_01v8 1.5 $fingers $length]
            dict set results $run current [expr {[dict get $results $run current] * 1.0499998}]
        }
    }
    dict set results $run current [expr {[dict get $results $run current] / 1.0499998 * 1.0500004}]
    dict get [sweep::judge $results nfet_01v8 1.5] keep
} -result 0

test judge-not-clean {a width with one run that is not clean is dropped} -body {
    set results [results_for pfet_01v8 {2 40.0 1.5 40.0}]
    dict set results [list pfet_01v8 1.5 4 0.15] [sweep::verdict 0 "exit status 1"]
    dict get [sweep::judge $results pfet_01v8 1.5] keep
} -result 0

test judge-no-reference {a width is dropped when the reference run is not clean} -body {
    set results [results_for pfet_01v8 {2 40.0 1.5 40.0}]
    dict set results [list pfet_01v8 2 1 0.15] [sweep::verdict 0 "no drain current in the log"]
    dict get [sweep::judge $results pfet_01v8 1.5] keep
} -result 0

test judge-missing-run {a width with a run that never happened is dropped} -body {
    set results [results_for pfet_01v8 {2 40.0 1.5 40.0}]
    dict unset results [list pfet_01v8 1.5 8 1.0]
    dict get [sweep::judge $results pfet_01v8 1.5] keep
} -result 0

# table

test table-form {the table sources back as the kept widths} -setup {
    set child [interp create]
} -body {
    set text [sweep::table_text {nfet_01v8 {1.5 2 3} pfet_01v8 {2 4}}]
    $child eval {namespace eval hc {}}
    $child eval $text
    list [string match "# Generated by sizing/finger_sweep.tcl*" [lindex [split $text \n] 0]] \
        [$child eval {set hc::finger_widths}]
} -cleanup {
    interp delete $child
} -result {1 {nfet_01v8 {1.5 2 3} pfet_01v8 {2 4}}}

file delete -force $scratch
cleanupTests
