# Command of the ac bench: the KLU deck and the noise deck at a corner, the
# PSRR deck alone at a mismatch sample, then the figures of benches/ac_post.tcl

source [file join [file dirname [file normalize [info script]]] ac_post.tcl]

namespace eval ac_run {
    variable here [file dirname [file normalize [info script]]]
    variable decks {corner {ac ac_noise} sample {ac_psrr}}
}

# names that a header's .param lines set
proc ac_run::header_params {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# The bench as signoff would run it: its title, the corner's header and the
# netlist, then the rest of the bench. A .param of the bench that the header
# also sets (vcm at a crossing, say) is dropped, so the header's value holds.
proc ac_run::compose {bench header netlist} {
    set text [bench_post::read_file $bench]
    set lines [split $text \n]
    set title [lindex $lines 0]
    if {[string trim $title] eq "" || [string match .* $title] || [string match {\**} $title]} {
        error "$bench does not begin with a title line"
    }
    if {[lsearch -regexp $lines {^\.end\s*$}] < 0} {
        error "$bench has no .end line"
    }
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "$path: no such file"
        }
    }
    set given [ac_run::header_params [bench_post::read_file $header]]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> name]
                && [string tolower $name] in $given} {
            set line "* $name is set by the header"
        }
        lappend body $line
    }
    return "$title\n.include [file normalize $header]\n.include [file normalize $netlist]\n[join $body \n]"
}

# The kit's spinit must sit beside every deck as .spiceinit.
proc ac_run::spinit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit]
    if {![file readable $path]} {
        error "$path: no such file"
    }
    return $path
}

# Runs one deck in the folder and returns its log. ngspice's exit status
# misses some failures, so the log's error lines fail the run too.
proc ac_run::ngspice {folder name deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    file copy -force [ac_run::spinit] [file join $folder .spiceinit]
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set log_path [file join $folder $name.log]
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b "$2" >"$3" 2>&1 </dev/null} sh $folder $name.sp $log_path
    } message]
    set log [bench_post::read_file $log_path]
    if {$status} {
        error "$name.sp: ngspice failed: $message"
    }
    bench_post::log_errors $log $log_path
    foreach line [split $log \n] {
        if {[regexp -nocase {aborted|simulation interrupted|timestep too small|could not|no such vector|doAnalyses|singular} $line]} {
            error "$log_path: ngspice says '[string trim $line]'"
        }
    }
    return $log
}

# Runs the decks of a kind of run and returns their logs, one after the other.
proc ac_run::run {folder header netlist kind} {
    variable here
    variable decks
    if {![dict exists $decks $kind]} {
        error "no run of kind '$kind'"
    }
    set folder [file normalize $folder]
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder ac_*.txt ac*.log] {
        file delete $old
    }
    set logs {}
    foreach name [dict get $decks $kind] {
        set deck [ac_run::compose [file join $here $name.sp] $header $netlist]
        append logs [ac_run::ngspice $folder $name $deck]
    }
    return $logs
}

proc ac_run::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set kind [ac_post::kind $seed]
    set folder $::env(SIGNOFF_DIR)
    puts -nonewline [ac_run::run $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $kind]
    puts [ac_post::report [ac_post::figures $folder $kind]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch ac_run::main message]} {
        puts stderr "ac_run: $message"
        exit 1
    }
}
