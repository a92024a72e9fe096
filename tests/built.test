package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build built_test]

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The cells that primitives.mk draws, which the library's list must name.
set library [lsort [lmap {line cell} [regexp -all -inline -line {^GEN_(\w+) :=} \
    [contents [file join $root layout sizes primitives.mk]]] {set cell}]]
# one of them is a library cell too
set amplifier {diff_pair_w2_l0p15_f8_split res_array_w2p85_l1p95_s3_k2 mim_array_u20_r2_c2}
set cells [lsort -unique [concat $library $amplifier]]

# A build folder in which every file is present, with a copy of the
# project's configuration.
proc fill {} {
    global root work cells amplifier
    file delete -force $work
    file mkdir [file join $work signoff]
    file copy [file join $root signoff primitives.toml] [file join $work signoff]
    write [file join $work build limiting_amp_cells.mk] "LA_CELLS := $amplifier\n\nGEN_x := diff_pair\n"
    foreach cell $cells {
        write [file join $work build gds $cell.gds] "GDS of $cell\n"
    }
    write [file join $work build spice limiting_amp.spice] "* limiting_amp\n"
    write [file join $work signoff limiting_amp_cells.toml] \
        "kind = \"analog\"\n\n\[library\]\ncells = \[\"[join [lreverse $amplifier] {", "}]\"\]\n"
    set parts "* limiting_amp parts view\n"
    foreach cell $amplifier {
        append parts "\n.subckt $cell A B\nR1 A B 10\n.ends $cell\n"
    }
    write [file join $work build spice limiting_amp_parts.spice] $parts
}

proc edit_toml {from to {file primitives.toml}} {
    global work
    set path [file join $work signoff $file]
    set text [contents $path]
    if {![regsub -- $from $text $to text]} {
        error "no '$from' in the copied configuration"
    }
    write $path $text
}

# Returns the exit status and the lines printed.
proc check {} {
    global root work
    set status [catch {exec tclsh [file join $root tests built.tcl] $work 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status $lines]
}

test built-1.1 {every file present passes} -setup fill -body {
    check
} -result [list 0 [list "built: [llength $cells] GDS files of both configurations, build/spice/limiting_amp.spice and the parts view"]]

test built-1.2 {a library GDS missing fails and is named} -setup fill -body {
    file delete [file join $work build gds guard_ring_dnw_w20_h20_nfet.gds]
    check
} -result {1 {{built: missing: build/gds/guard_ring_dnw_w20_h20_nfet.gds}}}

test built-1.3 {an amplifier GDS missing fails and is named} -setup fill -body {
    file delete [file join $work build gds res_array_w2p85_l1p95_s3_k2.gds]
    check
} -result {1 {{built: missing: build/gds/res_array_w2p85_l1p95_s3_k2.gds}}}

test built-1.4 {an empty GDS fails} -setup fill -body {
    write [file join $work build gds diff_pair_w2_f4.gds] ""
    check
} -result {1 {{built: empty: build/gds/diff_pair_w2_f4.gds}}}

test built-1.5 {a missing netlist fails} -setup fill -body {
    file delete [file join $work build spice limiting_amp.spice]
    check
} -result {1 {{built: missing: build/spice/limiting_amp.spice}}}

test built-2.1 {an unquoted name in the cells list fails} -setup fill -body {
    edit_toml {"diff_pair_w2_f8_split"} diff_pair_w2_f8_split
    lassign [check] status lines
    list $status [regexp {cells list of \S+ cannot be read at: diff_pair_w2_f8_split} [join $lines]]
} -result {1 1}

test built-2.2 {a missing comma in the cells list fails} -setup fill -body {
    edit_toml {"diff_pair_w2_f4",} {"diff_pair_w2_f4"}
    lassign [check] status lines
    list $status [regexp {lacks a comma before: "diff_pair_w2_f8_split"} [join $lines]]
} -result {1 1}

test built-2.3 {an empty cells list fails} -setup fill -body {
    edit_toml {cells = \[[^\]]*\]} {cells = []}
    lassign [check] status lines
    list $status [regexp {cells list of \S+ lists no cell} [join $lines]]
} -result {1 1}

test built-2.4 {an unclosed cells list fails} -setup fill -body {
    edit_toml {"guard_ring_dnw_w40_h40_nfet",\s*\]} {"guard_ring_dnw_w40_h40_nfet",}
    lindex [check] 0
} -result 1

test built-2.5 {a configuration with no cells list fails} -setup fill -body {
    edit_toml {cells = \[[^\]]*\]} {}
    lassign [check] status lines
    list $status [regexp {has no cells list in its \[library\] table} [join $lines]]
} -result {1 1}

test built-3.1 {a missing make include fails} -setup fill -body {
    file delete [file join $work build limiting_amp_cells.mk]
    lassign [check] status lines
    list $status [regexp {limiting_amp_cells\.mk is missing} [join $lines]]
} -result {1 1}

test built-3.2 {an empty LA_CELLS fails} -setup fill -body {
    write [file join $work build limiting_amp_cells.mk] "LA_CELLS := \n"
    lassign [check] status lines
    list $status [regexp {LA_CELLS of \S+ lists no cell} [join $lines]]
} -result {1 1}

# the parts view and the configuration that extracts its cells

test built-4.1 {a missing parts view fails} -setup fill -body {
    file delete [file join $work build spice limiting_amp_parts.spice]
    check
} -result {1 {{built: missing: build/spice/limiting_amp_parts.spice}}}

test built-4.2 {a parts view that defines a cell twice or not at all fails} -setup fill -body {
    set path [file join $work build spice limiting_amp_parts.spice]
    set text [string map {mim_array_u20_r2_c2 res_array_w2p85_l1p95_s3_k2} [contents $path]]
    write $path $text
    check
} -result {1 {{built: limiting_amp_parts.spice defines res_array_w2p85_l1p95_s3_k2 2 times, not once} {built: limiting_amp_parts.spice defines mim_array_u20_r2_c2 0 times, not once}}}

test built-4.3 {a configuration that lacks an LA cell fails} -setup fill -body {
    edit_toml {"mim_array_u20_r2_c2", } {} limiting_amp_cells.toml
    check
} -result {1 {{built: signoff/limiting_amp_cells.toml lacks mim_array_u20_r2_c2}}}

test built-4.4 {a configuration with a cell beyond LA_CELLS fails} -setup fill -body {
    edit_toml {"mim_array_u20_r2_c2"} {"mim_array_u20_r2_c2", "diff_pair_w2_f4"} limiting_amp_cells.toml
    check
} -result {1 {{built: signoff/limiting_amp_cells.toml lists diff_pair_w2_f4, which is not an LA cell}}}

test built-4.5 {a missing configuration fails} -setup fill -body {
    file delete [file join $work signoff limiting_amp_cells.toml]
    lassign [check] status lines
    list $status [regexp {limiting_amp_cells\.toml is missing} [join $lines]]
} -result {1 1}

# the comparison of the two lists on its own

source [file join $root tests built.tcl]

test compare-1.1 {the same cells in another order agree} -body {
    built::compare_cells {c a b} {a b c} list
} -result {}

test compare-1.2 {a missing cell is named} -body {
    built::compare_cells {a c} {a b c} list
} -result {{list lacks b}}

test compare-1.3 {an extra cell is named} -body {
    built::compare_cells {a b c d} {a b c} list
} -result {{list lists d, which is not an LA cell}}

test compare-1.4 {a cell listed twice is named} -body {
    built::compare_cells {a b c a} {a b c} list
} -result {{list lists a 2 times}}

file delete -force $work
cleanupTests
