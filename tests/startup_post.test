package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches startup_post.tcl]

# a run.log as the deck prints it, with the ngspice lines around the values
proc log_text {op fast slow {vdd_fast 1.8} {vdd_slow 1.8}} {
    return [join [list \
        "Circuit: * run at tt, 1.8 v, 27 c, res nom, cap nom" \
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000" \
        "idd_op_ma = $op" \
        "vdd_op = 1.8" \
        "idd_1us             =  [expr {-$fast * 1e-3}]" \
        "vdd_1us             =  $vdd_fast" \
        "vbn_1us             =  7.138712e-01" \
        "vcasn_1us           =  9.277449e-01" \
        "idd_1us_ma = $fast" \
        "vdd                                          0" \
        "idd_100us           =  [expr {-$slow * 1e-3}]" \
        "vdd_100us           =  $vdd_slow" \
        "vbn_100us           =  7.138749e-01" \
        "vcasn_100us         =  9.276982e-01" \
        "idd_100us_ma = $slow" \
        "Note: Simulation executed from .control section"] \n]
}

proc figures_of {text} {
    set dir [makeDirectory startup_post_folder]
    set channel [open [file join $dir run.log] w]
    puts -nonewline $channel $text
    close $channel
    return [startup_post::figures $dir]
}

proc ratio_of {text} {
    return [dict get [figures_of $text] current_ratio]
}

# Run the script as signoff does, in the project root with SIGNOFF_DIR set.
proc run_post {log} {
    set dir [makeDirectory startup_post_run]
    file delete -force [file join $dir run.log]
    if {$log ne ""} {
        set channel [open [file join $dir run.log] w]
        puts -nonewline $channel $log
        close $channel
    }
    set saved [pwd]
    cd $::root
    set ::env(SIGNOFF_DIR) $dir
    set status 0
    if {[catch {exec tclsh benches/startup_post.tcl} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "stderr only"}]
    }
    unset ::env(SIGNOFF_DIR)
    cd $saved
    return [list $status $output]
}

# the smaller ramp, in both orders

test startup_post-1.1 "the 1 us ramp is the smaller" -body {
    ratio_of [log_text 4.0 2.0 3.9]
} -result 0.5

test startup_post-1.2 "the 100 us ramp is the smaller" -body {
    ratio_of [log_text 4.0 3.9 2.0]
} -result 0.5

test startup_post-1.3 "each ramp's own ratio" -body {
    set figures [figures_of [log_text 4.0 3.0 1.0]]
    list [dict get $figures ratio_1us] [dict get $figures ratio_100us]
} -result {0.75 0.25}

test startup_post-1.4 "a dead cell reads near zero" -body {
    expr {[ratio_of [log_text 3.38987 5.78208e-05 4.42861e-05]] < 2e-5}
} -result 1

# the row's 0.95 carried exactly

test startup_post-2.1 "a ratio just past 0.95" -body {
    ratio_of [log_text 1.0 0.949999 1.0]
} -result 0.949999

test startup_post-2.2 "a ratio just inside 0.95" -body {
    ratio_of [log_text 1.0 1.0 0.950001]
} -result 0.950001

# VDD at its final value when the current is read

test startup_post-3.1 "VDD 0.9 mV low on the 1 us ramp" -body {
    ratio_of [log_text 4.0 4.0 4.0 1.7991]
} -result 1.0

test startup_post-3.2 "VDD 1.1 mV low on the 1 us ramp" -body {
    ratio_of [log_text 4.0 4.0 4.0 1.7989]
} -returnCodes error -result "VDD is 1.7989 V when the current of the 1us ramp is read, not 1.8 V"

test startup_post-3.3 "VDD still ramping on the 100 us ramp" -body {
    ratio_of [log_text 4.0 4.0 4.0 1.8 0.9]
} -returnCodes error -result "VDD is 0.9 V when the current of the 100us ramp is read, not 1.8 V"

test startup_post-3.4 "no current at the operating point" -body {
    ratio_of [log_text 0 4.0 4.0]
} -returnCodes error -result "the operating point draws 0.0 mA from VDD"

test startup_post-3.5 "a negative operating-point current" -body {
    ratio_of [log_text -3.4 4.0 4.0]
} -returnCodes error -result "the operating point draws -3.4 mA from VDD"

# missing and garbled logs

test startup_post-4.1 "no run.log" -body {
    startup_post::figures [makeDirectory startup_post_empty]
} -returnCodes error -match glob -result "*run.log: no such file"

test startup_post-4.2 "no 100 us current line" -body {
    ratio_of [string map {"idd_100us_ma = 3.9" ""} [log_text 4.0 3.8 3.9]]
} -returnCodes error -match glob -result "*run.log: no idd_100us_ma line"

test startup_post-4.3 "a garbled current" -body {
    ratio_of [string map {"idd_1us_ma = 3.8" "idd_1us_ma = 3.8mA"} [log_text 4.0 3.8 3.9]]
} -returnCodes error -match glob -result "*idd_1us_ma: '3.8mA' is not a number"

test startup_post-4.4 "a current with no value" -body {
    ratio_of [string map {"idd_1us_ma = 3.8" "idd_1us_ma ="} [log_text 4.0 3.8 3.9]]
} -returnCodes error -match glob -result "*idd_1us_ma: '=' is not a number"

test startup_post-4.5 "a current printed twice" -body {
    ratio_of "[log_text 4.0 3.8 3.9]\nidd_op_ma = 4.0\n"
} -returnCodes error -match glob -result "*idd_op_ma is printed twice"

test startup_post-4.6 "an ngspice error" -body {
    ratio_of "[log_text 4.0 3.8 3.9]\nError: measure  idd_100us  (FIND) : out of interval\n"
} -returnCodes error -match glob -result "*ngspice says 'Error: measure  idd_100us  (FIND) : out of interval'"

test startup_post-4.7 "an empty run.log" -body {
    ratio_of ""
} -returnCodes error -match glob -result "*run.log: no idd_op_ma line"

# the script as signoff runs it

test startup_post-5.1 "the script prints the figures" -body {
    run_post [log_text 4.0 3.0 3.9]
} -result [list 0 "current_ratio = 0.75\nratio_1us = 0.75\nratio_100us = 0.975"]

test startup_post-5.2 "the script fails on a garbled log" -body {
    lindex [run_post [string map {"vdd_op = 1.8" "vdd_op = high"} [log_text 4.0 3.0 3.9]]] 0
} -result 1

test startup_post-5.3 "the script fails with no log" -body {
    lindex [run_post ""] 0
} -result 1

# every value the script reads is printed by the deck

test startup_post-6.1 "the deck prints each value" -body {
    set deck [bench_post::read_file [file join $::root benches startup.sp]]
    set missing {}
    foreach name {idd_op_ma vdd_op idd_1us_ma vdd_1us idd_100us_ma vdd_100us} {
        if {![regexp "(echo \"$name = |meas tran $name )" $deck]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test startup_post-6.2 "no deck of the benches or the hand sizing holds a .nodeset or .ic" -body {
    set found {}
    foreach deck [lsort [glob -directory $::root benches/*.sp sizing/*.sp]] {
        if {[regexp -nocase -line {^\s*\.(nodeset|ic)\M} [bench_post::read_file $deck]]} {
            lappend found [file tail $deck]
        }
    }
    set found
} -result {}

cleanupTests
