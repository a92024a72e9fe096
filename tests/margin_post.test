package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches margin_post.tcl]

set margin_names {}
foreach stage {1 2 3 4 5} {
    foreach tail {1 2} {
        foreach device {mo co} {
            lappend margin_names xs$stage.xt$tail.$device
        }
    }
}
lappend margin_names xloop.xstail.mo xloop.xstail.co xloop.xftail.mo xloop.xftail.co

proc log_text {{margins {}}} {
    if {$margins eq ""} {
        set margins [lrepeat 24 0.2]
        lset margins 9 0.0512
        lset margins 22 0.09
    }
    set lines [list "Circuit: margin: tail headroom of the limiting amplifier" "No. of Data Rows : 1"]
    foreach name $::margin_names value $margins {
        lappend lines "margin $name $value"
    }
    lappend lines "Note: Simulation executed from .control section"
    return [join $lines \n]\n
}

proc write_log {text} {
    set dir [file join [temporaryDirectory] margin_post_run]
    file mkdir $dir
    set channel [open [file join $dir run.log] w]
    puts -nonewline $channel $text
    close $channel
    return $dir
}

# Runs the script as signoff does, in the project root with SIGNOFF_DIR set.
proc run_post {dir} {
    set saved [pwd]
    cd $::root
    set ::env(SIGNOFF_DIR) $dir
    set status 0
    if {[catch {exec tclsh benches/margin_post.tcl} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "stderr only"}]
    }
    unset ::env(SIGNOFF_DIR)
    cd $saved
    return [list $status $output]
}

test margin_post-1.1 "least margin first" -body {
    set values [lrepeat 24 0.2]
    lset values 0 0.0401
    margin_post::least_margin [margin_post::margins [log_text $values] run.log]
} -result {xs1.xt1.mo 0.0401}

test margin_post-1.2 "least margin last" -body {
    set values [lrepeat 24 0.2]
    lset values 23 0.0401
    margin_post::least_margin [margin_post::margins [log_text $values] run.log]
} -result {xloop.xftail.co 0.0401}

test margin_post-1.3 "a negative margin wins" -body {
    set values [lrepeat 24 0.2]
    lset values 5 -0.01
    lset values 6 0.001
    margin_post::least_margin [margin_post::margins [log_text $values] run.log]
} -result {xs2.xt1.co -0.01}

test margin_post-1.4 "23 margin lines" -body {
    margin_post::margins [join [lreplace [split [log_text] \n] 5 5] \n] run.log
} -returnCodes error -result "run.log: 23 margin lines where 24 were expected"

test margin_post-1.5 "25 margin lines" -body {
    margin_post::margins "[log_text]margin xloop.xbias.mo 0.1\n" run.log
} -returnCodes error -result "run.log: 25 margin lines where 24 were expected"

test margin_post-1.6 "a margin printed twice" -body {
    margin_post::margins "[log_text]margin xs3.xt2.co 0.1\n" run.log
} -returnCodes error -result "run.log, line 28: margin of xs3.xt2.co is printed twice"

test margin_post-1.7 "a margin that ngspice could not evaluate" -body {
    margin_post::margins [string map {"margin xs4.xt1.mo 0.2" "margin xs4.xt1.mo \$&margin"} [log_text]] run.log
} -returnCodes error -result "run.log, line 15, margin xs4.xt1.mo: '\$&margin' is not a number"

test margin_post-1.8 "a margin line with no value" -body {
    margin_post::margins [string map {"margin xs4.xt1.mo 0.2" "margin xs4.xt1.mo"} [log_text]] run.log
} -returnCodes error -result "run.log, line 15: cannot read 'margin xs4.xt1.mo'"

test margin_post-1.9 "no margins to pick from" -body {
    margin_post::least_margin {}
} -returnCodes error -result "no margins to pick from"

test margin_post-2.1 "the script prints the least margin in mV" -body {
    run_post [write_log [log_text]]
} -result {0 {tail_margin_mv = 51.2
least margin at xs3.xt1.co}}

test margin_post-2.2 "an error from ngspice fails the run" -body {
    run_post [write_log "[log_text]Error: no such vector\n"]
} -match glob -result {1 {margin_post: *run.log, line 28: ngspice says 'Error: no such vector'}}

test margin_post-2.3 "no run.log" -body {
    set dir [write_log ""]
    file delete [file join $dir run.log]
    run_post $dir
} -match glob -result {1 {margin_post: *run.log: no such file}}

test margin_post-2.4 "SIGNOFF_DIR not set" -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    set saved [pwd]
    cd $root
    catch {exec tclsh benches/margin_post.tcl} output
    cd $saved
    set output
} -result "margin_post: SIGNOFF_DIR is not set"

file delete -force [file join [temporaryDirectory] margin_post_run]
cleanupTests
