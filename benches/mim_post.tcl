# Post script of the mim bench: worst half-to-half error over the split MiM array sizes

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

namespace eval mim_post {}

# The split sizes are listed apart in MIM_SPLITS. Each must be a MiM array
# size whose parameters ask for halves, and every size that asks for halves
# must be listed, so the two lists cannot drift apart unnoticed.
proc mim_post::sizes {makefile} {
    set arrays [bench_post::size_list $makefile MIM_ARRAYS]
    set splits [bench_post::size_list $makefile MIM_SPLITS]
    set text [bench_post::read_file $makefile]
    foreach size $arrays {
        if {![regexp -line "^PARAMS_$size\\s*:=\\s*(.*?)\\s*\$" $text -> params]} {
            error "$makefile: no PARAMS_$size line"
        }
        if {[llength $params] % 2 || ![dict exists $params split]} {
            error "$makefile: PARAMS_$size gives no split"
        }
        set halves [expr {[dict get $params split] eq "halves"}]
        if {$halves && $size ni $splits} {
            error "$makefile: $size is split into halves but not in MIM_SPLITS"
        }
        if {!$halves && $size in $splits} {
            error "$makefile: $size is in MIM_SPLITS but not split into halves"
        }
    }
    foreach size $splits {
        if {$size ni $arrays} {
            error "$makefile: $size is in MIM_SPLITS but not in MIM_ARRAYS"
        }
    }
    return $splits
}

# signed half A to half B errors in %, a dict keyed by size
proc mim_post::parse {text sizes} {
    return [dict get [bench_post::per_size $text half_error_pct_ $sizes "split MiM array"] half_error_pct_]
}

proc mim_post::read_log {path sizes} {
    return [mim_post::parse [bench_post::read_file $path] $sizes]
}

proc mim_post::figures {errors} {
    return [bench_post::worst_lines ratio_error_pct $errors]
}

bench_post::main [info script] mim_post {
    set sizes [mim_post::sizes layout/sizes/primitives.mk]
    puts [mim_post::figures [mim_post::read_log [file join $::env(SIGNOFF_DIR) run.log] $sizes]]
}
