package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests misses.tcl]
foreach file {spice netlist cut degeneration} {
    source [file join $root sizing $file.tcl]
}

# logs whose figures agree with the hand formulas

proc exact_figures {} {
    set figures [dict create gm 2.4e-3 gmbs 2.6e-4 gds 1.4e-4 id 1.8e-4 rs 310 vs 0.55 rd 2200 \
        cp 66e-15 gp 2.8e-3 cs_f 250e-15 gm_tied 2.4e-3 bw_flat 1.6e9 cmatch 300e-15 \
        a_flat 4.0 a_match 3.0]
    set factor [degeneration::factor [degeneration::source_gm $figures] 310]
    dict set figures d_low $factor
    dict set figures gm_low [expr {2.4e-3 / $factor}]
    dict set figures f_mid [expr {[degeneration::zero 310 250e-15] * sqrt($factor)}]
    dict set figures bw_match [expr {1.6e9 * [degeneration::bandwidth_gain $factor 1.4e-4 2200]}]
    return $figures
}

proc log_of {figures} {
    set text "\nCircuit: one capacitively degenerated gain stage\n\n"
    dict for {name value} $figures {
        append text [format "%-20s=  %s\n" $name $value]
    }
    return "${text}Note: Simulation executed from .control section\n"
}

proc verdict {rows name} {
    foreach row $rows {
        if {[string match "$name,*" [dict get $row name]]} {
            return [dict get $row verdict]
        }
    }
    error "no row named '$name'"
}

proc rows_of {figures} {
    return [degeneration::compare [degeneration::figures [log_of $figures]] tt 250e-15]
}

# one measured figure scaled, and the verdict of one row
proc scaled {name figure factor} {
    set figures [exact_figures]
    dict set figures $figure [expr {[dict get $figures $figure] * $factor}]
    return [verdict [rows_of $figures] $name]
}

set checks [list \
    "D = 1 + (g_m + g_mb + g_ds) R_S / 2" d_low factor_tolerance \
    "G_m at 1 MHz = g_m / D" gm_low transconductance_tolerance \
    "sqrt(f_z f_p) = f_z sqrt(D)" f_mid midpoint_tolerance \
    "bandwidth gain with R_S C_S = R_D C_L" bw_match bandwidth_tolerance \
    "C_S by the kit formula" cs_f capacitance_tolerance]

# hand formulas

test formula-factor {g_m = 4 mS and R_S = 250 Ohm give D = 1.5} -body {
    degeneration::factor 4e-3 250
} -result 1.5

test formula-zero {R_S = 250 Ohm and C_S = 200 fF put the zero at 3.183 GHz} -body {
    expr {abs([degeneration::zero 250 200e-15] - 3.1831e9) < 1e5}
} -result 1

test formula-pole {the pole sits D above the zero} -body {
    expr {abs([degeneration::pole 4e-3 250 200e-15] / [degeneration::zero 250 200e-15] - 1.5) < 1e-12}
} -result 1

test formula-midpoint {the midpoint is f_z sqrt(D)} -body {
    expr {abs([degeneration::midpoint 4e-3 250 200e-15] - 3.1831e9 * sqrt(1.5)) < 1e5}
} -result 1

test formula-low {G_m at low frequency is g_m / D} -body {
    expr {abs([degeneration::low_transconductance 4e-3 250] - 4e-3 / 1.5) < 1e-15}
} -result 1

test degeneration-formula-bandwidth {the bandwidth gain with g_ds R_D = 0.2} -body {
    expr {abs([degeneration::bandwidth_gain 1.5 1e-4 2000] - 1.7 / 1.2) < 1e-12}
} -result 1

test formula-bandwidth-large-ro {the bandwidth gain tends to D as r_o grows} -body {
    expr {abs([degeneration::bandwidth_gain 1.5 1e-12 2000] - 1.5) < 1e-6}
} -result 1

test formula-mim {one 10 um MiM unit by the kit's nominal model} -body {
    expr {abs([degeneration::mim 10 1] - 2e-15 * 10.15 * 10.15) < 1e-20}
} -result 1

test formula-mim-count {four units} -body {
    expr {abs([degeneration::mim 13 4] - 4 * [degeneration::mim 13 1]) < 1e-20}
} -result 1

# refused inputs

test refuse-gm-zero {g_m of zero} -body {
    degeneration::factor 0 250
} -returnCodes error -match glob -result {*not positive*}

test refuse-rs-negative {a negative R_S} -body {
    degeneration::zero -250 200e-15
} -returnCodes error -match glob -result {*not positive*}

test refuse-cs-word {C_S not a number} -body {
    degeneration::zero 250 200f
} -returnCodes error -match glob -result {*not a number*}

