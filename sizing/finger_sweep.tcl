#!/usr/bin/env tclsh
# Finger-width sweep of nfet_01v8 and pfet_01v8 that writes layout/finger_widths.tcl

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build finger_sweep]

    variable devices {nfet_01v8 pfet_01v8}
    variable widths {0.42 0.5 0.6 0.75 0.84 1 1.26 1.5 1.68 2 2.5 3 4 5 6 7}
    variable finger_counts {1 2 4 8}
    variable lengths {0.15 0.5 1.0}
    variable reference_width 2
    variable tolerance 0.05

    # Gate and drain sit at the rated supply, where the current per um
    # follows the width far more closely than near threshold. At 0.9 V
    # the pfet is close to weak inversion and its current mostly tracks
    # the threshold shift of narrow fingers.
    variable supply 1.8
    variable corner tt

    variable parallel_runs 2

    # The deck's iteration limits bound the solve. This CPU limit only
    # stops a hung ngspice, and a run that hits it is not clean.
    variable cpu_seconds 300

    # Lower-case fragments of ngspice messages that make a run not clean
    variable failure_messages {
        "fatal"
        "error"
        "could not find a valid modelname"
        "aborted"
        "no simulations run"
        "singular matrix"
        "timestep too small"
        "iteration limit"
        "stepping failed"
        "not available or has zero length"
        "unknown subckt"
    }

    # Printed by ngspice when the kit's spinit has set ngbehavior=hsa
    variable compatibility_note "Compatibility modes selected: hs a"

    variable queue {}
    variable active 0
    variable finished 0
}

# run list and paths

proc sweep::runs {} {
    variable devices
    variable widths
    variable finger_counts
    variable lengths
    set runs {}
    foreach device $devices {
        foreach width $widths {
            foreach fingers $finger_counts {
                foreach length $lengths {
                    lappend runs [list $device $width $fingers $length]
                }
            }
        }
    }
    return $runs
}

proc sweep::run_name {run} {
    lassign $run device width fingers length
    return ${device}_w${width}_nf${fingers}_l${length}
}

proc sweep::run_dir {run} {
    variable build
    return [file join $build [sweep::run_name $run]]
}

proc sweep::total_width {width fingers} {
    return [format %g [expr {$width * $fingers}]]
}

proc sweep::kit_dir {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined]
}

# deck

proc sweep::deck {run} {
    variable supply
    variable corner
    lassign $run device width fingers length
    if {[string match nfet* $device]} {
        set bias $supply
        set current "-i(vd)"
    } else {
        set bias -$supply
        set current "i(vd)"
    }
    set total [sweep::total_width $width $fingers]
    set lines [list \
        "* $device, finger width $width um, nf $fingers, L $length um" \
        ".lib [file join [sweep::kit_dir] sky130.lib.spice] $corner" \
        ".options itl1=100 gminsteps=10 srcsteps=10" \
        "" \
        "Vd d 0 $bias" \
        "Vg g 0 $bias" \
        "Xdut d g 0 0 sky130_fd_pr__$device w=$total l=$length nf=$fingers" \
        "" \
        ".control" \
        "op" \
        "let drain_current = $current" \
        "print drain_current" \
        ".endc" \
        ".end"]
    return [join $lines \n]\n
}

# The kit's spinit sets ngbehavior=hsa, under which w is the total width
# and the model bin is picked by the finger width. ngspice reads it only
# as .spiceinit in the folder it starts in, so every run gets a copy.
proc sweep::spiceinit {} {
    set channel [open [file join [sweep::kit_dir] spinit] r]
    set text [read $channel]
    close $channel
    return "$text\nset num_threads=1\n"
}

proc sweep::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sweep::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# classification

proc sweep::verdict {clean reason {current ""}} {
    return [dict create clean $clean reason $reason current $current]
}

proc sweep::classify {status log} {
    variable failure_messages
    variable compatibility_note

    if {$status ne "0"} {
        return [sweep::verdict 0 "exit status $status"]
    }

    foreach line [split $log \n] {
        set lower [string tolower $line]
        foreach message $failure_messages {
            if {[string first $message $lower] >= 0} {
                return [sweep::verdict 0 "log: [string trim $line]"]
            }
        }
    }

    if {[string first $compatibility_note $log] < 0} {
        return [sweep::verdict 0 "no hsa compatibility note, so .spiceinit was not read"]
    }

    set values [regexp -all -inline -line {^drain_current = (.*)$} $log]
    set count [expr {[llength $values] / 2}]
    if {$count == 0} {
        return [sweep::verdict 0 "no drain current in the log"]
    }
    if {$count > 1} {
        return [sweep::verdict 0 "$count drain current lines in the log"]
    }

    # string is double also takes NaN and Inf, so the number is matched instead
    set value [string trim [lindex $values 1]]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return [sweep::verdict 0 "drain current '$value' is not a number"]
    }
    if {$value <= 0} {
        return [sweep::verdict 0 "drain current $value is not positive"]
    }
    return [sweep::verdict 1 "" $value]
}

