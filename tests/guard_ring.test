package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] generators.tcl]

set ring {cell gr kind dnw width 20 height 20 ring 0.5 device nfet}

# The procedures need no Magic until they draw, so they load here as a block
# generator would load them.
namespace eval guard_ring {variable library 1}
source [file join $root layout guard_ring.tcl]

# parameters

test guard_ring-1.1 {nokit is refused and named} -body {
    refused [generate guard_ring [list kit nokit {*}$ring] guard_ring_runs] {kit 'nokit'}
} -result 1

test guard_ring-1.2 {a garbled width is refused} -body {
    refused [generate guard_ring [list kit sky130A {*}[dict replace $ring width 20um]] guard_ring_runs] \
        {width = '20um' is not a number}
} -result 1

test guard_ring-1.3 {a ring narrower than 0.5 um is refused} -body {
    refused [generate guard_ring [list kit sky130A {*}[dict replace $ring ring 0.49]] guard_ring_runs] \
        {ring = 0.49 is outside 0.5 to 5}
} -result 1

test guard_ring-1.4 {an nfet in a box under 5 um is refused} -body {
    refused [generate guard_ring [list kit sky130A {*}[dict replace $ring width 4.99]] guard_ring_runs] \
        {width = 4.99 is outside 5 to 500}
} -result 1

test guard_ring-1.5 {a width off the 0.01 um grid is refused} -body {
    refused [generate guard_ring [list kit sky130A {*}[dict replace $ring width 20.005]] guard_ring_runs] \
        {not a multiple of 0.01}
} -result 1

test guard_ring-1.6 {a pfet in a p+ substrate ring is refused} -body {
    refused [generate guard_ring [list kit sky130A {*}[dict replace $ring kind psub device pfet]] guard_ring_runs] \
        {kind psub takes device none or nfet, not pfet}
} -result 1

test guard_ring-1.7 {an nfet in an n-well ring is refused} -body {
    refused [generate guard_ring [list kit sky130A {*}[dict replace $ring kind nwell]] guard_ring_runs] \
        {kind nwell takes device none or pfet, not nfet}
} -result 1

test guard_ring-1.8 {a pfet in a deep n-well enclosure is refused} -body {
    refused [generate guard_ring [list kit sky130A {*}[dict replace $ring device pfet]] guard_ring_runs] \
        {kind dnw takes device none or nfet, not pfet}
} -result 1

test guard_ring-1.9 {an unknown device is refused} -body {
    refused [generate guard_ring [list kit sky130A {*}[dict replace $ring device nfet_01v8]] guard_ring_runs] \
        {device = 'nfet_01v8' is not one of}
} -result 1

test guard_ring-1.10 {an unknown kind is refused} -body {
    refused [generate guard_ring [list kit sky130A {*}[dict replace $ring kind pwell]] guard_ring_runs] \
        {kind = 'pwell' is not one of}
} -result 1

test guard_ring-1.11 {a missing device parameter is refused} -body {
    refused [generate guard_ring [list kit sky130A {*}[dict remove $ring device]] guard_ring_runs] \
        {missing parameter 'device'}
} -result 1

test guard_ring-1.12 {a pfet in a box under 5 um is refused} -body {
    refused [generate guard_ring [list kit sky130A {*}[dict replace $ring kind nwell device pfet height 4.99]] \
        guard_ring_runs] {height = 4.99 is outside 5 to 500}
} -result 1

# good runs

proc spice_of {folder cell} {
    set channel [open [file join $folder spice $cell.spice]]
    set text [read $channel]
    close $channel
    return $text
}

foreach {index kind device width height ports} {
    1 dnw nfet 20 20 {D G S VDD VSS VSUB}
    2 psub nfet 20 10 {D G S B}
    3 nwell pfet 20 10 {D G S VDD}
    4 psub none 5 5 {B}
} {
    test guard_ring-2.$index "kind $kind with device $device writes GDS and netlist" -body {
        lassign [generate guard_ring [list kit sky130A \
            {*}[dict replace $ring kind $kind device $device width $width height $height]] guard_ring_runs] \
            status output
        set text [spice_of $::folder gr]
        regexp -line {^\.subckt gr (.*)$} $text -> found
        list $status [file exists [file join $::folder gds gr.gds]] $found
    } -result [list 0 1 $ports]
}

