package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing startup_check.tcl]
set work [file join $root build hand startup_check_test]
file mkdir $work

set bias_lines {
.subckt la_bias VDD VSS VBN VCASN VCASP
xstart VDD START_MID START_MID VBN VSS res_array_w0p35_l50_s8_k2
xkick KICK VDD VCASN KICK VSS VCASN VSS diff_pair_w1_l1_f2_split
xkload VDD KICK_MID KICK_MID KICK VSS res_array_w0p35_l50_s8_k2
.ends la_bias
}

# comparison

test startup_check-1.1 "two running readings 0.9 % apart" -body {
    dict get [startup_check::compare case 1.009 1.0] verdict
} -result pass

test startup_check-1.2 "two running readings 1.1 % apart, bench high" -body {
    dict get [startup_check::compare case 1.011 1.0] verdict
} -result miss

test startup_check-1.3 "two running readings 1.1 % apart, bench low" -body {
    dict get [startup_check::compare case 1.0 1.011] verdict
} -result miss

test startup_check-1.4 "a reading half the other" -body {
    dict get [startup_check::compare case 0.5 1.0] verdict
} -result miss

test startup_check-1.5 "dead by the bench, running by the own deck" -body {
    dict get [startup_check::compare case 1e-5 1.0] verdict
} -result miss

test startup_check-1.6 "running by the bench, dead by the own deck" -body {
    dict get [startup_check::compare case 1.0 1e-5] verdict
} -result miss

test startup_check-1.7 "both dead" -body {
    dict get [startup_check::compare case 1.7e-5 1.8e-5] verdict
} -result pass

test startup_check-1.8 "one reading just at the dead bound" -body {
    dict get [startup_check::compare case 0.05 0.049] verdict
} -result miss

test startup_check-1.9 "a garbled reading fails" -body {
    startup_check::compare case nan 1.0
} -returnCodes error -match glob -result "*not a number*"

# the dead copy

test startup_check-2.1 "the kick's two lines leave the netlist" -body {
    startup_check::dead_netlist $bias_lines
} -result {
.subckt la_bias VDD VSS VBN VCASN VCASP
xstart VDD START_MID START_MID VBN VSS res_array_w0p35_l50_s8_k2
.ends la_bias
}

test startup_check-2.2 "a netlist without the kick fails" -body {
    startup_check::dead_netlist [startup_check::dead_netlist $bias_lines]
} -returnCodes error -result "the netlist holds 0 lines of xkick, not one"

test startup_check-2.3 "a netlist with the kick twice fails" -body {
    startup_check::dead_netlist "$bias_lines\nxkload VDD A A B VSS res\n"
} -returnCodes error -result "the netlist holds 2 lines of xkload, not one"

# the own deck's log

test startup_check-3.1 "the own ratio" -body {
    startup_check::own_ratio "own_op_a = 3.4e-3\nown_end_a = 1.7e-3\n"
} -result 0.5

test startup_check-3.2 "no current at the own operating point" -body {
    startup_check::own_ratio "own_op_a = 0\nown_end_a = 1.7e-3\n"
} -returnCodes error -result "the own deck's operating point draws 0.0 A"

test startup_check-3.3 "a missing end current" -body {
    startup_check::own_ratio "own_op_a = 3.4e-3\n"
} -returnCodes error -result "no value of own_end_a in the log"

test startup_check-3.4 "the decks hold no .nodeset or .ic" -body {
    set netlist [file join $work none.spice]
    list [regexp -nocase -line {^\s*\.(nodeset|ic)\M} [startup_check::own_deck tt $netlist]] \
        [regexp -nocase -line {^\s*\.(nodeset|ic)\M} [startup_check::bench_deck tt $netlist]]
} -result {0 0}

# the second simulation at tt, running and dead

test startup_check-4.1 "bench and own deck agree at tt, running and dead" -body {
    lmap row [startup_check::measure tt $work] {
        list [string trim [lindex [split [dict get $row name] ,] 1]] [dict get $row verdict]
    }
} -result {{running pass} {dead pass}}

cleanupTests
