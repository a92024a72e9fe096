# Helpers shared by the bench post scripts

namespace eval bench_post {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# the cell names of one size list in the make include
proc bench_post::size_list {makefile list} {
    set channel [open $makefile r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$list\\s*:=\\s*(.*?)\\s*\$" $text -> names] || [llength $names] == 0} {
        error "$makefile: no $list list"
    }
    return $names
}

proc bench_post::value {text where} {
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

proc bench_post::read_file {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# largest magnitude in a dict of values
proc bench_post::worst {values} {
    if {[dict size $values] == 0} {
        error "no values to pick from"
    }
    set worst 0.0
    dict for {size value} $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Runs a post script's main proc when the script is run, not sourced.
proc bench_post::main {script tool body} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} {
        return
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "$tool: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$tool: $message"
        exit 1
    }
}