# Runs a Magic script in its own folder, with any words after --, and
# returns {status output}.
proc magic_script {folder script args} {
    set status [catch {
        exec sh -c {cd "$1" && shift && exec "$@"} sh $folder \
            magic -dnull -noconsole -norcfile $script -- {*}$args </dev/null 2>@1
    } output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list $status $output]
}

# local tap reach

test guard_ring-3.1 {reach of a centred diffusion is half the ring's contact box} -body {
    guard_ring::reach {-10 -10 10 10} -0.365 -0.5 0.365 0.5
} -result 10.0

test guard_ring-3.2 {reach takes the narrower side, wide box} -body {
    guard_ring::reach {-20 -10 20 10} -0.365 -0.5 0.365 0.5
} -result 10.0

test guard_ring-3.3 {reach takes the narrower side, tall box} -body {
    guard_ring::reach {-10 -20 10 20} -0.365 -0.5 0.365 0.5
} -result 10.0

test guard_ring-3.4 {reach of an off-centre diffusion is from its nearest ring side} -body {
    guard_ring::reach {-10 -10 10 10} 5 -0.5 6 0.5
} -result 5.0

test guard_ring-3.5 {no local tap at exactly 14 um} -body {
    guard_ring::needs_tap {-14 -14 14 14} -0.365 -0.5 0.365 0.5
} -result 0

test guard_ring-3.6 {a local tap just past 14 um} -body {
    guard_ring::needs_tap {-14.01 -14.01 14.01 14.01} -0.365 -0.5 0.365 0.5
} -result 1

test guard_ring-3.7 {a garbled contact box fails} -body {
    guard_ring::reach {-10 -10 ten 10} -0.365 -0.5 0.365 0.5
} -returnCodes error -match glob -result *

test guard_ring-3.8 {a contact box with a missing corner fails} -body {
    guard_ring::reach {-10 -10 10} -0.365 -0.5 0.365 0.5
} -returnCodes error -match glob -result *

# ports and netlist

test guard_ring-4.1 {ports of each kind, with and without its device} -body {
    list [guard_ring::ports psub none] [guard_ring::ports psub nfet] [guard_ring::ports nwell none] \
        [guard_ring::ports nwell pfet] [guard_ring::ports dnw none] [guard_ring::ports dnw nfet]
} -result {B {D G S B} VDD {D G S VDD} {VDD VSS VSUB} {D G S VDD VSS VSUB}}

test guard_ring-4.2 {the enclosure's nfet has its body on VSS} -body {
    set text [guard_ring::netlist [dict create cell gr kind dnw device nfet]]
    regexp -line {^XM1 D G S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58$} $text
} -result 1

test guard_ring-4.3 {the substrate ring's nfet has its body on B} -body {
    set text [guard_ring::netlist [dict create cell gr kind psub device nfet]]
    regexp -line {^XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58$} $text
} -result 1

test guard_ring-4.4 {the n-well ring's pfet has its body on VDD and a tabled width} -body {
    set text [guard_ring::netlist [dict create cell gr kind nwell device pfet]]
    regexp -line {^XM1 D G S VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58$} $text
} -result 1

test guard_ring-4.5 {a ring with no device has no device line} -body {
    guard_ring::netlist [dict create cell gr kind nwell device none]
} -result "* gr: n-well ring, written by layout/guard_ring.tcl\n.subckt gr VDD\n.ends gr\n"

# rings with no device

