# tcltest runner: prints the plain pass/fail line and exits non-zero on a failure
#
#   tclsh tests/all.tcl ?-misses FILE? ?tcltest options?

package require tcltest 2

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here misses.tcl]

set listed [file join $here misses.txt]
set options {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-misses"} {
        incr index
        if {$index >= [llength $argv]} {
            puts "-misses needs a file"
            exit 1
        }
        set listed [lindex $argv $index]
    } else {
        lappend options $word
    }
}
# A run that selects cases or files cannot tell a listed name without a test
# from one that was left out.
set selected [expr {[llength [lmap {key value} $options {
    expr {$key in {-match -skip -file -notfile -relateddir -asidefromdir} ? 1 : [continue]}
}]] > 0}]

# one report a run, so a run inside a test does not overwrite its caller's
set report [file join $root build test_reports tcltest-[pid].out]
file mkdir [file dirname $report]
file delete -force $report

tcltest::configure -testdir $here -tmpdir [file join $root build tests] \
    -outfile $report -errfile $report -verbose {body pass skip error} {*}$options
tcltest::runAllTests

set channel [open $report]
set output [read $channel]
close $channel

# The passed cases are counted, not printed, so the log keeps its failures.
puts -nonewline [join [lsearch -all -inline -not -regexp [split $output \n] {^\+\+\+\+ \S+ PASSED$}] \n]

if {[catch {misses::read_list $listed} misses]} {
    puts "misses list: $misses"
    exit 1
}

if {![regexp {all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
        $output -> total passed skipped failures]} {
    puts "tcltest printed no totals line"
    exit 1
}
if {$total == 0} {
    puts "no test ran"
    exit 1
}
set cases [misses::cases $output]
set failed [dict get $cases failed]
if {$failures != [llength $failed]} {
    puts "tcltest counted $failures failures but named [llength $failed]"
    exit 1
}
if {[regexp {Test files exiting with errors:} $output]} {
    puts "a test file exited with an error"
    exit 1
}
# A case skipped for a constraint (a missing tool, say) has not run, so it
# fails the suite. Cases left out by -match, -skip or -file are not counted.
set constraints {}
if {[regexp {Number of tests skipped for each constraint:\n((?:\s+\d+\s+\S+\n?)+)} $output -> block]} {
    foreach {count constraint} [regexp -all -inline {\d+|\S+} $block] {
        if {$constraint ni {userSpecifiedSkip userSpecifiedNonMatch}} {
            lappend constraints "$constraint ($count)"
        }
    }
}
if {[llength $constraints]} {
    puts "cases skipped for a constraint: [join $constraints {, }]"
    exit 1
}

set judged [misses::judge $misses $cases [misses::figures $output] $selected]
foreach line [dict get $judged lines] {
    puts $line
}
set problems [dict get $judged problems]
foreach problem $problems {
    puts "misses list: $problem"
}
file delete $report

set broken [dict get $judged broken]
puts "tcltest: $passed passed, [llength $broken] failed, $skipped skipped"
exit [expr {[llength $broken] > 0 || [llength $problems] > 0}]
