# Post script of the pair bench: worst systematic offset over the diff pair sizes

namespace eval pair_post {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc pair_post::sizes {makefile} {
    set channel [open $makefile r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^DIFF_PAIRS\s*:=\s*(.*?)\s*$} $text -> list] || [llength $list] == 0} {
        error "$makefile: no DIFF_PAIRS list"
    }
    return $list
}

proc pair_post::value {text where} {
    variable number
    if {![regexp $number $text]} {
        error "$where: '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {!(abs($value) < Inf)} {
        error "$where: '$text' is not finite"
    }
    return $value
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
        dict set offsets $size [pair_post::value $text "line $row, $size"]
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
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [pair_post::parse $text $sizes]
}

proc pair_post::worst {offsets} {
    if {[dict size $offsets] == 0} {
        error "no offsets to pick from"
    }
    set worst 0.0
    dict for {size value} $offsets {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

proc pair_post::figures {offsets} {
    set lines [list "offset_uv = [pair_post::worst $offsets]"]
    dict for {size value} $offsets {
        lappend lines "offset_uv_$size = [expr {abs($value)}]"
    }
    return [join $lines \n]
}

proc pair_post::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set sizes [pair_post::sizes layout/sizes/primitives.mk]
    set offsets [pair_post::read_log [file join $::env(SIGNOFF_DIR) run.log] $sizes]
    puts [pair_post::figures $offsets]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch pair_post::main message]} {
        puts stderr "pair_post: $message"
        exit 1
    }
}
