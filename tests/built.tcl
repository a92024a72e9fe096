# Checks that make has built every GDS of both configurations and the amplifier's netlist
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

proc built::main {root} {
    set toml signoff/primitives.toml
    set makefile build/limiting_amp_cells.mk
    set problems {}
    set cells {}
    foreach {reader path} [list library_cells $toml amplifier_cells $makefile] {
        if {[catch {built::$reader [file join $root $path]} names]} {
            lappend problems $names
        } else {
            lappend cells {*}$names
        }
    }

    set files {}
    foreach cell [lsort -unique $cells] {
        lappend files build/gds/$cell.gds
    }
    lappend files build/spice/limiting_amp.spice
    foreach file $files {
        set path [file join $root $file]
        if {![file isfile $path]} {
            lappend problems "missing: $file"
        } elseif {[file size $path] == 0} {
            lappend problems "empty: $file"
        }
    }

    if {[llength $problems]} {
        puts stderr [join [lmap problem $problems {string cat "built: " $problem}] \n]
        return 1
    }
    puts "built: [expr {[llength $files] - 1}] GDS files of both configurations and build/spice/limiting_amp.spice"
    return 0
}

set root [file dirname [file dirname [file normalize [info script]]]]
if {$argc > 1} {
    puts stderr "usage: tclsh [info script] ?ROOT?"
    exit 2
}
if {$argc == 1} {
    set root [file normalize [lindex $argv 0]]
}
exit [built::main $root]
