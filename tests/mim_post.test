package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches mim_post.tcl]

set sizes {mim_array_u14_r4_c4_split mim_array_u11_r4_c4_split}

proc log_text {u14 u11} {
    return [join [list \
        "Circuit: * run at tt, 1.8 v, 27 c" \
        "cap_ff_mim_array_u14_r4_c4_split_a = 3.352500e+03" \
        "cap_ff_mim_array_u11_r4_c4_split_a = 2.084400e+03" \
        "cap_ff_mim_array_u14_r4_c4_split_b = 3.352500e+03" \
        "cap_ff_mim_array_u11_r4_c4_split_b = 2.084400e+03" \
        "half_error_pct_mim_array_u14_r4_c4_split = $u14" \
        "half_error_pct_mim_array_u11_r4_c4_split = $u11" \
        "Note: Simulation executed from .control section"] \n]
}

proc worst_of {text} {
    return [bench_post::worst [mim_post::parse $text $::sizes]]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the script as signoff does, in the project root with SIGNOFF_DIR set.
proc run_post {log} {
    set dir [makeDirectory mim_post_run]
    file delete -force [file join $dir run.log]
    if {$log ne ""} {
        write_file [file join $dir run.log] $log
    }
    set saved [pwd]
    cd $::root
    set ::env(SIGNOFF_DIR) $dir
    set status 0
    if {[catch {exec tclsh benches/mim_post.tcl} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "stderr only"}]
    }
    unset ::env(SIGNOFF_DIR)
    cd $saved
    return [list $status $output]
}

# A make include with the given lines, for the size-list checks.
proc sizes_of {lines} {
    set path [file join [temporaryDirectory] mim_sizes.mk]
    write_file $path [join $lines \n]\n
    return [mim_post::sizes $path]
}

set arrays "MIM_ARRAYS := mim_a_split mim_b"
set splits "MIM_SPLITS := mim_a_split"
set a_halves "PARAMS_mim_a_split := unit 10 rows 2 columns 4 split halves"
set b_none "PARAMS_mim_b := unit 6 rows 2 columns 2 split none"

# worst-pick at the limit

test mim_post-1.1 "a value just past 0.5 % is carried exactly" -body {
    worst_of [log_text 0.0125 -0.500001]
} -result 0.500001

test mim_post-1.2 "a value just inside 0.5 % is carried exactly" -body {
    worst_of [log_text 0.499999 -0.0125]
} -result 0.499999

test mim_post-1.3 "larger value first" -body {
    worst_of [log_text 0.25 0.075]
} -result 0.25

test mim_post-1.4 "larger value last" -body {
    worst_of [log_text 0.075 0.25]
} -result 0.25

test mim_post-1.5 "a negative value with the larger magnitude wins" -body {
    worst_of [log_text 0.075 -0.25]
} -result 0.25

test mim_post-1.6 "ngspice exponent format" -body {
    worst_of [log_text 3.9755330e-08 -4.701200e-09]
} -result 3.975533e-8

test mim_post-1.7 "one figure per size, as a magnitude" -body {
    mim_post::figures [mim_post::parse [log_text -0.015 0.025] $sizes]
} -result [join {
    "ratio_error_pct = 0.025"
    "ratio_error_pct_mim_array_u14_r4_c4_split = 0.015"
    "ratio_error_pct_mim_array_u11_r4_c4_split = 0.025"} \n]

set makefile [file join $root layout sizes primitives.mk]
set whole [lmap size [bench_post::size_list $makefile MIM_ARRAYS] {
    expr {$size in [mim_post::sizes $makefile] ? [continue] : $size}
}]

test mim_post-1.8 "the deck prints every size that the Makefile builds" -body {
    set channel [open [file join $root benches mim.sp] r]
    set deck [read $channel]
    close $channel
    lsort [lmap {line name} [regexp -all -inline -line {^print (\S+)$} $deck] {set name}]
} -result [lsort [concat {*}[lmap size [mim_post::sizes $makefile] {
    list cap_ff_${size}_a cap_ff_${size}_b half_error_pct_$size}] {*}[lmap size $whole {
    string cat cap_ff_$size}]]]

test mim_post-1.9 "the deck instantiates every size by cell name" -body {
    set channel [open [file join $root benches mim.sp] r]
    set deck [read $channel]
    close $channel
    lsort [lmap {line cell} [regexp -all -inline -line {^X\S*\s.*\s(mim_array_\S+)$} $deck] {set cell}]
} -result [lsort [bench_post::size_list $makefile MIM_ARRAYS]]

# the split sizes from the make include

test mim_post-2.1 "the split list, checked against each size's parameters" -body {
    sizes_of [list $arrays $splits $a_halves $b_none]
} -result mim_a_split

