package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches mirror_post.tcl]

set sizes {cascode_mirror_n_w5_l0p5_x1 cascode_mirror_n_w5_l0p5_x4 cascode_mirror_n_w5_l1_x4 cascode_mirror_p_w4_l1_x2
    cascode_mirror_n_w5_l0p5_x8_split}

proc log_text {x1 x4 l1 p2 s8} {
    return [join [list \
        "Circuit: * run at tt, 1.8 v, 27 c" \
        "ratio_error_pct_cascode_mirror_n_w5_l0p5_x1 = $x1" \
        "ratio_error_pct_cascode_mirror_n_w5_l0p5_x4 = $x4" \
        "ratio_error_pct_cascode_mirror_n_w5_l1_x4 = $l1" \
        "ratio_error_pct_cascode_mirror_p_w4_l1_x2 = $p2" \
        "ratio_error_pct_cascode_mirror_n_w5_l0p5_x8_split = $s8" \
        "Note: Simulation executed from .control section"] \n]
}

proc worst_of {text} {
    return [bench_post::worst [mirror_post::parse $text $::sizes]]
}

set expected [join {
    "ratio_error_pct = 1.5"
    "ratio_error_abs_pct = 1.5"
    "ratio_error_abs_pct_cascode_mirror_n_w5_l0p5_x1 = 0.5"
    "ratio_error_abs_pct_cascode_mirror_n_w5_l0p5_x4 = 1.5"
    "ratio_error_abs_pct_cascode_mirror_n_w5_l1_x4 = 0.125"
    "ratio_error_abs_pct_cascode_mirror_p_w4_l1_x2 = 0.25"
    "ratio_error_abs_pct_cascode_mirror_n_w5_l0p5_x8_split = 0.0625"} \n]

# Run the script as signoff does, in the project root with SIGNOFF_DIR set.
proc run_post {log} {
    set dir [makeDirectory mirror_post_run]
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
    if {[catch {exec tclsh benches/mirror_post.tcl} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "stderr only"}]
    }
    unset ::env(SIGNOFF_DIR)
    cd $saved
    return [list $status $output]
}

# worst-pick at the limit

test mirror_post-1.1 "a value just past 1 % is carried exactly" -body {
    worst_of [log_text 0.25 1.000001 0.125 -0.5 0.0625]
} -result 1.000001

test mirror_post-1.2 "a value just inside 1 % is carried exactly" -body {
    worst_of [log_text 0.999999 0.25 0.125 -0.5 0.0625]
} -result 0.999999

test mirror_post-1.3 "largest value first" -body {
    worst_of [log_text 0.75 0.125 0.25 0.0625 0.03125]
} -result 0.75

test mirror_post-1.4 "largest value last" -body {
    worst_of [log_text 0.0625 0.125 0.25 0.03125 0.75]
} -result 0.75

test mirror_post-1.5 "a negative value with the largest magnitude wins" -body {
    worst_of [log_text 0.5 -1.25 0.25 0.75 0.125]
} -result 1.25

test mirror_post-1.6 "a negative value just past 1 % fails the row" -body {
    worst_of [log_text 0.5 0.25 0.125 0.0625 -1.000001]
} -result 1.000001

test mirror_post-1.7 "ngspice exponent format" -body {
    worst_of [log_text 7.9003108389e-03 3.8910320732e-02 2.6216378e-02 -2.410455769e-02 3.76e-02]
} -result 0.038910320732

test mirror_post-1.8 "the worst, then one magnitude per size under its own name" -body {
    mirror_post::figures [mirror_post::parse [log_text 0.5 -1.5 0.125 0.25 -0.0625] $sizes]
} -result $expected

test mirror_post-1.9 "no per-size line of the post reuses the deck's signed names" -body {
    regexp -line {^ratio_error_pct_} [mirror_post::figures [mirror_post::parse [log_text 0.5 -1.5 0.125 0.25 -0.0625] $sizes]]
} -result 0

test mirror_post-1.10 "the deck prints every size that the Makefile builds" -body {
    set channel [open [file join $root benches mirror.sp] r]
    set deck [read $channel]
    close $channel
    set printed [regexp -all -inline -line {^print ratio_error_pct_(\S+)$} $deck]
    lsort [dict values $printed]
} -result [lsort [mirror_post::sizes [file join $root layout sizes primitives.mk]]]

