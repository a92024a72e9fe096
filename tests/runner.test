package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build runner_test]

# A folder holding one test file and a misses list, run by tests/all.tcl in
# a child process. Returns the exit status and the runner's last line.
proc run_suite {text args} {
    return [run_listed $text "" {*}$args]
}

proc run_listed {text misses args} {
    global root work
    file delete -force $work
    file mkdir $work
    set channel [open [file join $work sample.test] w]
    puts $channel "package require tcltest 2\nnamespace import tcltest::*\nsource [list [file join $root tests misses.tcl]]\n$text\ncleanupTests"
    close $channel
    set listed [file join $work misses.txt]
    set channel [open $listed w]
    puts -nonewline $channel $misses
    close $channel
    set status [catch {exec tclsh [file join $root tests all.tcl] -testdir $work -misses $listed {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    set ::runner_output $lines
    return [list $status [lindex $lines end]]
}

# the runner's lines that name the misses list
proc list_lines {} {
    lsearch -all -inline -regexp $::runner_output {^(misses list|listed miss)}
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

# the misses list

set miss_case {test sample-4 {misses by 12 %} -body {misses::figure sample-4 12.0 %; expr 1} -result 2}
set miss_line "sample-4 | 11.5 % | within 10 % of hand | the sample's reason\n"

test runner-2.1 {a listed case that fails is excused and its figures are printed} -body {
    list [run_listed "$passing\n$miss_case" $miss_line] [list_lines]
} -result {{0 {tcltest: 1 passed, 0 failed, 0 skipped}} {{listed miss sample-4: 12 % in this run, 11.5 % when listed, bound within 10 % of hand}}}

test runner-2.2 {a listed case that passes fails the suite} -body {
    list [run_listed $passing "sample-1 | 11.5 % | within 10 % of hand | mended\n"] [list_lines]
} -result {{1 {tcltest: 1 passed, 0 failed, 0 skipped}} {{misses list: the listed miss sample-1 passes, so it comes off the list}}}

test runner-2.3 {a listed name with no test fails the suite} -body {
    list [run_listed $passing "sample-9 | 11.5 % | within 10 % of hand | gone\n"] [list_lines]
} -result {{1 {tcltest: 1 passed, 0 failed, 0 skipped}} {{misses list: the listed miss sample-9 has no test}}}

test runner-2.4 {a test name used twice fails the suite, in one file or two} -body {
    set twice {test sample-1 {the same name again} -body {expr 1} -result 1}
    list [run_listed "$passing\n$twice" ""] [list_lines]
} -result {{1 {tcltest: 2 passed, 0 failed, 0 skipped}} {{misses list: the test name sample-1 is used 2 times}}}

test runner-2.5 {a name used twice whose second case fails is not excused by the list} -body {
    set twice {test sample-4 {the same name again} -body {misses::figure sample-4 12.0 %; expr 1} -result 1}
    lindex [run_listed "$miss_case\n$twice" $miss_line] 0
} -result 1

test runner-2.6 {a garbled misses list fails the suite} -body {
    lmap text [list "sample-4 11.5 % the reason\n" "sample-4 | many % | within 10 % | the reason\n" \
            "sample-4 | 11.5 | within 10 % | the reason\n" "sample-4 | 11.5 % | within ten per cent | the reason\n" \
            "sample-4 | 11.5 % | within 10 % | \n" "sample 4 | 11.5 % | within 10 % | the reason\n" \
            "$miss_line$miss_line"] {
        lindex [run_listed "$passing\n$miss_case" $text] 0
    }
} -result {1 1 1 1 1 1 1}

test runner-2.7 {a garbled list names its line} -body {
    run_listed $passing "# a comment\n\nsample-4 | 11.5 % | within 10 %\n"
    list_lines
} -result {{misses list: */misses.txt, line 3: 3 fields where 4 were expected (name | figure | bound | reason)}} -match glob

test runner-2.8 {a missing misses list fails the suite} -body {
    global root work
    file delete -force $work
    file mkdir $work
    set channel [open [file join $work sample.test] w]
    puts $channel "package require tcltest 2\nnamespace import tcltest::*\n$passing\ncleanupTests"
    close $channel
    catch {exec tclsh [file join $root tests all.tcl] -testdir $work -misses [file join $work none.txt] 2>@1} output
    lsearch -inline [split $output \n] "misses list:*"
} -match glob -result {*none.txt: no such file}

test runner-2.9 {a listed case that prints no figure, or a figure in another unit, fails the suite} -body {
    set silent {test sample-4 {misses} -body {expr 1} -result 2}
    set volts {test sample-4 {misses} -body {misses::figure sample-4 12.0 V; expr 1} -result 2}
    list [lindex [run_listed $silent $miss_line] 0] [list_lines] [lindex [run_listed $volts $miss_line] 0] [list_lines]
} -result {1 {{misses list: the listed miss sample-4 printed no figure}} 1 {{misses list: the listed miss sample-4 printed its figure in V, listed in %}}}

test runner-2.10 {a failed case that is not listed fails the suite beside a listed one} -body {
    lindex [run_listed "$miss_case\ntest sample-5 {fails} -body {expr 1} -result 2" $miss_line] 0
} -result 1

test runner-2.11 {a selection does not call a listed case that it left out missing} -body {
    list [run_listed "$passing\n$miss_case" $miss_line -match sample-1] [list_lines]
} -result {{0 {tcltest: 1 passed, 0 failed, 1 skipped}} {{listed miss sample-4: not run}}}

test runner-2.12 {a garbled figure line fails the suite} -body {
    lindex [run_listed "test sample-6 {prints} -body {puts {figure: sample-6 twelve %}; expr 1} -result 1" ""] 0
} -result 1

cleanupTests
