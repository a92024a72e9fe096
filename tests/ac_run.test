package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches ac_run.tcl]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set scratch [file join [temporaryDirectory] ac_run]
file delete -force $scratch
set header [write [file join $scratch header.spice] "* corner header\n.param vdd=1.8\n"]
set netlist [write [file join $scratch cells.spice] ".subckt divider a b\nR1 a b 1k\n.ends divider\n"]

# tiny decks in place of the bench's, each telling which it is
set decks [file join $scratch decks]
foreach name {ac ac_noise ac_psrr} {
    write [file join $decks $name.sp] "$name: test deck\n\nX1 a 0 divider\nV1 a 0 {vdd}\n.control\nop\necho \"which = $name\"\n.endc\n.end\n"
}
write [file join $decks broken.sp] "broken: test deck\n\nX1 a 0 nosuchcell\nV1 a 0 1\n.control\nop\n.endc\n.end\n"

proc with_decks {body} {
    set saved $ac_run::here
    set ac_run::here $::decks
    try {
        uplevel 1 $body
    } finally {
        set ac_run::here $saved
    }
}

test ac_run-1.1 "the deck gets the title, the header and the netlist, then its body" -body {
    set text [ac_run::compose [file join $decks ac.sp] $header $netlist]
    lrange [split $text \n] 0 4
} -result [list "ac: test deck" ".include $header" ".include $netlist" "" "X1 a 0 divider"]

test ac_run-1.7 "a parameter that the header sets is taken from the header" -body {
    set bench [write [file join $scratch params.sp] "params: deck\n.param vcm = 1.4\n.param VDD=1.0\n.param ramp = 1u\n.end\n"]
    set crossing [write [file join $scratch crossing.spice] "* crossing\n.param vdd=1.8\n.param vcm=1.3\n"]
    lrange [split [ac_run::compose $bench $crossing $netlist] \n] 3 5
} -result {{* vcm is set by the header} {* VDD is set by the header} {.param ramp = 1u}}

test ac_run-1.8 "a header without that parameter leaves the bench's" -body {
    set bench [write [file join $scratch params.sp] "params: deck\n.param vcm = 1.4\n.end\n"]
    lindex [split [ac_run::compose $bench $header $netlist] \n] 3
} -result {.param vcm = 1.4}

test ac_run-1.2 "a deck that begins with a dot line fails" -body {
    ac_run::compose [write [file join $scratch dot.sp] ".options klu\n.end\n"] $header $netlist
} -returnCodes error -match glob -result "*dot.sp does not begin with a title line"

test ac_run-1.3 "a deck that begins with a comment fails" -body {
    ac_run::compose [write [file join $scratch comment.sp] "* deck\n.end\n"] $header $netlist
} -returnCodes error -match glob -result "*comment.sp does not begin with a title line"

test ac_run-1.4 "a deck without .end fails" -body {
    ac_run::compose [write [file join $scratch open.sp] "open: deck\nR1 a 0 1k\n"] $header $netlist
} -returnCodes error -match glob -result "*open.sp has no .end line"

test ac_run-1.5 "a missing header fails" -body {
    ac_run::compose [file join $decks ac.sp] [file join $scratch none.spice] $netlist
} -returnCodes error -match glob -result "*none.spice: no such file"

test ac_run-1.6 "a missing deck fails" -body {
    ac_run::compose [file join $decks none.sp] $header $netlist
} -returnCodes error -match glob -result "*none.sp: no such file"

test ac_run-2.1 "a corner runs the KLU deck and then the noise deck" -body {
    set logs [with_decks {ac_run::run [file join $scratch corner] $header $netlist corner}]
    regexp -all -inline -line {^which = \S+} $logs
} -result {{which = ac} {which = ac_noise}}

test ac_run-2.2 "a sample runs the PSRR deck alone" -body {
    set logs [with_decks {ac_run::run [file join $scratch sample] $header $netlist sample}]
    list [regexp -all -inline -line {^which = \S+} $logs] [file exists [file join $scratch sample ac_noise.log]]
} -result {{{which = ac_psrr}} 0}

