package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches res_post.tcl]

set sizes {
    res_array_w2p85_l2_s4_k2 res_array_w2p85_l2_s4_k4
    res_array_w0p35_l8_s4_k2 res_array_w5p73_l2_s4_k2
}

# Leg errors default to the spreads with a minus sign, as when leg 2 is the
# smaller of two legs.
proc log_text {spreads {errors {}}} {
    if {$errors eq ""} {
        set errors [lmap spread $spreads {expr {-$spread}}]
    }
    set lines [list "Circuit: res: leg-to-leg resistance error of every res array size"]
    foreach size $::sizes error $errors {
        lappend lines "leg_error_pct_$size = $error"
    }
    foreach size $::sizes spread $spreads {
        lappend lines "spread_pct_$size = $spread"
    }
    lappend lines "Note: Simulation executed from .control section"
    return [join $lines \n]
}

proc drop_line {text number} {
    return [join [lreplace [split $text \n] [expr {$number - 1}] [expr {$number - 1}]] \n]
}

proc worst_of {text} {
    set first [lindex [split [res_post::figures [res_post::parse $text $::sizes]] \n] 0]
    if {![regexp {^ratio_error_pct = (\S+)$} $first -> worst]} {
        error "figures begin with '$first'"
    }
    return $worst
}

# Run the script as signoff does, in the project root with SIGNOFF_DIR set.
proc run_post {log} {
    set dir [makeDirectory res_post_run]
    file delete -force [file join $dir run.log]
    if {$log ne ""} {
        set channel [open [file join $dir run.log] w]
        puts -nonewline $channel $log
        close $channel
    }
    set saved [pwd]
    cd $::root
    set ::env(SIGNOFF_DIR) $dir
    set status 0
    if {[catch {exec tclsh benches/res_post.tcl} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "stderr only"}]
    }
    unset ::env(SIGNOFF_DIR)
    cd $saved
    return [list $status $output]
}

# worst-pick at the limit

test res_post-1.1 "a spread just past 0.1 % is carried exactly" -body {
    worst_of [log_text {0.0125 0.100001 0.003 0.05}]
} -result 0.100001

test res_post-1.2 "a spread just inside 0.1 % is carried exactly" -body {
    worst_of [log_text {0.099999 0.0125 0.003 0.05}]
} -result 0.099999

test res_post-1.3 "largest spread first" -body {
    worst_of [log_text {0.0775 0.00098 0.0047 0.0056}]
} -result 0.0775

test res_post-1.4 "largest spread last" -body {
    worst_of [log_text {0.0056 0.00098 0.0047 0.0775}]
} -result 0.0775

test res_post-1.5 "a large leg error does not stand in for the spread" -body {
    worst_of [log_text {0.001 0.002 0.003 0.004} {-5 5 -5 5}]
} -result 0.004

test res_post-1.6 "ngspice exponent format" -body {
    worst_of [log_text {9.7770470366e-04 7.7492617291e-02 4.6959587438e-03 5.6460301822e-03}]
} -result 0.077492617291

test res_post-1.7 "signed leg errors are kept" -body {
    dict get [res_post::parse [log_text {0.001 0.002 0.003 0.004} {-0.001 0.002 -0.003 0.0}] $sizes] \
        leg_error_pct
} -result {res_array_w2p85_l2_s4_k2 -0.001 res_array_w2p85_l2_s4_k4 0.002\
    res_array_w0p35_l8_s4_k2 -0.003 res_array_w5p73_l2_s4_k2 0.0}

test res_post-1.8 "one figure per size" -body {
    res_post::figures [res_post::parse [log_text {0.001 0.0775 0.0047 0.0}] $sizes]
} -result [join {
    "ratio_error_pct = 0.0775"
    "ratio_error_pct_res_array_w2p85_l2_s4_k2 = 0.001"
    "ratio_error_pct_res_array_w2p85_l2_s4_k4 = 0.0775"
    "ratio_error_pct_res_array_w0p35_l8_s4_k2 = 0.0047"
    "ratio_error_pct_res_array_w5p73_l2_s4_k2 = 0.0"} \n]

test res_post-1.9 "the deck prints both figures for every size that the Makefile builds" -body {
    set channel [open [file join $root benches res.sp] r]
    set deck [read $channel]
    close $channel
    set built [lsort [res_post::sizes [file join $root layout sizes primitives.mk]]]
    set result {}
    foreach kind {leg_error_pct spread_pct} {
        set printed [regexp -all -inline -line "^print ${kind}_(\\S+)$" $deck]
        lappend result [expr {[lsort [dict values $printed]] eq $built}]
    }
    set result
} -result {1 1}