proc sweep::classify_run {dir} {
    set status_path [file join $dir status]
    set log_path [file join $dir ngspice.log]
    if {![file readable $status_path]} {
        return [sweep::verdict 0 "no exit status recorded"]
    }
    if {![file readable $log_path]} {
        return [sweep::verdict 0 "no ngspice log"]
    }
    return [sweep::classify [string trim [sweep::read_file $status_path]] [sweep::read_file $log_path]]
}

# judging widths

proc sweep::density {results run} {
    if {![dict exists $results $run]} {
        return ""
    }
    set result [dict get $results $run]
    if {![dict get $result clean]} {
        return ""
    }
    lassign $run device width fingers
    return [expr {[dict get $result current] / ($width * $fingers)}]
}

proc sweep::ratio {results device width fingers length} {
    variable reference_width
    set own [sweep::density $results [list $device $width $fingers $length]]
    set reference [sweep::density $results [list $device $reference_width $fingers $length]]
    if {$own eq "" || $reference eq ""} {
        return ""
    }
    return [expr {$own / $reference}]
}

# Returns the index of the ratio farthest from 1. The finger counts of one
# width differ only by solver noise (about 1e-5), so deviations within 1e-4
# count as a tie and the first one wins.
proc sweep::worst {ratios} {
    set worst -1
    set deviation -1.0
    set index 0
    foreach ratio $ratios {
        if {abs($ratio - 1.0) > $deviation + 1e-4} {
            set deviation [expr {abs($ratio - 1.0)}]
            set worst $index
        }
        incr index
    }
    return $worst
}

# The small slack keeps a ratio of exactly 0.95 or 1.05 inside despite rounding.
proc sweep::within {ratio} {
    variable tolerance
    return [expr {abs($ratio - 1.0) <= $tolerance + 1e-12}]
}

proc sweep::judge {results device width} {
    variable finger_counts
    variable lengths
    variable reference_width

    set ratios {}
    set places {}
    foreach fingers $finger_counts {
        foreach length $lengths {
            set run [list $device $width $fingers $length]
            if {![dict exists $results $run]} {
                return [dict create keep 0 reason "nf $fingers, L $length not run"]
            }
            if {![dict get $results $run clean]} {
                return [dict create keep 0 reason "nf $fingers, L $length not clean"]
            }
            set ratio [sweep::ratio $results $device $width $fingers $length]
            if {$ratio eq ""} {
                return [dict create keep 0 reason "no clean $reference_width um reference at nf $fingers, L $length"]
            }
            lappend ratios $ratio
            lappend places "nf $fingers, L $length"
        }
    }

    set keep 1
    foreach ratio $ratios {
        if {![sweep::within $ratio]} {
            set keep 0
        }
    }
    set index [sweep::worst $ratios]
    set ratio [lindex $ratios $index]
    set place [lindex $places $index]
    set reason [format "worst ratio %.4f at %s" $ratio $place]
    return [dict create keep $keep reason $reason worst $ratio place $place]
}

proc sweep::kept_widths {results} {
    variable devices
    variable widths
    set kept [dict create]
    foreach device $devices {
        set list {}
        foreach width $widths {
            if {[dict get [sweep::judge $results $device $width] keep]} {
                lappend list $width
            }
        }
        dict set kept $device $list
    }
    return $kept
}

# running ngspice

proc sweep::start {run} {
    variable active
    variable cpu_seconds
    set dir [sweep::run_dir $run]
    file delete -force $dir
    sweep::write_file [file join $dir deck.spice] [sweep::deck $run]
    sweep::write_file [file join $dir .spiceinit] [sweep::spiceinit]
    set script {cd "$1" && ulimit -t "$2" && exec ngspice -b deck.spice >ngspice.log 2>&1}
    set channel [open |[list sh -c $script sh $dir $cpu_seconds] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list sweep::finish $channel $run]
    incr active
}

# The channel is made blocking before close, because Tcl reports a
# child's exit status only when it waits for the child.
proc sweep::finish {channel run} {
    variable active
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status "not started: $message"}
        }
    }
    set dir [sweep::run_dir $run]
    sweep::write_file [file join $dir status] $status\n
    set result [sweep::classify_run $dir]
    if {![dict get $result clean]} {
        puts "[sweep::run_name $run]: not clean ([dict get $result reason])"
    }
    incr active -1
    sweep::launch
}

