# Helpers for the tests that run ngspice directly on the written netlists

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing spice.tcl]

# Runs a deck in the test's own folder ($work), with the kit's spinit beside
# it, and returns the log. A non-zero exit or an error line fails the run.
proc ngspice_run {name deck} {
    global work
    return [sizing::run $work $name $deck]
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
