# Post script of the margin bench: the least V_DS - V_DSAT of the tails

source [file join [file dirname [file normalize [info script]]] post_common.tcl]

namespace eval margin_post {
    variable margin_count 24
}

# every "margin NAME VALUE" line as a list of {NAME volts}
proc margin_post::margins {text where} {
    variable margin_count
    set margins {}
    set names {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {![regexp {^margin\M} $line]} {
            continue
        }
        if {![regexp {^margin\s+(\S+)\s+(\S+)$} $line -> name number]} {
            error "$where, line $row: cannot read '$line'"
        }
        if {$name in $names} {
            error "$where, line $row: margin of $name is printed twice"
        }
        lappend names $name
        lappend margins [list $name [bench_post::value $number "$where, line $row, margin $name"]]
    }
    if {[llength $margins] != $margin_count} {
        error "$where: [llength $margins] margin lines where $margin_count were expected"
    }
    return $margins
}

# least margin as {NAME volts}, the first one on a tie
proc margin_post::least_margin {margins} {
    if {[llength $margins] == 0} {
        error "no margins to pick from"
    }
    set least [lindex $margins 0]
    foreach margin $margins {
        if {[lindex $margin 1] < [lindex $least 1]} {
            set least $margin
        }
    }
    return $least
}

proc margin_post::report {folder} {
    set path [file join $folder run.log]
    set log [bench_post::read_file $path]
    bench_post::log_errors $log $path
    lassign [margin_post::least_margin [margin_post::margins $log $path]] device margin
    return "tail_margin_mv = [expr {1e3 * $margin}]\nleast margin at $device"
}

bench_post::main [info script] margin_post {
    puts [margin_post::report $::env(SIGNOFF_DIR)]
}