proc sweep::launch {} {
    variable queue
    variable active
    variable parallel_runs
    variable finished
    while {$active < $parallel_runs && [llength $queue] > 0} {
        set run [lindex $queue 0]
        set queue [lrange $queue 1 end]
        sweep::start $run
    }
    if {$active == 0 && [llength $queue] == 0} {
        set finished 1
    }
}

# provenance

proc sweep::ngspice_version {} {
    if {[catch {exec ngspice -v} text] || ![regexp {ngspice-(\S+)} $text -> version]} {
        return "unknown"
    }
    return $version
}

proc sweep::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        return "the commit it was generated on"
    }
    if {[catch {exec git -C $root status --porcelain} changes] || $changes ne ""} {
        return "commit $hash, with uncommitted changes in the tree"
    }
    return "commit $hash"
}

# outputs

proc sweep::table_text {kept} {
    set body {}
    dict for {device list} $kept {
        lappend body $device $list
    }
    return "# Generated by sizing/finger_sweep.tcl, do not edit. Rerun the sweep to change it.\nset hc::finger_widths [list $body]\n"
}

proc sweep::report_text {results kept} {
    variable devices
    variable widths
    variable finger_counts
    variable lengths
    variable reference_width
    variable tolerance
    variable supply
    variable corner
    variable parallel_runs
    variable cpu_seconds

    set percent [format %g [expr {$tolerance * 100}]]
    set run_count [dict size $results]
    set clean_count 0
    dict for {run result} $results {
        incr clean_count [dict get $result clean]
    }

    set text "# Finger widths of nfet_01v8 and pfet_01v8\n\n"
    append text "This page is generated by `sizing/finger_sweep.tcl` together with `layout/finger_widths.tcl`. Do not edit it, rerun the sweep instead.\n\n"
    append text "The layout generators draw sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 fingers only at the widths listed in `layout/finger_widths.tcl`. "
    append text "We pick those widths by simulating every candidate finger width in ngspice at every finger count and gate length below. "
    append text "A width is kept when all of its runs are clean and its drain current per um of total width stays within $percent % of the $reference_width um finger at the same finger count and length. "
    append text "A wrong model bin or a broken parameter set shows up as a current that no longer scales with the width, which is what the ratio catches. "
    append text "The ratio also moves with real narrow-width effects and with steps between model bins, so a width can be dropped although every one of its runs is clean.\n\n"

    append text "## Kept widths\n\n"
    append text "| Device | Kept finger widths (um) |\n|---|---|\n"
    foreach device $devices {
        append text "| $device | [join [dict get $kept $device] {, }] |\n"
    }
    append text "\n"

    append text "## How the sweep is run\n\n"
    append text "The sweep is run from the top of the repository with `tclsh sizing/finger_sweep.tcl`. "
    append text "Each run places one transistor in its own folder under `build/finger_sweep/` (for example `build/finger_sweep/nfet_01v8_w1.5_nf4_l0.15/`), which holds the deck, the ngspice log and the exit status. "
    append text "The device has source and bulk grounded and gate and drain at $supply V (-$supply V for the pfet). "
    append text "We bias at the rated supply because the current per um follows the width there far more closely than near threshold. "
    append text "The kit's w is the total width, so a deck for a 1.5 um finger with nf = 4 passes w = 6.\n\n"
    append text "| Setting | Value |\n|---|---|\n"
    append text "| Models | `\$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, corner $corner |\n"
    append text "| Simulator | ngspice [sweep::ngspice_version], `ngspice -b`, one thread |\n"
    append text "| Temperature | 27 C (ngspice default) |\n"
    append text "| Finger widths (um) | [join $widths {, }] |\n"
    append text "| Finger counts | [join $finger_counts {, }] |\n"
    append text "| Gate lengths (um) | [join $lengths {, }] |\n"
    append text "| Reference finger width | $reference_width um |\n"
    append text "| Tolerance on the ratio | $percent % |\n"
    append text "| Runs at a time | $parallel_runs |\n"
    append text "| Source | [sweep::commit] |\n\n"
    append text "A run is clean when ngspice exits with status 0, the log contains no fatal or error message (the full list is in the script), ngspice reports the hsa compatibility mode, and exactly one positive drain current is printed. "
    append text "The operating point is bounded by the iteration limits in the deck (`itl1`, `gminsteps`, `srcsteps`). "
    append text "A CPU limit of $cpu_seconds s per run only stops a hung process, and a run stopped by it is not clean.\n\n"
    append text "Note that every run folder holds a copy of the kit's `spinit` as `.spiceinit`, because it sets `ngbehavior=hsa`. "
    append text "Without it ngspice 45 picks the model bin from the total width but evaluates the model at the finger width, so multi-finger devices are simulated with the wrong bin. "
    append text "A 1.5 um finger with nf = 4 then stops with a fatal BSIM4 parameter check, and other sizes simulate with currents far from the single-finger value. "
    append text "Testbenches that use these devices with nf above 1 need the same `.spiceinit`. "
    append text "To see the failure, delete `.spiceinit` in `build/finger_sweep/nfet_01v8_w1.5_nf4_l0.15/` and run `ngspice -b deck.spice` there.\n\n"

    append text "## Results\n\n"
    append text "The ratio is the drain current per um of total width divided by that of the $reference_width um finger at the same finger count and length. "
    append text "For each device the first table gives every width's ratio farthest from 1 and where it occurs, and the tables per gate length give all ratios. "
    append text "A run that was not clean is marked \"fails\" and listed at the end. "
    append text "The last row of each length table gives the $reference_width um finger's current in uA per um of total width.\n\n"
    foreach device $devices {
        append text "### $device\n\n"
        append text "| Finger width (um) | Worst ratio | At | Kept |\n|---|---|---|---|\n"
        foreach width $widths {
            set judgement [sweep::judge $results $device $width]
            if {[dict exists $judgement worst]} {
                append text [format "| %s | %.4f | %s |" $width [dict get $judgement worst] [dict get $judgement place]]
            } else {
                append text "| $width | | [dict get $judgement reason] |"
            }
            append text [expr {[dict get $judgement keep] ? " yes |" : " no |"}]\n
        }
        append text "\n"
        foreach length $lengths {
            append text "L = $length um\n\n"
            append text "| Finger width (um) |"
            foreach fingers $finger_counts {
                append text " nf = $fingers |"
            }
            append text "\n|---|"
            foreach fingers $finger_counts {
                append text "---|"
            }
            append text "\n"
            foreach width $widths {
                append text "| $width |"
                foreach fingers $finger_counts {
                    set run [list $device $width $fingers $length]
                    set ratio [sweep::ratio $results $device $width $fingers $length]
                    if {[dict exists $results $run] && ![dict get $results $run clean]} {
                        append text " fails |"
                    } elseif {$ratio eq ""} {
                        append text " no reference |"
                    } else {
                        append text [format " %.3f |" $ratio]
                    }
                }
                append text \n
            }
            append text "| $reference_width um, uA/um |"
            foreach fingers $finger_counts {
                set density [sweep::density $results [list $device $reference_width $fingers $length]]
                if {$density eq ""} {
                    append text " fails |"
                } else {
                    append text [format " %.2f |" [expr {$density * 1e6}]]
                }
            }
            append text "\n\n"
        }
    }

    append text "### Runs that were not clean\n\n"
    if {$clean_count == $run_count} {
        append text "All $run_count runs were clean.\n"
    } else {
        append text "[expr {$run_count - $clean_count}] of $run_count runs were not clean.\n\n"
        append text "| Run | Reason |\n|---|---|\n"
        dict for {run result} $results {
            if {![dict get $result clean]} {
                append text "| [sweep::run_name $run] | [string map {| /} [dict get $result reason]] |\n"
            }
        }
    }
    return $text
}

