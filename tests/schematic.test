package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests schematic]
source [file join $root schematic netlist.tcl]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# cell names

test cells-1.1 {a split pair is named by width, length and fingers} -body {
    la_cells::name diff_pair {w 2 l 0.15 fingers 16 dummies 1 source split}
} -result diff_pair_w2_l0p15_f16_split

test cells-1.2 {a mirror name carries both devices and the source option} -body {
    list [la_cells::name cascode_mirror {type nfet w 5 l 1 ref 2 ratio 14 cw 5 cl 0.5 dummies 1 source shared}] \
        [la_cells::name cascode_mirror {type pfet w 6 l 0.5 ref 1 ratio 8 cw 6 cl 0.5 dummies 1 source split}]
} -result {cascode_mirror_n_w5_l1_r2_x14_cw5_cl0p5 cascode_mirror_p_w6_l0p5_r1_x8_cw6_cl0p5_split}

test cells-1.3 {resistor and capacitor arrays keep the primitives' naming} -body {
    list [la_cells::name res_array {w 2.85 l 2.05 segments 3 legs 2}] \
        [la_cells::name mim_array {unit 24 rows 2 columns 4 split halves}] \
        [la_cells::name mim_array {unit 20 rows 2 columns 2 split none}]
} -result {res_array_w2p85_l2p05_s3_k2 mim_array_u24_r2_c4_split mim_array_u20_r2_c2}

test cells-1.4 {a garbled size is refused} -body {
    failure {la_cells::name res_array {w 2.85um l 2 segments 3 legs 2}}
} -result {'2.85um' is not a number}

test cells-1.5 {a part that no primitive draws is refused} -body {
    la_cells::load
    failure {la_cells::cell stage 1 buffer}
} -result {no primitive is known for the stage part 'buffer'}

test cells-1.6 {a stage that the table lacks is refused} -body {
    la_cells::load
    failure {la_cells::cell stage 6 pair}
} -result {the size table has no stage 6 pair}

test cells-1.7 {an entry without a generator parameter is refused} -body {
    set path [write_file [file join $work no_ratio.tcl] [string map {{ref 3 ratio 14} {ref 3}} \
        [sizing::read_text [file join $root layout sizes limiting_amp.tcl]]]]
    set message [failure {la_cells::load $path}]
    la_cells::load
    set message
} -result {stage 5 tail has no ratio}

test cells-1.8 {a missing size table is refused} -body {
    string match "no size table at *nothing.tcl" [failure {la_cells::load [file join $work nothing.tcl]}]
} -cleanup {la_cells::load} -result 1

