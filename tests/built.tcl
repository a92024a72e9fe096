# Checks that make has built every GDS of both configurations, the amplifier's netlist and its parts view
#
#   tclsh tests/built.tcl ?ROOT?

namespace eval built {}

proc built::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc built::check_names {names where} {
    if {![llength $names]} {
        error "$where lists no cell"
    }
    foreach name $names {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "$where holds '$name', which is not a cell name"
        }
    }
    return $names
}

# A comment starts at a # outside a quoted string.
proc built::uncomment {line} {
    regexp {^((?:[^"#]|"[^"]*")*)} $line -> kept
    return $kept
}

# The cells list of the [library] table. Only a list of quoted names,
# with commas, comments and line breaks between them, is read.
proc built::library_cells {toml} {
    if {![file exists $toml]} {
        error "$toml is missing, so the library's cells are unknown"
    }
    set table ""
    set found 0
    set value ""
    foreach line [split [built::read_file $toml] \n] {
        set line [built::uncomment $line]
        if {$found} {
            append value " " $line
        } elseif {[regexp {^\s*\[+([^\]]*)\]+\s*$} $line -> name]} {
            set table [string trim $name]
            continue
        } elseif {$table eq "library" && [regexp {^\s*cells\s*=(.*)$} $line -> value]} {
            set found 1
        } else {
            continue
        }
        if {[string first "\]" $value] >= 0} {
            break
        }
    }
    if {!$found} {
        error "$toml has no cells list in its \[library\] table"
    }
    if {![regexp {^\s*\[([^\]]*)\]\s*$} $value -> rest]} {
        error "the cells list of $toml is not a closed list of names"
    }

    set names {}
    set rest [string trim $rest]
    while {$rest ne ""} {
        if {![regexp {^"([^"]*)"\s*(,?)\s*(.*)$} $rest -> name comma after]} {
            error "the cells list of $toml cannot be read at: [string range $rest 0 40]"
        }
        if {$comma eq "" && $after ne ""} {
            error "the cells list of $toml lacks a comma before: [string range $after 0 40]"
        }
        lappend names $name
        set rest $after
    }
    return [built::check_names $names "the cells list of $toml"]
}

proc built::amplifier_cells {makefile} {
    if {![file exists $makefile]} {
        error "$makefile is missing, so the amplifier's cells are unknown"
    }
    set lines [regexp -all -inline -line {^LA_CELLS\s*:=.*$} [built::read_file $makefile]]
    if {[llength $lines] != 1} {
        error "$makefile holds [llength $lines] LA_CELLS lines, not one"
    }
    regexp {:=(.*)$} [lindex $lines 0] -> names
    return [built::check_names [string trim $names] "LA_CELLS of $makefile"]
}

# What one list of cells lacks or has more than another, in any order
proc built::compare_cells {listed wanted where} {
    set problems {}
    foreach cell $wanted {
        if {$cell ni $listed} {
            lappend problems "$where lacks $cell"
        }
    }
    foreach cell [lsort -unique $listed] {
        set count [llength [lsearch -all -exact $listed $cell]]
        if {$cell ni $wanted} {
            lappend problems "$where lists $cell, which is not an LA cell"
        } elseif {$count > 1} {
            lappend problems "$where lists $cell $count times"
        }
    }
    return $problems
}

# The parts view must define each cell of the amplifier once.
proc built::parts_cells {path cells} {
    set defined [regexp -all -inline -line -nocase {^\s*\.subckt\s+\S+} [built::read_file $path]]
    set names [lmap line $defined {lindex $line 1}]
    set problems {}
    foreach cell $cells {
        set count [llength [lsearch -all -exact $names $cell]]
        if {$count != 1} {
            lappend problems "[file tail $path] defines $cell $count times, not once"
        }
    }
    return $problems
}

proc built::main {root} {
    set toml signoff/primitives.toml
    set makefile build/limiting_amp_cells.mk
    set extracted signoff/limiting_amp_cells.toml
    set parts build/spice/limiting_amp_parts.spice
    set problems {}

    foreach {name reader path} [list library library_cells $toml amplifier amplifier_cells $makefile] {
        if {[catch {built::$reader [file join $root $path]} $name]} {
            lappend problems [set $name]
            set $name {}
        }
    }

    # the configuration that extracts the amplifier's cells
    if {[catch {built::library_cells [file join $root $extracted]} listed]} {
        lappend problems $listed
    } elseif {[llength $amplifier]} {
        lappend problems {*}[built::compare_cells $listed $amplifier $extracted]
    }

    set files {}
    foreach cell [lsort -unique [concat $library $amplifier]] {
        lappend files build/gds/$cell.gds
    }
    lappend files build/spice/limiting_amp.spice $parts
    foreach file $files {
        set path [file join $root $file]
        if {![file isfile $path]} {
            lappend problems "missing: $file"
        } elseif {[file size $path] == 0} {
            lappend problems "empty: $file"
        } elseif {$file eq $parts} {
            lappend problems {*}[built::parts_cells $path $amplifier]
        }
    }

    if {[llength $problems]} {
        puts stderr [join [lmap problem $problems {string cat "built: " $problem}] \n]
        return 1
    }
    puts "built: [expr {[llength $files] - 2}] GDS files of both configurations, build/spice/limiting_amp.spice and the parts view"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {$argc > 1} {
        puts stderr "usage: tclsh [info script] ?ROOT?"
        exit 2
    }
    if {$argc == 1} {
        set root [file normalize [lindex $argv 0]]
    }
    exit [built::main $root]
}
