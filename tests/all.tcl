# tcltest runner: prints the plain pass/fail line and exits non-zero on a failure

package require tcltest 2

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
# one report a run, so a run inside a test does not overwrite its caller's
set report [file join $root build test_reports tcltest-[pid].out]
file mkdir [file dirname $report]
file delete -force $report

tcltest::configure -testdir $here -tmpdir [file join $root build tests] \
    -outfile $report -errfile $report {*}$argv
tcltest::runAllTests

set channel [open $report]
set output [read $channel]
close $channel
puts -nonewline $output

# known misses

set misses {}
set listed [file join $here misses.txt]
if {[file exists $listed]} {
    set channel [open $listed]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set failed {}
foreach line [split $output \n] {
    if {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
        lappend failed $name
    }
}
set failed [lsort -unique $failed]
set missed [lmap name $failed {expr {$name in $misses ? $name : [continue]}}]
set broken [lmap name $failed {expr {$name in $misses ? [continue] : $name}}]

if {![regexp {all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
        $output -> total passed skipped failures]} {
    puts "tcltest printed no totals line"
    exit 1
}
if {$total == 0} {
    puts "no test ran"
    exit 1
}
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
file delete $report

if {[llength $missed]} {
    puts "listed misses, failing as expected: [join $missed {, }]"
}
puts "tcltest: $passed passed, [llength $broken] failed, $skipped skipped"
exit [expr {[llength $broken] > 0}]