test refuse-gm-nan {g_m is nan} -body {
    degeneration::factor nan 250
} -returnCodes error -match glob -result {*not a number*}

test refuse-rd-empty {R_D empty} -body {
    degeneration::bandwidth_gain 1.5 1e-4 {}
} -returnCodes error -match glob -result {*not a number*}

test refuse-mim-unit {a MiM unit of zero} -body {
    degeneration::mim 0 1
} -returnCodes error -match glob -result {*not positive*}

# netlists

set stage_text ".subckt la_stage3 INP INN OUTP OUTN VDD VSS VBN VCASN\nXa1 OUTN INP S1 VSS m\nXrs1_r1 S1 S2 VSS r\nXcsa1 S1 S2 c\nXcsb1 S2 S1 c\n.ends la_stage3\n"

test variant-tied {the tied stage keeps R_S and C_S and shorts the sources} -body {
    degeneration::variant $stage_text tied {{Vtie S1 S2 0}}
} -result ".subckt la_stage3_tied INP INN OUTP OUTN VDD VSS VBN VCASN\nXa1 OUTN INP S1 VSS m\nXrs1_r1 S1 S2 VSS r\nXcsa1 S1 S2 c\nXcsb1 S2 S1 c\nVtie S1 S2 0\n.ends la_stage3_tied\n"

test variant-matched {the matched stage swaps C_S for a capacitor} -body {
    degeneration::variant $stage_text matched {{Cmatch S1 S2 1p}} $degeneration::cs_lines
} -result ".subckt la_stage3_matched INP INN OUTP OUTN VDD VSS VBN VCASN\nXa1 OUTN INP S1 VSS m\nXrs1_r1 S1 S2 VSS r\nCmatch S1 S2 1p\n.ends la_stage3_matched\n"

test variant-bare {the bare stage has no R_S or C_S and brings out S1} -body {
    degeneration::variant $stage_text bare {} $degeneration::rs_cs_lines S1
} -result ".subckt la_stage3_bare INP INN OUTP OUTN VDD VSS VBN VCASN S1\nXa1 OUTN INP S1 VSS m\n.ends la_stage3_bare\n"

test variant-table {on the table's stage the matched variant has no C_S half and the bare one no R_S either} -body {
    set text [degeneration::netlist [sizing::table [file join $root layout sizes limiting_amp.tcl]] 3]
    list [regexp -all -line {^Xcs[ab]\d+ } [lindex [regexp -inline {\.subckt la_stage3_matched .*?\.ends la_stage3_matched} $text] 0]] \
        [regexp -all -line {^X(cs[ab]|rs)\d+} [lindex [regexp -inline {\.subckt la_stage3_bare .*?\.ends la_stage3_bare} $text] 0]] \
        [regexp -all -line {^Xcs[ab]\d+ } [lindex [regexp -inline {\.subckt la_stage3 .*?\.ends la_stage3\n} $text] 0]]
} -result {0 0 8}

test variant-no-subckt {a netlist without .subckt} -body {
    degeneration::variant "Xa1 a b c d m\n.ends la_stage3\n" tied {}
} -returnCodes error -match glob -result {*no .subckt*}

test variant-no-ends {a netlist cut short} -body {
    degeneration::variant ".subckt la_stage3 A B\nXa1 a b c d m\n" tied {}
} -returnCodes error -match glob -result {*does not end*}

set table [sizing::table [file join $root layout sizes limiting_amp.tcl]]

test netlist-parts {the deck's subcircuits from the table} -body {
    set text [degeneration::netlist $table $degeneration::stage]
    set index $degeneration::stage
    lmap name [list la_stage$index la_stage${index}_tied la_stage${index}_matched \
            la_stage${index}_bare la_stage[expr {$index + 1}] degeneration_rs degeneration_cs] {
        regexp -line "^\\.subckt $name " $text
    }
} -result {1 1 1 1 1 1 1}

test netlist-last-stage {the last stage has no next stage to load it} -body {
    degeneration::netlist $table 5
} -returnCodes error -match glob -result {*next stage*}

