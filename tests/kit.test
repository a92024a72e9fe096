package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build kit_runs]

# Runs a generator in its own folder and returns {status output}.
proc generate {generator words} {
    global root scratch
    set folder [file join $scratch [incr ::run]]
    file delete -force $folder
    file mkdir $folder
    set status [catch {
        exec sh -c {cd "$1" && shift && exec "$@"} sh $folder \
            magic -dnull -noconsole -norcfile [file join $root layout $generator.tcl] \
            -- {*}$words out $folder </dev/null 2>@1
    } output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list error $output]
    }
    return [list 0 $output]
}

proc refused {result pattern} {
    lassign $result status output
    expr {$status ne "0" && [regexp -- $pattern $output]}
}

set pair {cell dp w 2 l 0.15 fingers 4 dummies 1 source shared}
set resistor {cell ra w 0.35 l 4 segments 2 legs 2}

test kit-1.1 {the diff pair generator refuses nokit and names it} -body {
    refused [generate diff_pair [list kit nokit {*}$pair]] {kit 'nokit'}
} -result 1

test kit-1.2 {the res array generator refuses nokit and names it} -body {
    refused [generate res_array [list kit nokit {*}$resistor]] {kit 'nokit'}
} -result 1

test kit-1.3 {a generator given no kit at all exits non-zero} -body {
    refused [generate diff_pair $pair] {missing parameter 'kit'}
} -result 1

test kit-2.1 {a finger width outside the table is refused} -body {
    refused [generate diff_pair [list kit sky130A {*}[dict replace $pair w 1.7]]] {not in the finger-width table}
} -result 1

test kit-2.2 {a width that is not a number is refused} -body {
    refused [generate diff_pair [list kit sky130A {*}[dict replace $pair w 2u]]] {not a number}
} -result 1

test kit-2.3 {an odd finger count is refused} -body {
    refused [generate diff_pair [list kit sky130A {*}[dict replace $pair fingers 3]]] {even finger count}
} -result 1

test kit-2.4 {an unknown source mode is refused} -body {
    refused [generate diff_pair [list kit sky130A {*}[dict replace $pair source both]]] {not one of}
} -result 1

test kit-2.5 {an unknown parameter is refused} -body {
    refused [generate diff_pair [list kit sky130A {*}$pair colour red]] {unknown parameter}
} -result 1

test kit-2.6 {a res_high_po width the kit lacks is refused} -body {
    refused [generate res_array [list kit sky130A {*}[dict replace $resistor w 0.5]]] {0.5}
} -result 1

test kit-2.7 {a garbled segment count is refused} -body {
    refused [generate res_array [list kit sky130A {*}[dict replace $resistor segments two]]] {segments}
} -result 1

test kit-3.1 {a good diff pair run exits 0 and writes GDS and netlist} -body {
    global scratch
    lassign [generate diff_pair [list kit sky130A {*}$pair]] status output
    set folder [file join $scratch $::run]
    list $status [file exists [file join $folder gds dp.gds]] [file exists [file join $folder spice dp.spice]]
} -result {0 1 1}

cleanupTests