# main

proc sweep::main {} {
    variable root
    variable devices
    variable widths
    variable reference_width
    variable queue

    if {$reference_width ni $widths} {
        error "the reference width $reference_width is not among the swept widths"
    }
    sweep::kit_dir

    set runs [sweep::runs]
    set queue $runs
    puts "finger sweep: [llength $runs] runs under [file join build finger_sweep]"
    sweep::launch
    vwait ::sweep::finished

    set results [dict create]
    foreach run $runs {
        dict set results $run [sweep::classify_run [sweep::run_dir $run]]
    }
    set clean_count 0
    dict for {run result} $results {
        incr clean_count [dict get $result clean]
    }
    puts "$clean_count of [llength $runs] runs clean"

    set kept [sweep::kept_widths $results]
    foreach device $devices {
        puts "$device kept: [join [dict get $kept $device] { }]"
        foreach width $widths {
            set judgement [sweep::judge $results $device $width]
            if {![dict get $judgement keep]} {
                puts "  $width dropped, [dict get $judgement reason]"
            }
        }
    }

    # An empty list would stop every generator, so the old table stays.
    foreach device $devices {
        if {[llength [dict get $kept $device]] == 0} {
            error "no finger width kept for $device, layout/finger_widths.tcl left as it was"
        }
    }

    sweep::write_file [file join $root layout finger_widths.tcl] [sweep::table_text $kept]
    sweep::write_file [file join $root doc finger_widths.md] [sweep::report_text $results $kept]
    puts "wrote layout/finger_widths.tcl and doc/finger_widths.md"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {sweep::main} message]} {
        puts stderr "finger_sweep: $message"
        exit 1
    }
}
