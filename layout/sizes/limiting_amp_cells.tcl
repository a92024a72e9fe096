# Primitive cells of the limiting amplifier, named from its size table.
# The schematic asks for a cell name through tcleval(), and make draws every
# cell with its generator:
#
#   tclsh layout/sizes/limiting_amp_cells.tcl build/limiting_amp_cells.mk

namespace eval la_cells {
    variable here [file dirname [file normalize [info script]]]
    variable table ""
}

# the hand-sizing decks' reader of the size table, which checks its keys
foreach file {spice.tcl netlist.tcl} {
    source [file join $la_cells::here .. .. sizing $file]
}

namespace eval la_cells {

    # which generator draws each entry, and the parameters the table leaves out
    variable parts {
        stage {
            pair          {diff_pair {dummies 1 source split}}
            load          {res_array {legs 2}}
            rs            {res_array {}}
            cs            {mim_array {split halves}}
            cn            {mim_array {split none}}
            tail          {cascode_mirror {type nfet dummies 1 source shared}}
        }
        bias {
            core          {cascode_mirror {type nfet dummies 1 source split}}
            resistor      {res_array {}}
            mirror        {cascode_mirror {type pfet dummies 1 source shared}}
            feed          {cascode_mirror {type pfet dummies 1 source shared}}
            vcasn         {cascode_mirror {type nfet dummies 1 source shared}}
            vcasp         {cascode_mirror {type pfet dummies 1 source shared}}
            startup       {res_array {}}
            decoupling    {mim_array {split none}}
            kick          {diff_pair {dummies 1 source split}}
            kick_load     {res_array {}}
        }
        loop {
            rf            {res_array {}}
            cf            {mim_array {split halves}}
            sense         {diff_pair {dummies 1 source shared}}
            sense_load    {res_array {legs 2}}
            sense_tail    {cascode_mirror {type nfet dummies 1 source shared}}
            drain_cap     {mim_array {split halves}}
            feedback      {diff_pair {dummies 1 source shared}}
            feedback_tail {cascode_mirror {type nfet dummies 1 source shared}}
        }
    }

    variable keys {
        diff_pair      {w l fingers dummies source}
        res_array      {w l segments legs}
        mim_array      {unit rows columns split}
        cascode_mirror {type w l ref ratio cw cl dummies source}
    }
}

proc la_cells::load {{path ""}} {
    variable here
    variable table
    if {$path eq ""} {
        set path [file join $here limiting_amp.tcl]
    }
    set table [sizing::table $path]
    return $table
}

proc la_cells::entry {group index part} {
    variable table
    if {$table eq ""} {
        la_cells::load
    }
    if {$group eq "stage"} {
        set path [list stages $index $part]
    } else {
        set path [list $group $part]
    }
    if {![dict exists $table {*}$path]} {
        error "the size table has no $group $index $part"
    }
    return [dict get $table {*}$path]
}

# the generator and its full parameter list for one table entry
proc la_cells::params {group index part} {
    variable parts
    variable keys
    if {![dict exists $parts $group $part]} {
        error "no primitive is known for the $group part '$part'"
    }
    lassign [dict get $parts $group $part] generator fixed
    set params [dict merge [la_cells::entry $group $index $part] $fixed]
    set ordered {}
    foreach key [dict get $keys $generator] {
        if {![dict exists $params $key]} {
            error "$group $index $part has no $key for $generator"
        }
        lappend ordered $key [dict get $params $key]
    }
    return [list $generator $ordered]
}

proc la_cells::number {value} {
    if {![string is double -strict $value]} {
        error "'$value' is not a number"
    }
    return [string map {. p} [format %g $value]]
}

proc la_cells::name {generator params} {
    dict with params {}
    switch -- $generator {
        diff_pair {
            set name "diff_pair_w[la_cells::number $w]_l[la_cells::number $l]_f$fingers"
            if {$source eq "split"} {
                append name _split
            }
        }
        res_array {
            set name "res_array_w[la_cells::number $w]_l[la_cells::number $l]_s${segments}_k$legs"
        }
        mim_array {
            set name "mim_array_u[la_cells::number $unit]_r${rows}_c$columns"
            if {$split eq "halves"} {
                append name _split
            }
        }
        cascode_mirror {
            set name "cascode_mirror_[string index $type 0]_w[la_cells::number $w]_l[la_cells::number $l]"
            append name "_r${ref}_x${ratio}_cw[la_cells::number $cw]_cl[la_cells::number $cl]"
            if {$source eq "split"} {
                append name _split
            }
        }
        default {
            error "unknown generator '$generator'"
        }
    }
    return $name
}

# the cell that one schematic instance uses
proc la_cells::cell {group index part} {
    return [la_cells::name {*}[la_cells::params $group $index $part]]
}

# every cell of the block once, as {cell generator params}
proc la_cells::all {} {
    variable parts
    variable table
    if {$table eq ""} {
        la_cells::load
    }
    set cells [dict create]
    foreach group {stage bias loop} {
        set indices [expr {$group eq "stage" ? [dict keys [dict get $table stages]] : {""}}]
        foreach index $indices {
            foreach part [dict keys [dict get $parts $group]] {
                lassign [la_cells::params $group $index $part] generator params
                dict set cells [la_cells::name $generator $params] [list $generator $params]
            }
        }
    }
    set list {}
    foreach cell [lsort [dict keys $cells]] {
        lappend list [list $cell {*}[dict get $cells $cell]]
    }
    return $list
}

proc la_cells::makefile {} {
    set text "# Generated by layout/sizes/limiting_amp_cells.tcl from layout/sizes/limiting_amp.tcl\n\n"
    set names {}
    foreach cell [la_cells::all] {
        lassign $cell name generator params
        lappend names $name
        append text "GEN_$name := $generator\n"
        append text "PARAMS_$name := $params\n"
    }
    return "LA_CELLS := [join $names]\n\n$text"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh [info script] OUTPUT.mk"
        exit 2
    }
    if {[catch {la_cells::makefile} text]} {
        puts stderr "limiting_amp_cells: $text"
        exit 1
    }
    set channel [open [lindex $argv 0] w]
    puts -nonewline $channel $text
    close $channel
}
