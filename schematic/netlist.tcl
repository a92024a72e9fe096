# Netlists the limiting amplifier's schematic with xschem in batch mode and
# appends the primitive cells that it uses, as drawn or as extracted (the
# parts view):
#
#   tclsh schematic/netlist.tcl build/spice/limiting_amp.spice
#   tclsh schematic/netlist.tcl --parts build/extracted build/spice/limiting_amp_parts.spice
#
# xschem writes "?" for a tcleval() that failed and a comment for a missing
# symbol, and its exit status misses both, so the netlist itself is checked.

namespace eval la_netlist {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable top limiting_amp
    variable ports {INP INN OUTP OUTN VDD VSS VSUB}
}
source [file join $la_netlist::root layout sizes limiting_amp_cells.tcl]

# xschem in its own folder, with HOME there too, because it keeps a cache
# under ~/.xschem
proc la_netlist::xschem {schematic folder} {
    variable here
    file delete -force $folder
    file mkdir $folder
    set name [file rootname [file tail $schematic]].spice
    set log [file join $folder xschem.log]
    set status [catch {exec env HOME=$folder xschem --rcfile [file join $here xschemrc] \
        -n -s -q -x -l $log -o $folder -N $name $schematic </dev/null >& [file join $folder xschem.out]} message]
    if {$status} {
        error "xschem failed on $schematic: $message"
    }
    foreach line [split [sizing::read_text $log] \n] {
        if {[regexp -nocase {^\s*(error|warning)} $line]} {
            error "xschem reports on $schematic: $line"
        }
    }
    set path [file join $folder $name]
    if {![file exists $path] || [file size $path] == 0} {
        error "xschem wrote no netlist for $schematic"
    }
    set text [sizing::read_text $path]
    la_netlist::missing $text
    return $text
}

# xschem leaves only a comment where an instance's symbol was not found
proc la_netlist::missing {text} {
    foreach line [split $text \n] {
        if {[string match {\**IS MISSING*} $line]} {
            error "a symbol is missing: [string trim $line {* }]"
        }
    }
}

# the .subckt blocks of a netlist, as a dict of name to {ports lines}
proc la_netlist::subckts {text} {
    set blocks [dict create]
    set name ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> subckt rest]} {
            if {$name ne ""} {
                error "line $number: .subckt $subckt inside $name"
            }
            if {[dict exists $blocks $subckt]} {
                error "line $number: $subckt is defined twice"
            }
            set name $subckt
            set ports {}
            foreach word $rest {
                if {[string first = $word] >= 0} {
                    error "line $number: $subckt has a parameter '$word'"
                }
                lappend ports $word
            }
            dict set blocks $name [list $ports {}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            if {$name eq ""} {
                error "line $number: .ends outside a subcircuit"
            }
            set name ""
            continue
        }
        if {[regexp -nocase {^\.end$} $line]} {
            continue
        }
        if {$name eq ""} {
            error "line $number: '$line' stands outside a subcircuit"
        }
        set block [dict get $blocks $name]
        dict set blocks $name [list [lindex $block 0] [concat [lindex $block 1] [list $line]]]
    }
    if {$name ne ""} {
        error "$name has no .ends"
    }
    return $blocks
}

# Walks the hierarchy from the top. Every line must be a subcircuit call of
# ours or of a known cell, so an ideal element, a failed tcleval() or a
# missing symbol stops the build. Returns the cells reached.
proc la_netlist::check {blocks cells} {
    variable top
    variable ports
    if {![dict exists $blocks $top]} {
        error "the netlist has no .subckt $top"
    }
    if {[lindex [dict get $blocks $top] 0] ne $ports} {
        error "$top has the ports [lindex [dict get $blocks $top] 0], not $ports"
    }
    set used {}
    set queue [list $top]
    set seen [list $top]
    while {[llength $queue]} {
        set queue [lassign $queue name]
        lassign [dict get $blocks $name] -> lines
        foreach line $lines {
            if {[string first ? $line] >= 0} {
                error "$name: a tcleval() failed in '$line'"
            }
            if {![regexp -nocase {^x} $line]} {
                error "$name: '$line' is not a subcircuit call"
            }
            set words [regexp -all -inline {\S+} $line]
            set callee [lindex $words end]
            if {[string first = $callee] >= 0 || [llength $words] < 3} {
                error "$name: '$line' names no subcircuit"
            }
            set nodes [expr {[llength $words] - 2}]
            if {[dict exists $blocks $callee]} {
                set expected [llength [lindex [dict get $blocks $callee] 0]]
                if {$callee ni $seen} {
                    lappend seen $callee
                    lappend queue $callee
                }
            } elseif {[dict exists $cells $callee]} {
                set expected [llength [dict get $cells $callee]]
                if {$callee ni $used} {
                    lappend used $callee
                }
            } else {
                error "$name: '$callee' is neither a subcircuit of the schematic nor a cell of the size table"
            }
            if {$nodes != $expected} {
                error "$name: '$line' has $nodes nodes, $callee has $expected ports"
            }
        }
    }
    return [list $seen [lsort $used]]
}

