# Post script of the pair bench: worst systematic offset over the diff pair sizes

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

namespace eval pair_post {}

proc pair_post::sizes {makefile} {
    return [bench_post::size_list $makefile DIFF_PAIRS]
}

# signed offsets in uV, a dict keyed by size
proc pair_post::parse {text sizes} {
    set offsets [dict create]
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {![string match vos_uv_* $line]} {
            continue
        }
        if {![regexp {^vos_uv_([A-Za-z0-9_]+)\s*=\s*(\S+)$} $line -> size text]} {
            error "line $row: cannot read '$line'"
        }
        if {$size ni $sizes} {
            error "line $row: '$size' is not a diff pair size"
        }
        if {[dict exists $offsets $size]} {
            error "line $row: $size is printed twice"
        }
        dict set offsets $size [bench_post::value $text "line $row, $size"]
    }
    if {[dict size $offsets] == 0} {
        error "no vos_uv_ value found"
    }
    foreach size $sizes {
        if {![dict exists $offsets $size]} {
            error "no vos_uv_ value for $size"
        }
    }
    return $offsets
}

proc pair_post::read_log {path sizes} {
    return [pair_post::parse [bench_post::read_file $path] $sizes]
}

proc pair_post::figures {offsets} {
    set lines [list "offset_uv = [bench_post::worst $offsets]"]
    dict for {size value} $offsets {
        lappend lines "offset_uv_$size = [expr {abs($value)}]"
    }
    return [join $lines \n]
}

bench_post::main [info script] pair_post {
    set sizes [pair_post::sizes layout/sizes/primitives.mk]
    puts [pair_post::figures [pair_post::read_log [file join $::env(SIGNOFF_DIR) run.log] $sizes]]
}
