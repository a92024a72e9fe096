# Post script of the res bench: worst leg-to-leg spread over the res array sizes

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

namespace eval res_post {
    variable kinds {leg_error_pct spread_pct}
}

proc res_post::sizes {makefile} {
    return [bench_post::size_list $makefile RES_ARRAYS]
}

# a dict of kind, then size, to the printed value in %
proc res_post::parse {text sizes} {
    variable kinds
    set figures [bench_post::per_size $text [lmap kind $kinds {string cat $kind _}] $sizes "res array"]
    set figures [dict create leg_error_pct [dict get $figures leg_error_pct_] \
        spread_pct [dict get $figures spread_pct_]]

    # A largest-over-smallest ratio is never below 1, so a negative spread
    # means the deck's formula was broken.
    dict for {size spread} [dict get $figures spread_pct] {
        if {$spread < 0} {
            error "spread_pct_$size is negative ($spread)"
        }
    }
    return $figures
}

proc res_post::read_log {path sizes} {
    return [res_post::parse [bench_post::read_file $path] $sizes]
}

proc res_post::figures {figures} {
    return [bench_post::worst_lines ratio_error_pct [dict get $figures spread_pct]]
}

bench_post::main [info script] res_post {
    set sizes [res_post::sizes layout/sizes/primitives.mk]
    puts [res_post::figures [res_post::read_log [file join $::env(SIGNOFF_DIR) run.log] $sizes]]
}