test degeneration-deck-fields {every field of the deck is filled} -body {
    set cut [dict create vbn 0.75 vcasn 1.0 out_cm_2 1.4 source_3 0.55]
    regexp {\{\{} [degeneration::deck $table tt $cut]
} -result 0

test degeneration-deck-missing-cut {a cut without the source voltage} -body {
    degeneration::deck $table tt [dict create vbn 0.75 vcasn 1.0 out_cm_2 1.4]
} -returnCodes error -match glob -result {*source_3*}

# comparisons on logs from the formulas

test degeneration-log-exact {every comparison passes on the formulas' own values} -body {
    lsort -unique [lmap row [rows_of [exact_figures]] {
        expr {[dict exists $row hand] ? [dict get $row verdict] : [continue]}
    }]
} -result pass

test log-rows {five comparisons and twelve figures at tt} -body {
    set rows [rows_of [exact_figures]]
    list [llength [lmap row $rows {expr {[dict exists $row hand] ? 1 : [continue]}}]] \
        [llength [lmap row $rows {expr {[dict get $row verdict] eq "reported" ? 1 : [continue]}}]]
} -result {5 12}

test log-no-nominal {no kit-formula row away from tt} -body {
    set rows [degeneration::compare [degeneration::figures [log_of [exact_figures]]] ff_hot]
    llength [lmap row $rows {expr {[dict exists $row hand] ? 1 : [continue]}}]
} -result 4

test degeneration-log-missing {a log without one figure} -body {
    set figures [exact_figures]
    dict unset figures f_mid
    degeneration::figures [log_of $figures]
} -returnCodes error -match glob -result {no value of f_mid*}

test degeneration-log-garbled {a figure cut short} -body {
    set figures [exact_figures]
    dict set figures d_low 1.43e+
    degeneration::figures [log_of $figures]
} -returnCodes error -match glob -result {*not a number*}

test degeneration-log-nan {a figure printed as nan} -body {
    set figures [exact_figures]
    dict set figures bw_match nan
    degeneration::figures [log_of $figures]
} -returnCodes error -match glob -result {*not a number*}

test degeneration-log-repeated {a figure printed twice} -body {
    degeneration::figures "[log_of [exact_figures]]\ngm_low = 1.7e-3\n"
} -returnCodes error -match glob -result {*more than once*}

test log-negative {a negative C_S set for the match} -body {
    set figures [exact_figures]
    dict set figures cmatch -2e-14
    degeneration::figures [log_of $figures]
} -returnCodes error -match glob -result {*not positive*}

test degeneration-log-empty {an empty log} -body {
    degeneration::figures {}
} -returnCodes error -match glob -result {no value of gm *}

# tolerances: just inside and just past on each side, a factor of two, a swapped sign

foreach {name figure tolerance} $checks {
    set label [string trim [regsub -all {[^a-z0-9]+} [string tolower $figure] -] -]
    foreach {case share expected} {inside-high 0.98 pass inside-low -0.98 pass past-high 1.02 miss
            past-low -1.02 miss} {
        test tolerance-$label-$case "$name, $case" -body {
            scaled $name $figure [expr {1 + $share * [set degeneration::$tolerance]}]
        } -result $expected
    }
    test tolerance-$label-double "$name, a factor of two" -body {
        list [scaled $name $figure 2] [scaled $name $figure 0.5]
    } -result {miss miss}
    test tolerance-$label-sign "$name, a swapped sign" -body {
        set row [lsearch -inline -glob [lmap row [rows_of [exact_figures]] {
            expr {[dict exists $row hand] ? $row : [continue]}}] "*$name*"]
        dict get [sizing::compare $name [expr {-[dict get $row hand]}] [dict get $row ngspice] \
            [set degeneration::$tolerance]] verdict
    } -result miss
}

test tolerance-half-circuit {D with R_S taken whole, the half-circuit slip} -body {
    set figures [exact_figures]
    dict set figures d_low [expr {1 + [degeneration::source_gm $figures] * [dict get $figures rs]}]
    verdict [rows_of $figures] "D = 1 + (g_m + g_mb + g_ds) R_S / 2"
} -result miss

test tolerance-body-effect {D with g_m alone against a stage with body effect} -body {
    set figures [exact_figures]
    dict set figures gmbs 1e-12
    dict set figures gds 1e-12
    dict set figures d_low [dict get [exact_figures] d_low]
    verdict [rows_of $figures] "D = 1 + (g_m + g_mb + g_ds) R_S / 2"
} -result miss

# the stage in ngspice at every corner of the comparison

set folder [file join $root build hand degeneration test]
set run_status [catch {degeneration::rows $table $folder} run_rows]

proc simulated {name} {
    if {$::run_status} {
        error "the degeneration run failed: $::run_rows"
    }
    foreach row $::run_rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row named '$name'"
}

test degeneration-simulation-runs {ngspice runs the cut and the stage deck at every corner} -body {
    if {$run_status} {
        error $run_rows
    }
    llength $run_rows
} -match glob -result {[0-9]*}

foreach corner $degeneration::corners {
    foreach {name figure tolerance} $checks {
        if {$figure eq "cs_f" && $corner ne "tt"} {
            continue
        }
        set label [string trim [regsub -all {[^a-z0-9]+} [string tolower $figure] -] -]
        test simulation-$label-$corner "$name on the ngspice run at $corner" -body {
            misses::compared simulation-$label-$corner [simulated "$name, stage $degeneration::stage, $corner"]
        } -result pass
    }
}

cleanupTests