# signoff's lvs refuses a schematic with no device in an analog configuration,
# so the device-less rings are matched here with signoff extract, which runs
# the same extraction and match.
proc extract_rings {cells {ports {}} {generator ""}} {
    global root
    set folder [file join $root build guard_ring_runs extract]
    file delete -force $folder
    file mkdir [file join $folder run]
    set relative [string range $folder [string length $root/] end]
    if {$generator eq ""} {
        set generator [file join $root layout guard_ring.tcl]
    }
    foreach {cell words} $cells {
        lassign [magic_script [file join $folder run] $generator kit sky130A cell $cell out $folder {*}$words] \
            status output
        if {$status ne "0"} {
            error "guard_ring exited $status for $cell: $output"
        }
        if {[dict exists $ports $cell]} {
            hc::write_text [file join $folder spice $cell.spice] \
                ".subckt $cell [dict get $ports $cell]\n.ends $cell\n"
        }
    }
    set names [lmap {cell words} $cells {format {"%s"} $cell}]
    hc::write_text [file join $folder rings.toml] [join [list \
        {kind = "analog"} {kit = "sky130"} {[[corner]]} {name = "tt"} {process = "tt"} {vdd = 1.8} {temp = 27} \
        {[[corner]]} {name = "ss"} {process = "ss"} {vdd = 1.8} {temp = 125} \
        {[[corner]]} {name = "ff"} {process = "ff"} {vdd = 1.8} {temp = -40} \
        {[library]} "cells = \[[join $names {, }]\]" \
        "layout = \"$relative/gds/{cell}.gds\"" "schematic = \"$relative/spice/{cell}.spice\"" ""] \n]
    set status [catch {
        exec sh -c {cd "$1" && shift && exec "$@"} sh $root signoff extract $relative/rings.toml \
            --out $relative/out --to $relative/extracted 2>@1
    } output]
    return [list $status $output]
}

set bare {
    gr_psub {kind psub width 5 height 5 ring 0.5 device none}
    gr_nwell {kind nwell width 5 height 5 ring 0.5 device none}
    gr_dnw {kind dnw width 10 height 10 ring 0.5 device none}
}

test guard_ring-6.1 {the rings with no device match their netlists} -body {
    lassign [extract_rings $bare] status output
    list $status [regexp -all {wrote \S+/gr_\w+\.spice} $output]
} -result {0 3}

test guard_ring-6.2 {a ring whose netlist names a port it lacks does not match} -body {
    lassign [extract_rings [lrange $bare 0 1] {gr_psub {B VSUB}}] status output
    list $status [regexp {FAIL\s+gr_psub: .*VSUB} $output]
} -result {1 1}

test guard_ring-6.3 {an enclosure with no device and no deep n-well does not match} -body {
    set copy [file join $root build guard_ring_runs no_deep_nwell]
    file delete -force $copy
    file mkdir [file join $copy layout]
    foreach name {guard_ring common junctions finger_widths} {
        file copy [file join $root layout $name.tcl] [file join $copy layout]
    }
    exec patch -p1 --batch -d $copy -i [file join $root tests faults enclosure_deep_nwell_deleted.patch]
    lassign [extract_rings [lrange $bare 4 5] {} [file join $copy layout guard_ring.tcl]] status output
    list $status [regexp {FAIL\s+gr_dnw: .*VSS and VSUB are shorted} $output]
} -result {1 1}

# fault patches

foreach {index name} {1 inner_ring_deleted 2 enclosure_deep_nwell_deleted} {
    test guard_ring-5.$index "the $name patch applies cleanly to the generator" -body {
        set copy [file join $root build guard_ring_runs patch_$name]
        file delete -force $copy
        file mkdir [file join $copy layout]
        file copy [file join $root layout guard_ring.tcl] [file join $copy layout]
        set status [catch {
            exec patch -p1 --dry-run --batch -d $copy -i [file join $root tests faults $name.patch] 2>@1
        } output]
        list $status [regexp {FAILED|fuzz|reversed} $output]
    } -result {0 0}
}

# The generators leave DRC to signoff, so a deleted inner ring must still
# give a cell for signoff's drc to judge.
test guard_ring-5.3 {with the inner ring deleted the 20 um enclosure is still written} -body {
    set copy [file join $root build guard_ring_runs no_inner_ring]
    file delete -force $copy
    file mkdir [file join $copy layout] [file join $copy run]
    foreach name {guard_ring common junctions finger_widths} {
        file copy [file join $root layout $name.tcl] [file join $copy layout]
    }
    exec patch -p1 --batch -d $copy -i [file join $root tests faults inner_ring_deleted.patch]
    lassign [magic_script [file join $copy run] [file join $copy layout guard_ring.tcl] \
        kit sky130A {*}$ring out $copy] status output
    set gds [file join $copy gds gr.gds]
    list $status [expr {[file exists $gds] && [file size $gds] > 0}] \
        [regexp -line {^\.subckt gr D G S VDD VSS VSUB$} [spice_of $copy gr]]
} -result {0 1 1}

cleanupTests
