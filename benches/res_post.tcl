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
    set figures [dict create]
    foreach kind $kinds {
        dict set figures $kind [dict create]
    }
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {![regexp {^(leg_error_pct|spread_pct)_} $line -> kind]} {
            continue
        }
        if {![regexp "^${kind}_(\[A-Za-z0-9_\]+)\\s*=\\s*(\\S+)$" $line -> size text]} {
            error "line $row: cannot read '$line'"
        }
        if {$size ni $sizes} {
            error "line $row: '$size' is not a res array size"
        }
        if {[dict exists $figures $kind $size]} {
            error "line $row: ${kind}_$size is printed twice"
        }
        dict set figures $kind $size [bench_post::value $text "line $row, ${kind}_$size"]
    }

    if {[dict size [dict get $figures leg_error_pct]] + [dict size [dict get $figures spread_pct]] == 0} {
        error "no leg_error_pct_ or spread_pct_ value found"
    }
    foreach size $sizes {
        foreach kind $kinds {
            if {![dict exists $figures $kind $size]} {
                error "no ${kind}_ value for $size"
            }
        }
    }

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
    set spreads [dict get $figures spread_pct]
    set lines [list "ratio_error_pct = [bench_post::worst $spreads]"]
    dict for {size value} $spreads {
        lappend lines "ratio_error_pct_$size = $value"
    }
    return [join $lines \n]
}

bench_post::main [info script] res_post {
    set sizes [res_post::sizes layout/sizes/primitives.mk]
    puts [res_post::figures [res_post::read_log [file join $::env(SIGNOFF_DIR) run.log] $sizes]]
}
