package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build runner_test]

# A folder holding one test file, run by tests/all.tcl in a child process.
# Returns the exit status and the runner's last line.
proc run_suite {text args} {
    global root work
    file delete -force $work
    file mkdir $work
    set channel [open [file join $work sample.test] w]
    puts $channel "package require tcltest 2\nnamespace import tcltest::*\n$text\ncleanupTests"
    close $channel
    set status [catch {exec tclsh [file join $root tests all.tcl] -testdir $work {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

set passing {test sample-1 {runs} -body {expr {1 + 1}} -result 2}
set needs_tool {test sample-2 {needs a tool that is missing} -constraints noSuchTool -body {expr 1} -result 1}

test runner-1.1 {a suite that passes exits 0} -body {
    run_suite $passing
} -result {0 {tcltest: 1 passed, 0 failed, 0 skipped}}

test runner-1.2 {a case skipped for a missing tool fails the suite} -body {
    run_suite "$passing\n$needs_tool"
} -result {1 {cases skipped for a constraint: noSuchTool (1)}}

test runner-1.3 {a case left out by -match is not a skip that fails} -body {
    run_suite "$passing\n$needs_tool" -match sample-1
} -result {0 {tcltest: 1 passed, 0 failed, 1 skipped}}

test runner-1.4 {a failing case fails the suite} -body {
    lindex [run_suite {test sample-3 {fails} -body {expr 1} -result 2}] 0
} -result 1

cleanupTests
