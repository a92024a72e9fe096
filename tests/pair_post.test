package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches pair_post.tcl]

set sizes {diff_pair_w2_f4 diff_pair_w2_f8_split diff_pair_w2_f16}

proc log_text {f4 f8 f16} {
    return [join [list \
        "Circuit: * run at tt, 1.8 v, 27 c" \
        "vos_uv_diff_pair_w2_f4 = $f4" \
        "vos_uv_diff_pair_w2_f8_split = $f8" \
        "vos_uv_diff_pair_w2_f16 = $f16" \
        "Note: Simulation executed from .control section"] \n]
}

proc worst_of {text} {
    return [bench_post::worst [pair_post::parse $text $::sizes]]
}

# Run the script as signoff does, in the project root with SIGNOFF_DIR set.
proc run_post {log} {
    set dir [makeDirectory pair_post_run]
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
    if {[catch {exec tclsh benches/pair_post.tcl} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "stderr only"}]
    }
    unset ::env(SIGNOFF_DIR)
    cd $saved
    return [list $status $output]
}

# worst-pick at the limit

test pair_post-1.1 "a value just past 200 uV is carried exactly" -body {
    worst_of [log_text 12.5 -200.000001 3.0]
} -result 200.000001

test pair_post-1.2 "a value just inside 200 uV is carried exactly" -body {
    worst_of [log_text 199.999999 -12.5 3.0]
} -result 199.999999

test pair_post-1.3 "largest value first" -body {
    worst_of [log_text 150.25 20.0 7.5]
} -result 150.25

test pair_post-1.4 "largest value last" -body {
    worst_of [log_text 7.5 20.0 150.25]
} -result 150.25

test pair_post-1.5 "a negative value with the largest magnitude wins" -body {
    worst_of [log_text 7.5 -150.25 120.0]
} -result 150.25

test pair_post-1.6 "ngspice exponent format" -body {
    worst_of [log_text 8.713000e-04 -3.146900e-04 7.585200e-04]
} -result 0.0008713

test pair_post-1.7 "one figure per size, as a magnitude" -body {
    pair_post::figures [pair_post::parse [log_text 1.5 -2.5 0.5] $sizes]
} -result [join {
    "offset_uv = 2.5"
    "offset_uv_diff_pair_w2_f4 = 1.5"
    "offset_uv_diff_pair_w2_f8_split = 2.5"
    "offset_uv_diff_pair_w2_f16 = 0.5"} \n]

test pair_post-1.8 "the deck prints every size that the Makefile builds" -body {
    set channel [open [file join $root benches pair.sp] r]
    set deck [read $channel]
    close $channel
    set printed [regexp -all -inline -line {^print vos_uv_(\S+)$} $deck]
    lsort [dict values $printed]
} -result [lsort [pair_post::sizes [file join $root layout sizes primitives.mk]]]

# failures

test pair_post-2.1 "a size that was not printed" -body {
    pair_post::parse [join [lrange [split [log_text 1 2 3] \n] 0 2] \n] $sizes
} -returnCodes error -result "no vos_uv_ value for diff_pair_w2_f16"

test pair_post-2.2 "a garbled number" -body {
    pair_post::parse [log_text 1.2.3 2 3] $sizes
} -returnCodes error -result "line 2, vos_uv_diff_pair_w2_f4: '1.2.3' is not a number"

test pair_post-2.3 "a line with no value" -body {
    pair_post::parse [log_text 1 2 3]\nvos_uv_diff_pair_w2_f4 $sizes
} -returnCodes error -result "line 6: cannot read 'vos_uv_diff_pair_w2_f4'"

test pair_post-2.4 "nan" -body {
    pair_post::parse [log_text 1 nan 3] $sizes
} -returnCodes error -result "line 3, vos_uv_diff_pair_w2_f8_split: 'nan' is not a number"

test pair_post-2.5 "a value that overflows" -body {
    pair_post::parse [log_text 1 2 1e999] $sizes
} -returnCodes error -result "line 4, vos_uv_diff_pair_w2_f16: '1e999' is not finite"

test pair_post-2.6 "a size printed twice" -body {
    pair_post::parse [log_text 1 2 3]\n[log_text 1 2 3] $sizes
} -returnCodes error -result "line 7: vos_uv_diff_pair_w2_f4 is printed twice"

test pair_post-2.7 "a size that is not in the list" -body {
    pair_post::parse "[log_text 1 2 3]\nvos_uv_diff_pair_w9_f2 = 4" $sizes
} -returnCodes error -result "line 6: 'diff_pair_w9_f2' is not a diff pair size"

test pair_post-2.8 "no size at all" -body {
    pair_post::parse "Circuit: * run at tt\nError: no such vector" $sizes
} -returnCodes error -result "no vos_uv_ value found"

test pair_post-2.9 "no log" -body {
    pair_post::read_log [file join [temporaryDirectory] no_such_dir run.log] $sizes
} -returnCodes error -match glob -result "*run.log: no such file"

# the script as signoff runs it

test pair_post-3.1 "figures on stdout" -body {
    run_post [log_text 1.5 -2.5 0.5]
} -result [list 0 [join {
    "offset_uv = 2.5"
    "offset_uv_diff_pair_w2_f4 = 1.5"
    "offset_uv_diff_pair_w2_f8_split = 2.5"
    "offset_uv_diff_pair_w2_f16 = 0.5"} \n]]

test pair_post-3.2 "exits non-zero with a message" -body {
    run_post [join [lrange [split [log_text 1 2 3] \n] 0 2] \n]
} -result {1 {pair_post: no vos_uv_ value for diff_pair_w2_f16}}

test pair_post-3.3 "exits non-zero with a message" -body {
    run_post [log_text 1 2 x3]
} -result {1 {pair_post: line 4, vos_uv_diff_pair_w2_f16: 'x3' is not a number}}

test pair_post-3.4 "exits non-zero with a message" -body {
    run_post ""
} -match glob -result {1 {pair_post: *run.log: no such file}}

cleanupTests
