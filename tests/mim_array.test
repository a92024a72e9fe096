package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] generators.tcl]

set split {cell ma unit 10 rows 2 columns 4 split halves}
set whole {cell mb unit 6 rows 1 columns 3 split none}

proc written {name} {
    set channel [open [file join $::folder spice $name.spice]]
    set text [read $channel]
    close $channel
    return $text
}

# refusals

test mim_array-1.1 {the generator refuses nokit and names it} -body {
    refused [generate mim_array [list kit nokit {*}$split] mim_runs] {kit 'nokit'}
} -result 1

test mim_array-1.2 {a unit side that is not a number is refused} -body {
    refused [generate mim_array [list kit sky130A {*}[dict replace $split unit 10um]] mim_runs] {unit = '10um' is not a number}
} -result 1

test mim_array-1.3 {a unit side past the kit's 30 um is refused} -body {
    refused [generate mim_array [list kit sky130A {*}[dict replace $split unit 30.01]] mim_runs] {unit = 30.01 is outside 2.0* to 30.0*}
} -result 1

test mim_array-1.4 {a unit side off the 0.01 um grid is refused} -body {
    refused [generate mim_array [list kit sky130A {*}[dict replace $split unit 10.005]] mim_runs] {not a multiple of 0.01 um}
} -result 1

test mim_array-1.5 {a row count of zero is refused} -body {
    refused [generate mim_array [list kit sky130A {*}[dict replace $split rows 0]] mim_runs] {rows = 0 is outside 1 to 16}
} -result 1

test mim_array-1.6 {a garbled column count is refused} -body {
    refused [generate mim_array [list kit sky130A {*}[dict replace $split columns 4.5]] mim_runs] {columns = '4.5' is not a whole number}
} -result 1

test mim_array-1.7 {an unknown split is refused} -body {
    refused [generate mim_array [list kit sky130A {*}[dict replace $split split thirds]] mim_runs] {split = 'thirds' is not one of}
} -result 1

test mim_array-1.8 {halves of an odd unit count are refused} -body {
    refused [generate mim_array [list kit sky130A {*}[dict replace $split rows 3 columns 3]] mim_runs] \
        {split halves needs .* \(got 3 rows and 3 columns\)}
} -result 1

test mim_array-1.9 {halves that no common-centroid pattern fits are refused} -body {
    refused [generate mim_array [list kit sky130A {*}[dict replace $split rows 2 columns 2]] mim_runs] \
        {split halves needs .* \(got 2 rows and 2 columns\)}
} -result 1

test mim_array-1.10 {a missing parameter is refused} -body {
    refused [generate mim_array [list kit sky130A {*}[dict remove $split split]] mim_runs] {missing parameter 'split'}
} -result 1

# good runs

test mim_array-2.1 {a split run exits 0 and writes GDS and netlist} -body {
    lassign [generate mim_array [list kit sky130A {*}$split] mim_runs] status output
    list $status [file size [file join $::folder gds ma.gds]] [file exists [file join $::folder spice ma.spice]]
} -match glob -result {0 [1-9]* 1}

test mim_array-2.2 {the split netlist has four units a half, top plates first, and sixteen dummies on B} -body {
    generate mim_array [list kit sky130A {*}$split] mim_runs
    set text [written ma]
    list [regexp -line {^\.subckt ma TOPA BOTA TOPB BOTB B$} $text] \
        [regexp -all -line {^XA[0-9]+ TOPA BOTA sky130_fd_pr__cap_mim_m3_1 w=10 l=10$} $text] \
        [regexp -all -line {^XB[0-9]+ TOPB BOTB sky130_fd_pr__cap_mim_m3_1 w=10 l=10$} $text] \
        [regexp -all -line {^XDUMMY[0-9]+ B B sky130_fd_pr__cap_mim_m3_1 w=10 l=10$} $text] \
        [regexp -all -line {^X} $text] [regexp {m=} $text]
} -result {1 4 4 16 24 0}

test mim_array-2.3 {an unsplit run of odd size needs no pattern} -body {
    lassign [generate mim_array [list kit sky130A {*}$whole] mim_runs] status output
    set text [written mb]
    list $status [regexp -line {^\.subckt mb TOP BOT B$} $text] \
        [regexp -all -line {^XC[0-9]+ TOP BOT sky130_fd_pr__cap_mim_m3_1 w=6 l=6$} $text] \
        [regexp -all -line {^XDUMMY[0-9]+ B B } $text]
} -result {0 1 3 12}

# placement, from the generator's own pattern procedure, read without Magic

proc pattern_of {rows columns} {
    global root
    set channel [open [file join $root layout mim_array.tcl]]
    set text [read $channel]
    close $channel
    if {![regexp {proc mim_array::pattern \{rows columns\} \{.*?\n\}\n} $text body]} {
        error "layout/mim_array.tcl has no mim_array::pattern"
    }
    set child [interp create]
    $child eval {namespace eval mim_array {}}
    $child eval $body
    set result [$child eval [list mim_array::pattern $rows $columns]]
    interp delete $child
    return $result
}

# Counts, centroids and the half turn of one pattern, "" when all hold.
proc pattern_faults {pattern} {
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    set sums {A {0 0 0} B {0 0 0}}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set half [lindex $pattern $row $column]
            lassign [dict get $sums $half] count row_sum column_sum
            dict set sums $half [list [incr count] [expr {$row_sum + $row}] [expr {$column_sum + $column}]]
            set turned [lindex $pattern [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]]
            if {$turned eq $half} {
                return "a half turn keeps $half at row $row, column $column"
            }
        }
    }
    if {[dict get $sums A] ne [dict get $sums B]} {
        return "count and centroid sums differ: [dict get $sums A] against [dict get $sums B]"
    }
    return ""
}

test mim_array-3.1 {every accepted split has equal halves, equal centroids and maps onto itself under a half turn} -body {
    set faults {}
    set accepted 0
    for {set rows 1} {$rows <= 16} {incr rows} {
        for {set columns 1} {$columns <= 16} {incr columns} {
            set pattern [pattern_of $rows $columns]
            if {$pattern eq ""} {
                continue
            }
            incr accepted
            if {[set fault [pattern_faults $pattern]] ne ""} {
                lappend faults "$rows x $columns: $fault"
            }
        }
    }
    list $accepted $faults
} -result {48 {}}

test mim_array-3.2 {the check itself catches column centroids apart} -body {
    pattern_faults {{A A B B} {A A B B}}
} -result {count and centroid sums differ: 4 2 2 against 4 2 10}

test mim_array-3.3 {the check itself catches row centroids apart} -body {
    pattern_faults {{A A A A} {B B B B}}
} -result {count and centroid sums differ: 4 0 6 against 4 4 6}

test mim_array-3.4 {the check itself catches a checkerboard that a half turn maps onto itself} -body {
    pattern_faults {{A B} {B A}}
} -result {a half turn keeps A at row 0, column 0}

test mim_array-3.5 {two rows of four read ABBA over BAAB} -body {
    pattern_of 2 4
} -result {{A B B A} {B A A B}}

test mim_array-3.6 {sizes that no rule fits are refused} -body {
    lmap size {{2 2} {2 6} {3 4} {1 4} {6 6}} {pattern_of {*}$size}
} -result {{} {} {} {} {}}

cleanupTests