# The extracted netlists of the cells used, as a dict of name to text. The
# schematic calls each cell by the generator's port order, so an extraction
# must keep that order exactly.
proc la_netlist::extracted {folder cells used} {
    set texts [dict create]
    foreach cell $used {
        set path [file join $folder $cell.spice]
        if {![file isfile $path]} {
            error "no extracted netlist of $cell at $path"
        }
        set text [sizing::read_text $path]
        if {[string trim $text] eq ""} {
            error "the extracted netlist $path is empty"
        }
        if {[catch {la_netlist::subckts $text} blocks]} {
            error "$path: $blocks"
        }
        if {[dict keys $blocks] ne [list $cell]} {
            set names [expr {[dict size $blocks] ? [join [dict keys $blocks] {, }] : "no subcircuit"}]
            error "$path defines $names, not $cell alone"
        }
        set ports [lindex [dict get $blocks $cell] 0]
        if {$ports ne [dict get $cells $cell]} {
            error "$path gives $cell the ports $ports, not the generator's [dict get $cells $cell]"
        }
        dict set texts $cell $text
    }
    return $texts
}

# the header line, the subcircuits that the top reaches and the cells' texts
proc la_netlist::compose {header blocks reached used texts} {
    set text $header\n
    foreach name $reached {
        lassign [dict get $blocks $name] ports lines
        append text "\n.subckt $name [join $ports]\n[join $lines \n]\n.ends $name\n"
    }
    foreach cell $used {
        append text \n[dict get $texts $cell]
    }
    return $text
}

proc la_netlist::write {output {extracted ""}} {
    variable here
    variable root
    variable top

    # each cell's netlist as its generator wrote it, with its ports
    set spice [file dirname [file normalize $output]]
    set cells [dict create]
    set texts [dict create]
    foreach entry [la_cells::all] {
        set cell [lindex $entry 0]
        set text [sizing::read_text [file join $spice $cell.spice]]
        set blocks [la_netlist::subckts $text]
        if {[dict keys $blocks] ne [list $cell]} {
            error "$cell.spice defines [dict keys $blocks], not $cell alone"
        }
        dict set cells $cell [lindex [dict get $blocks $cell] 0]
        dict set texts $cell $text
    }

    # The parts view runs xschem in a folder of its own, because make can
    # write both netlists at the same time.
    set folder [file join $root build xschem]
    if {$extracted ne ""} {
        set folder [file join $root build xschem_parts]
    }
    set blocks [la_netlist::subckts [la_netlist::xschem [file join $here $top.sch] $folder]]
    lassign [la_netlist::check $blocks $cells] reached used

    if {$extracted eq ""} {
        set header "* $top: netlisted from schematic/$top.sch by schematic/netlist.tcl, with the primitive cells it uses"
    } else {
        set texts [la_netlist::extracted $extracted $cells $used]
        set header "* $top parts view: generated by schematic/netlist.tcl from schematic/$top.sch, with the extracted cells of $extracted"
    }

    # The symbols' own schematic is netlisted beside the per-stage copies and
    # is never called, so only what the top reaches is kept.
    set text [la_netlist::compose $header $blocks $reached $used $texts]
    set channel [open $output.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.tmp $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set extracted ""
    if {[lindex $argv 0] eq "--parts" && [llength $argv] == 3} {
        lassign $argv -> extracted output
    } elseif {[llength $argv] == 1 && ![string match -* [lindex $argv 0]]} {
        set output [lindex $argv 0]
    } else {
        puts stderr "usage: tclsh [info script] ?--parts EXTRACTED_DIR? OUTPUT.spice"
        exit 2
    }
    if {[catch {la_netlist::write $output $extracted} message]} {
        file delete -force $output
        puts stderr "schematic/netlist.tcl: $message"
        exit 1
    }
}