test mirror_post-1.11 "the deck instantiates every size that the Makefile builds" -body {
    set channel [open [file join $root benches mirror.sp] r]
    set deck [read $channel]
    close $channel
    set used [regexp -all -inline -line {^X\S+(?:\s+\S+){5,6}\s+(cascode_mirror_\S+)$} $deck]
    lsort [dict values $used]
} -result [lsort [mirror_post::sizes [file join $root layout sizes primitives.mk]]]

# failures

test mirror_post-2.1 "a size that was not printed" -body {
    mirror_post::parse [join [lrange [split [log_text 1 2 3 4 5] \n] 0 4] \n] $sizes
} -returnCodes error -result "no ratio_error_pct_ value for cascode_mirror_n_w5_l0p5_x8_split"

test mirror_post-2.2 "a garbled number" -body {
    mirror_post::parse [log_text 0.1.2 0.2 0.3 0.4 0.5] $sizes
} -returnCodes error -result "line 2, ratio_error_pct_cascode_mirror_n_w5_l0p5_x1: '0.1.2' is not a number"

test mirror_post-2.3 "a line with no value" -body {
    mirror_post::parse [log_text 1 2 3 4 5]\nratio_error_pct_cascode_mirror_n_w5_l0p5_x4 $sizes
} -returnCodes error -result "line 8: cannot read 'ratio_error_pct_cascode_mirror_n_w5_l0p5_x4'"

test mirror_post-2.4 "nan" -body {
    mirror_post::parse [log_text 0.1 nan 0.3 0.4 0.5] $sizes
} -returnCodes error -result "line 3, ratio_error_pct_cascode_mirror_n_w5_l0p5_x4: 'nan' is not a number"

test mirror_post-2.5 "a value that overflows" -body {
    mirror_post::parse [log_text 0.1 0.2 0.3 0.4 -1e999] $sizes
} -returnCodes error -result "line 6, ratio_error_pct_cascode_mirror_n_w5_l0p5_x8_split: '-1e999' is not finite"

test mirror_post-2.6 "a size printed twice" -body {
    mirror_post::parse [log_text 1 2 3 4 5]\n[log_text 1 2 3 4 5] $sizes
} -returnCodes error -result "line 9: ratio_error_pct_cascode_mirror_n_w5_l0p5_x1 is printed twice"

test mirror_post-2.7 "a size that is not in the list" -body {
    mirror_post::parse "[log_text 1 2 3 4 5]\nratio_error_pct_cascode_mirror_n_w9_l1_x8 = 4" $sizes
} -returnCodes error -result "line 8: 'cascode_mirror_n_w9_l1_x8' is not a mirror size"

test mirror_post-2.8 "no size at all" -body {
    mirror_post::parse "Circuit: * run at tt\nError: no such vector" $sizes
} -returnCodes error -result "no ratio_error_pct_ value found"

test mirror_post-2.9 "no log" -body {
    mirror_post::read_log [file join [temporaryDirectory] no_such_dir run.log] $sizes
} -returnCodes error -match glob -result "*run.log: no such file"

test mirror_post-2.10 "no MIRRORS list in the make include" -body {
    set path [makeFile "DIFF_PAIRS := diff_pair_w2_f4\nMIRRORS :=\n" sizes.mk]
    mirror_post::sizes $path
} -returnCodes error -match glob -result "*sizes.mk: no MIRRORS list"

# the script as signoff runs it

test mirror_post-3.1 "figures on stdout" -body {
    run_post [log_text 0.5 -1.5 0.125 0.25 -0.0625]
} -result [list 0 $expected]

test mirror_post-3.2 "exits non-zero with a message" -body {
    run_post [join [lrange [split [log_text 1 2 3 4 5] \n] 0 4] \n]
} -result {1 {mirror_post: no ratio_error_pct_ value for cascode_mirror_n_w5_l0p5_x8_split}}

test mirror_post-3.3 "exits non-zero with a message" -body {
    run_post [log_text 1 2 3 4 x5]
} -result {1 {mirror_post: line 6, ratio_error_pct_cascode_mirror_n_w5_l0p5_x8_split: 'x5' is not a number}}

test mirror_post-3.4 "exits non-zero with a message" -body {
    run_post ""
} -match glob -result {1 {mirror_post: *run.log: no such file}}

cleanupTests