test mim_post-2.2 "a size split into halves but not listed" -body {
    sizes_of [list $arrays "MIM_SPLITS := mim_a_split" $a_halves \
        "PARAMS_mim_b := unit 6 rows 2 columns 4 split halves"]
} -returnCodes error -match glob -result "*mim_b is split into halves but not in MIM_SPLITS"

test mim_post-2.3 "a listed size that is not split" -body {
    sizes_of [list $arrays "MIM_SPLITS := mim_a_split mim_b" $a_halves $b_none]
} -returnCodes error -match glob -result "*mim_b is in MIM_SPLITS but not split into halves"

test mim_post-2.4 "a listed size that is not built" -body {
    sizes_of [list $arrays "MIM_SPLITS := mim_a_split mim_c_split" $a_halves $b_none]
} -returnCodes error -match glob -result "*mim_c_split is in MIM_SPLITS but not in MIM_ARRAYS"

test mim_post-2.5 "no split list" -body {
    sizes_of [list $arrays $a_halves $b_none]
} -returnCodes error -match glob -result "*no MIM_SPLITS list"

test mim_post-2.6 "a size with no parameters" -body {
    sizes_of [list $arrays $splits $a_halves]
} -returnCodes error -match glob -result "*no PARAMS_mim_b line"

# failures

test mim_post-3.1 "a size that was not printed" -body {
    mim_post::parse [join [lrange [split [log_text 1 2] \n] 0 5] \n] $sizes
} -returnCodes error -result "no half_error_pct_ value for mim_array_u11_r4_c4_split"

test mim_post-3.2 "a garbled number" -body {
    mim_post::parse [log_text 1.2.3 2] $sizes
} -returnCodes error -result "line 6, half_error_pct_mim_array_u14_r4_c4_split: '1.2.3' is not a number"

test mim_post-3.3 "a line with no value" -body {
    mim_post::parse [log_text 1 2]\nhalf_error_pct_mim_array_u14_r4_c4_split $sizes
} -returnCodes error -result "line 9: cannot read 'half_error_pct_mim_array_u14_r4_c4_split'"

test mim_post-3.4 "nan" -body {
    mim_post::parse [log_text 1 nan] $sizes
} -returnCodes error -result "line 7, half_error_pct_mim_array_u11_r4_c4_split: 'nan' is not a number"

test mim_post-3.5 "a value that overflows" -body {
    mim_post::parse [log_text 1 -1e999] $sizes
} -returnCodes error -result "line 7, half_error_pct_mim_array_u11_r4_c4_split: '-1e999' is not finite"

test mim_post-3.6 "a size printed twice" -body {
    mim_post::parse [log_text 1 2]\n[log_text 1 2] $sizes
} -returnCodes error -result "line 14: half_error_pct_mim_array_u14_r4_c4_split is printed twice"

test mim_post-3.7 "a size that is not in the list" -body {
    mim_post::parse "[log_text 1 2]\nhalf_error_pct_mim_array_u6_r2_c2 = 4" $sizes
} -returnCodes error -result "line 9: 'mim_array_u6_r2_c2' is not a split MiM array size"

test mim_post-3.8 "no size at all" -body {
    mim_post::parse "Circuit: * run at tt\nError: no such vector" $sizes
} -returnCodes error -result "no half_error_pct_ value found"

test mim_post-3.9 "no log" -body {
    mim_post::read_log [file join [temporaryDirectory] no_such_dir run.log] $sizes
} -returnCodes error -match glob -result "*run.log: no such file"

# the script as signoff runs it

test mim_post-4.1 "figures on stdout" -body {
    run_post [log_text -0.015 0.025]
} -result [list 0 [join {
    "ratio_error_pct = 0.025"
    "ratio_error_pct_mim_array_u14_r4_c4_split = 0.015"
    "ratio_error_pct_mim_array_u11_r4_c4_split = 0.025"} \n]]

test mim_post-4.2 "exits non-zero with a message" -body {
    run_post [join [lrange [split [log_text 1 2] \n] 0 5] \n]
} -result {1 {mim_post: no half_error_pct_ value for mim_array_u11_r4_c4_split}}

test mim_post-4.3 "exits non-zero with a message" -body {
    run_post [log_text 1 x2]
} -result {1 {mim_post: line 7, half_error_pct_mim_array_u11_r4_c4_split: 'x2' is not a number}}

test mim_post-4.4 "exits non-zero with a message" -body {
    run_post ""
} -match glob -result {1 {mim_post: *run.log: no such file}}

file delete [file join [temporaryDirectory] mim_sizes.mk]
cleanupTests