test ac_run-2.3 "sweeps of an earlier run are removed first" -body {
    write [file join $scratch again ac_noise.txt] "old\n"
    with_decks {ac_run::run [file join $scratch again] $header $netlist sample}
    file exists [file join $scratch again ac_noise.txt]
} -result 0

test ac_run-2.4 "an unknown kind of run" -body {
    ac_run::run [file join $scratch corner] $header $netlist trial
} -returnCodes error -result "no run of kind 'trial'"

test ac_run-2.5 "the kit's spinit sits beside the deck" -body {
    with_decks {ac_run::run [file join $scratch spinit] $header $netlist sample}
    file exists [file join $scratch spinit .spiceinit]
} -result 1

test ac_run-3.1 "an ngspice error fails the run" -body {
    set deck [ac_run::compose [file join $decks broken.sp] $header $netlist]
    ac_run::ngspice [file join $scratch broken] broken $deck
} -returnCodes error -match glob -result "*ngspice*"

test ac_run-3.2 "an aborted analysis fails the run" -body {
    set deck [ac_run::compose [file join $decks ac.sp] $header $netlist]
    set deck [string map {"echo \"which = ac\"" "echo \"noise simulation(s) aborted\""} $deck]
    file mkdir [file join $scratch aborted]
    ac_run::ngspice [file join $scratch aborted] aborted $deck
} -returnCodes error -match glob -result "*aborted.log: ngspice says 'noise simulation(s) aborted'"

test ac_run-3.6 "a missing vector fails the run" -body {
    set deck [ac_run::compose [file join $decks ac.sp] $header $netlist]
    set deck [string map {"echo \"which = ac\"" "echo \"no such vector out\""} $deck]
    file mkdir [file join $scratch novector]
    ac_run::ngspice [file join $scratch novector] novector $deck
} -returnCodes error -match glob -result "*novector.log: ngspice says 'no such vector out'"

test ac_run-3.7 "a singular matrix fails the run" -body {
    set deck [ac_run::compose [file join $decks ac.sp] $header $netlist]
    set deck [string map {"echo \"which = ac\"" "echo \"warning: singular matrix\""} $deck]
    file mkdir [file join $scratch singular]
    ac_run::ngspice [file join $scratch singular] singular $deck
} -returnCodes error -match glob -result "*singular.log: ngspice says 'warning: singular matrix'"

test ac_run-3.3 "the noise deck refuses KLU" -body {
    set deck [ac_run::compose [file join $root benches ac_noise.sp] $header $netlist]
    list [regexp -line {^\.options.* sparse\M} $deck] [regexp -nocase {klu} [string map {"under KLU" ""} $deck]]
} -result {1 0}

test ac_run-3.4 "the KLU decks ask for KLU" -body {
    lmap name {ac ac_psrr} {
        regexp -line {^\.options num_threads=1 klu$} [bench_post::read_file [file join $root benches $name.sp]]
    }
} -result {1 1}

test ac_run-3.5 "every ac deck sets gminsteps in its control section, out of the circuit lines" -body {
    lmap name {ac ac_psrr ac_noise} {
        set text [bench_post::read_file [file join $root benches $name.sp]]
        set control [string first "\n.control\n" $text]
        list [expr {[string first "\noption gminsteps=0\n" $text] > $control}] [regexp {gminsteps} [string range $text 0 $control]]
    }
} -result {{1 0} {1 0} {1 0}}

foreach {case name} {1 SIGNOFF_DIR 2 SIGNOFF_HEADER 3 SIGNOFF_NETLIST} {
    test ac_run-4.$case "$name not set" -body {
        set saved [array get ::env SIGNOFF_*]
        array set ::env {SIGNOFF_DIR x SIGNOFF_HEADER x SIGNOFF_NETLIST x}
        unset ::env($name)
        set status [catch ac_run::main message]
        foreach key {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            unset -nocomplain ::env($key)
        }
        array set ::env $saved
        list $status $message
    } -result [list 1 "$name is not set"]
}

file delete -force $scratch
cleanupTests