# failures

test res_post-2.1 "a size with no spread" -body {
    res_post::parse [drop_line [log_text {1 2 3 4}] 9] $sizes
} -returnCodes error -result "no spread_pct_ value for res_array_w5p73_l2_s4_k2"

test res_post-2.2 "a size with no leg error" -body {
    res_post::parse [drop_line [log_text {1 2 3 4}] 3] $sizes
} -returnCodes error -result "no leg_error_pct_ value for res_array_w2p85_l2_s4_k4"

test res_post-2.3 "a garbled number" -body {
    res_post::parse [log_text {1 2 3 0.0.1} {0 0 0 0}] $sizes
} -returnCodes error -result "line 9, spread_pct_res_array_w5p73_l2_s4_k2: '0.0.1' is not a number"

test res_post-2.4 "a line with no value" -body {
    res_post::parse [log_text {1 2 3 4}]\nspread_pct_res_array_w2p85_l2_s4_k2 $sizes
} -returnCodes error -result "line 11: cannot read 'spread_pct_res_array_w2p85_l2_s4_k2'"

test res_post-2.5 "nan" -body {
    res_post::parse [log_text {1 2 3 4} {0 nan 0 0}] $sizes
} -returnCodes error -result "line 3, leg_error_pct_res_array_w2p85_l2_s4_k4: 'nan' is not a number"

test res_post-2.6 "a value that overflows" -body {
    res_post::parse [log_text {1 2 3 1e999} {0 0 0 0}] $sizes
} -returnCodes error -result "line 9, spread_pct_res_array_w5p73_l2_s4_k2: '1e999' is not finite"

test res_post-2.7 "a size printed twice" -body {
    res_post::parse [log_text {1 2 3 4}]\n[log_text {1 2 3 4}] $sizes
} -returnCodes error -result "line 12: leg_error_pct_res_array_w2p85_l2_s4_k2 is printed twice"

test res_post-2.8 "a size that is not in the list" -body {
    res_post::parse "[log_text {1 2 3 4}]\nspread_pct_res_array_w9_l2_s4_k2 = 4" $sizes
} -returnCodes error -result "line 11: 'res_array_w9_l2_s4_k2' is not a res array size"

test res_post-2.9 "no size at all" -body {
    res_post::parse "Circuit: res\nError: no such vector drop_k2" $sizes
} -returnCodes error -result "no leg_error_pct_ or spread_pct_ value found"

test res_post-2.10 "a negative spread" -body {
    res_post::parse [log_text {1 -2e-3 3 4}] $sizes
} -returnCodes error -result "spread_pct_res_array_w2p85_l2_s4_k4 is negative (-0.002)"

test res_post-2.11 "no log" -body {
    res_post::read_log [file join [temporaryDirectory] no_such_dir run.log] $sizes
} -returnCodes error -match glob -result "*run.log: no such file"

test res_post-2.12 "no RES_ARRAYS list" -body {
    set path [makeFile "DIFF_PAIRS := diff_pair_w2_f4\n" no_res_arrays.mk]
    res_post::sizes $path
} -returnCodes error -match glob -result "*no_res_arrays.mk: no RES_ARRAYS list"

# the script as signoff runs it

test res_post-3.1 "figures on stdout" -body {
    run_post [log_text {0.001 0.0775 0.0047 0.0056}]
} -result [list 0 [join {
    "ratio_error_pct = 0.0775"
    "ratio_error_pct_res_array_w2p85_l2_s4_k2 = 0.001"
    "ratio_error_pct_res_array_w2p85_l2_s4_k4 = 0.0775"
    "ratio_error_pct_res_array_w0p35_l8_s4_k2 = 0.0047"
    "ratio_error_pct_res_array_w5p73_l2_s4_k2 = 0.0056"} \n]]

test res_post-3.2 "exits non-zero on a missing size" -body {
    run_post [drop_line [log_text {1 2 3 4}] 7]
} -result {1 {res_post: no spread_pct_ value for res_array_w2p85_l2_s4_k4}}

test res_post-3.3 "exits non-zero on a garbled number" -body {
    run_post [log_text {1 2 x3 4} {0 0 0 0}]
} -result {1 {res_post: line 8, spread_pct_res_array_w0p35_l8_s4_k2: 'x3' is not a number}}

test res_post-3.4 "exits non-zero on a missing log" -body {
    run_post ""
} -match glob -result {1 {res_post: *run.log: no such file}}

cleanupTests
