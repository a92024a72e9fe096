# Helpers for the tests that run ngspice directly on the written netlists

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# Runs a deck in the test's own folder ($work) and returns the log. A non-zero
# exit or an error line fails the run.
proc ngspice_run {name deck} {
    global work
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $work $name.sp 2>@1} log]
    set channel [open [file join $work $name.log] w]
    puts -nonewline $channel $log
    close $channel
    if {$status} {
        error "ngspice failed on $name.sp, see [file join $work $name.log]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|could not|failed} $line]} {
            error "$name.sp: $line"
        }
    }
    return $log
}

# Builds the cells' GDS and netlists with make, and fails when make does.
proc make_cells {sizes} {
    global root kit
    if {![file readable $kit]} {
        error "no kit library at $kit"
    }
    set targets [lmap size $sizes {file join build gds $size.gds}]
    if {[catch {exec sh -c {cd "$1" && shift && exec make "$@"} sh $root {*}$targets 2>@1} output]} {
        error "make failed: $output"
    }
}

# same sign, and within a share of the reference
proc agree {value reference tolerance} {
    expr {$value * $reference > 0 && abs($value - $reference) <= $tolerance * abs($reference)}
}
