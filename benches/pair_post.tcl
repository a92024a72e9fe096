# Post script of the pair bench: worst systematic offset over the diff pair sizes

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

namespace eval pair_post {}

proc pair_post::sizes {makefile} {
    return [bench_post::size_list $makefile DIFF_PAIRS]
}

# signed offsets in uV, a dict keyed by size
proc pair_post::parse {text sizes} {
    return [dict get [bench_post::per_size $text vos_uv_ $sizes "diff pair"] vos_uv_]
}

proc pair_post::read_log {path sizes} {
    return [pair_post::parse [bench_post::read_file $path] $sizes]
}

proc pair_post::figures {offsets} {
    return [bench_post::worst_lines offset_uv $offsets]
}

bench_post::main [info script] pair_post {
    set sizes [pair_post::sizes layout/sizes/primitives.mk]
    puts [pair_post::figures [pair_post::read_log [file join $::env(SIGNOFF_DIR) run.log] $sizes]]
}