# A patch of the table moves only the cell of the entry it touches, which
# is how the tail-width fault reaches the schematic.
test cells-2.1 {a quarter of stage three's tail moves its cell alone} -body {
    set text [sizing::read_text [file join $root layout sizes limiting_amp.tcl]]
    set patched [regsub {(\n\s+3 \{.*?tail \{w 5 l 0\.5 ref 1 ratio )12} $text {\13}]
    set path [write_file [file join $work quarter.tcl] $patched]
    set before [lmap stage {2 3} {la_cells::cell stage $stage tail}]
    la_cells::load $path
    set after [lmap stage {2 3} {la_cells::cell stage $stage tail}]
    la_cells::load
    list $before $after
} -result {{cascode_mirror_n_w5_l0p5_r1_x12_cw5_cl0p5 cascode_mirror_n_w5_l0p5_r1_x12_cw5_cl0p5} {cascode_mirror_n_w5_l0p5_r1_x12_cw5_cl0p5 cascode_mirror_n_w5_l0p5_r1_x3_cw5_cl0p5}}

test cells-2.2 {every cell of the block has one generator and a unique name} -body {
    set names [lmap cell [la_cells::all] {lindex $cell 0}]
    list [expr {[llength $names] > 20}] [expr {[llength $names] == [llength [lsort -unique $names]]}]
} -result {1 1}

test cells-2.3 {the make include lists every cell with its generator and parameters} -body {
    set text [la_cells::makefile]
    set first [lindex [la_cells::all] 0]
    list [string match "LA_CELLS := [lindex $first 0] *" $text] \
        [string match "*\nGEN_[lindex $first 0] := [lindex $first 1]\n*" $text] \
        [string match "*\nPARAMS_[lindex $first 0] := [lindex $first 2]\n*" $text]
} -result {1 1 1}

# netlist checks on written text

set cells {diff_pair_x {D1 D2 G1 G2 S1 S2 B} res_array_x {P1 N1 P2 N2 B}}
set good {
.subckt limiting_amp INP INN OUTP OUTN VDD VSS VSUB
xs1 INP INN OUTP OUTN VDD VSS la_stage1
.ends
.subckt la_stage1 INP INN OUTP OUTN VDD VSS
xpair OUTN OUTP INP INN S1 S2 VSS diff_pair_x
xload VDD OUTP VDD OUTN VSS res_array_x
.ends
.subckt la_stage VDD VSS
xpair a b c d e f g
.ends
}

test schematic-netlist-1.1 {the top reaches its stage and the stage's cells, and not the unused copy} -body {
    la_netlist::check [la_netlist::subckts $good] $cells
} -result {{limiting_amp la_stage1} {diff_pair_x res_array_x}}

test schematic-netlist-1.2 {an ideal resistor in the block is refused} -body {
    failure {la_netlist::check [la_netlist::subckts [string map {{xload VDD} {R1 VDD OUTP 1k
xload VDD}} $good]] $cells}
} -result {la_stage1: 'R1 VDD OUTP 1k' is not a subcircuit call}

test schematic-netlist-1.3 {a failed tcleval is refused} -body {
    failure {la_netlist::check [la_netlist::subckts [string map {{VSS res_array_x} {VSS ?}} $good]] $cells}
} -result {la_stage1: a tcleval() failed in 'xload VDD OUTP VDD OUTN VSS ?'}

test schematic-netlist-1.4 {a cell that the table does not give is refused} -body {
    failure {la_netlist::check [la_netlist::subckts [string map {res_array_x res_array_y} $good]] $cells}
} -result {la_stage1: 'res_array_y' is neither a subcircuit of the schematic nor a cell of the size table}

test schematic-netlist-1.5 {a call with one node short is refused} -body {
    failure {la_netlist::check [la_netlist::subckts [string map {{OUTN VSS res_array_x} {OUTN res_array_x}} $good]] $cells}
} -result {la_stage1: 'xload VDD OUTP VDD OUTN res_array_x' has 4 nodes, res_array_x has 5 ports}

test schematic-netlist-1.6 {a top with its ports in another order is refused} -body {
    failure {la_netlist::check [la_netlist::subckts [string map {{OUTP OUTN VDD VSS VSUB} {OUTN OUTP VDD VSS VSUB}} $good]] $cells}
} -result {limiting_amp has the ports INP INN OUTN OUTP VDD VSS VSUB, not INP INN OUTP OUTN VDD VSS VSUB}

test schematic-netlist-1.7 {a subcircuit with a parameter is refused} -body {
    failure {la_netlist::subckts ".subckt la_stage1 A B stage=1\n.ends\n"}
} -result {line 1: la_stage1 has a parameter 'stage=1'}

test schematic-netlist-1.8 {an unclosed subcircuit is refused} -body {
    failure {la_netlist::subckts ".subckt la_stage1 A B\nxa A B c\n"}
} -result {la_stage1 has no .ends}

test schematic-netlist-1.9 {a missing symbol is refused} -body {
    failure {la_netlist::missing "x1 a b sub\n*  x9 -  nosuch  IS MISSING !!!!\n"}
} -result {a symbol is missing: x9 -  nosuch  IS MISSING !!!!}

# the parts view, from made-up extractions of the two cells

set extractions [file join $work extracted]
set extracted_pair {* diff_pair_x, extracted
.subckt diff_pair_x D1 D2 G1 G2 S1 S2 B
X0 D1__t0 G1 S1 B sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 D2 G2 S2 B sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Rw0 D1 D1__t0 97.04
C0 D1 D2 3.5e-15
.ends diff_pair_x
}
set extracted_load {* res_array_x, extracted
.subckt res_array_x P1 N1 P2 N2 B
X0 P1 N1 B sky130_fd_pr__res_high_po_2p85 l=2
X1 P2 N2 B sky130_fd_pr__res_high_po_2p85 l=2
C0 P1 B 1.1e-15
.ends res_array_x
}

proc extract {pair load} {
    global extractions
    file delete -force $extractions
    file mkdir $extractions
    foreach {cell text} [list diff_pair_x $pair res_array_x $load] {
        if {$text ne "none"} {
            write_file [file join $extractions $cell.spice] $text
        }
    }
}

proc parts {} {
    global good cells extractions
    set blocks [la_netlist::subckts $good]
    lassign [la_netlist::check $blocks $cells] reached used
    set texts [la_netlist::extracted $extractions $cells $used]
    return [la_netlist::compose "* parts" $blocks $reached $used $texts]
}

test parts-1.1 {the extracted cells follow the schematic's own subcircuits unchanged} -body {
    extract $extracted_pair $extracted_load
    set text [parts]
    set written [la_netlist::subckts $text]
    set own [la_netlist::subckts $good]
    list [lindex [split $text \n] 0] [dict keys $written] \
        [expr {[dict get $written limiting_amp] eq [dict get $own limiting_amp]}] \
        [expr {[dict get $written la_stage1] eq [dict get $own la_stage1]}] \
        [string match "*\n$extracted_pair\n$extracted_load" $text]
} -result {{* parts} {limiting_amp la_stage1 diff_pair_x res_array_x} 1 1 1}

test parts-1.2 {an extraction with its ports in another order is refused} -body {
    extract [string map {{G1 G2 S1 S2 B} {G2 G1 S1 S2 B}} $extracted_pair] $extracted_load
    string map [list $extractions EXTRACTED] [failure parts]
} -result {EXTRACTED/diff_pair_x.spice gives diff_pair_x the ports D1 D2 G2 G1 S1 S2 B, not the generator's D1 D2 G1 G2 S1 S2 B}

test parts-1.3 {a missing extraction is refused} -body {
    extract $extracted_pair none
    string map [list $extractions EXTRACTED] [failure parts]
} -result {no extracted netlist of res_array_x at EXTRACTED/res_array_x.spice}

test parts-1.4 {an empty extraction is refused} -body {
    extract $extracted_pair ""
    string map [list $extractions EXTRACTED] [failure parts]
} -result {the extracted netlist EXTRACTED/res_array_x.spice is empty}

test parts-1.5 {an extraction that defines two subcircuits is refused} -body {
    extract $extracted_pair "$extracted_load\n.subckt res_array_x_seg A B\nR0 A B 100\n.ends\n"
    string map [list $extractions EXTRACTED] [failure parts]
} -result {EXTRACTED/res_array_x.spice defines res_array_x, res_array_x_seg, not res_array_x alone}

test parts-1.6 {an extraction under the wrong name is refused} -body {
    extract $extracted_pair [string map {res_array_x res_array_y} $extracted_load]
    string map [list $extractions EXTRACTED] [failure parts]
} -result {EXTRACTED/res_array_x.spice defines res_array_y, not res_array_x alone}

# the netlist that make writes from the schematic

set built [file join $root build spice limiting_amp.spice]

test schematic-built-1.1 {the block netlist holds the top, its hierarchy and every cell once} -body {
    set blocks [la_netlist::subckts [sizing::read_text $built]]
    set cells [lmap cell [la_cells::all] {lindex $cell 0}]
    set missing [lmap cell $cells {expr {[dict exists $blocks $cell] ? [continue] : $cell}}]
    list [lindex [dict get $blocks limiting_amp] 0] \
        [lsort [lmap name [dict keys $blocks] {expr {[string match la_* $name] ? $name : [continue]}}]] $missing
} -result {{INP INN OUTP OUTN VDD VSS VSUB} {la_bias la_loop la_stage1 la_stage2 la_stage3 la_stage4 la_stage5} {}}

test schematic-built-1.2 {every stage calls the cells of its own table entries} -body {
    set blocks [la_netlist::subckts [sizing::read_text $built]]
    set wrong {}
    foreach stage {1 2 3 4 5} {
        foreach line [lindex [dict get $blocks la_stage$stage] 1] {
            set part [dict get {xpair pair xload load xrs rs xcs cs xcnp cn xcnn cn xt1 tail xt2 tail} [lindex $line 0]]
            if {[lindex $line end] ne [la_cells::cell stage $stage $part]} {
                lappend wrong "stage $stage $part"
            }
        }
    }
    set wrong
} -result {}

test schematic-built-1.3 {no element in the block or its cells is ideal} -body {
    set ideal {}
    foreach line [split [sizing::read_text $built] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {[*.]*} $line]} {
            continue
        }
        if {![string match -nocase x* $line]} {
            lappend ideal $line
        }
    }
    set ideal
} -result {}

test schematic-built-1.4 {C_S runs in anti-parallel and each gate is neutralised to the other side} -body {
    set blocks [la_netlist::subckts [sizing::read_text $built]]
    set wrong {}
    foreach stage {1 2 3 4 5} {
        foreach line [lindex [dict get $blocks la_stage$stage] 1] {
            set name [lindex $line 0]
            set expected [dict get {xpair - xload - xrs - xt1 - xt2 - xcs {S1 S2 S2 S1 VSS}
                xcnp {INP OUTP VSS} xcnn {INN OUTN VSS}} $name]
            if {$expected ne "-" && [lrange $line 1 end-1] ne $expected} {
                lappend wrong "stage $stage $name"
            }
        }
    }
    set wrong
} -result {}

set parts_built [file join $root build spice limiting_amp_parts.spice]

test schematic-built-2.1 {the parts view keeps the block netlist's hierarchy and replaces every cell} -body {
    set text [sizing::read_text $parts_built]
    set parts [la_netlist::subckts $text]
    set block [la_netlist::subckts [sizing::read_text $built]]
    set cells [lmap cell [la_cells::all] {lindex $cell 0}]
    set changed [lmap name [dict keys $block] {expr {$name in $cells || [dict get $parts $name] eq [dict get $block $name] ? [continue] : $name}}]
    set drawn [lmap cell $cells {expr {[dict get $parts $cell] eq [dict get $block $cell] ? $cell : [continue]}}]
    list [expr {[lindex [split $text \n] 0] eq "* limiting_amp parts view: generated by schematic/netlist.tcl from schematic/limiting_amp.sch, with the extracted cells of build/extracted"}] \
        [expr {[lsort [dict keys $parts]] eq [lsort [dict keys $block]]}] $changed $drawn
} -result {1 1 {} {}}

cleanupTests
