# Post script of the mirror bench: worst ratio error over the mirror sizes

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

namespace eval mirror_post {}

proc mirror_post::sizes {makefile} {
    return [bench_post::size_list $makefile MIRRORS]
}

# signed ratio errors in %, a dict keyed by size
proc mirror_post::parse {text sizes} {
    return [dict get [bench_post::per_size $text ratio_error_pct_ $sizes "mirror"] ratio_error_pct_]
}

proc mirror_post::read_log {path sizes} {
    return [mirror_post::parse [bench_post::read_file $path] $sizes]
}

# The deck already prints the signed ratio_error_pct_SIZE that the sigma
# rows read, so the magnitudes go out under another name. A second value
# under the same name would replace the signed one in those rows.
proc mirror_post::figures {errors} {
    set lines [list "ratio_error_pct = [bench_post::worst $errors]"]
    lappend lines [bench_post::worst_lines ratio_error_abs_pct $errors]
    return [join $lines \n]
}

bench_post::main [info script] mirror_post {
    set sizes [mirror_post::sizes layout/sizes/primitives.mk]
    puts [mirror_post::figures [mirror_post::read_log [file join $::env(SIGNOFF_DIR) run.log] $sizes]]
}
