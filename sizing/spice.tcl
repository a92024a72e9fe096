# Corner headers and ngspice runs for the hand-sizing decks

namespace eval sizing {
    variable here [file dirname [file normalize [info script]]]
    # the lock's corner table, with the resistance and capacitance pairing
    variable corners {
        tt      {process tt temp 27  rc nom}
        tt_cold {process tt temp -40 rc nom}
        tt_hot  {process tt temp 125 rc nom}
        ss_cold {process ss temp -40 rc high}
        ss_hot  {process ss temp 125 rc high}
        ff_cold {process ff temp -40 rc low}
        ff_hot  {process ff temp 125 rc low}
    }
}

proc sizing::kit_dir {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set dir [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file readable [file join $dir sky130.lib.spice]]} {
        error "no sky130A model library under $dir"
    }
    return $dir
}

proc sizing::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# The same files, in the same order, as the header of a run.sp that signoff
# writes. The kit's .lib ss and ff keep nominal R and C, so the parameter and
# rescap files carry the pairing. A crossing passes rc to override it.
proc sizing::header {name {rc ""} {mismatch 0} {seed 1}} {
    set corner [sizing::corner $name]
    set process [dict get $corner process]
    if {$rc eq ""} {
        set rc [dict get $corner rc]
    }
    if {$rc ni {nom high low}} {
        error "unknown resistance and capacitance corner '$rc'"
    }
    set file_rc [dict get {nom typical high high low low} $rc]
    set dir [sizing::kit_dir]
    set models [file join $dir continuous]

    set text "* [dict get $corner process] at [dict get $corner temp] C, res $rc, cap $rc\n"
    append text ".param MC_MM_SWITCH=$mismatch\n.param MC_PR_SWITCH=0\n"
    append text ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach file [list parameters_fet_$process parameters_res_$rc parameters_cap_$rc models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        append text ".include [file join $models $file.spice]\n"
    }
    append text ".include [file join $dir corners $process.spice]\n"
    append text ".include [file join $dir corners $process specialized_cells.spice]\n"
    append text ".include [file join $dir rescap res_${file_rc}__cap_$file_rc.spice]\n"
    append text ".include [file join $dir rescap res_${file_rc}__cap_${file_rc}__lin.spice]\n"
    append text ".option seed=$seed\n.temp [dict get $corner temp]\n.param vdd=1.8\n"
    append text ".options num_threads=1\n"
    return $text
}

# Writes the deck into its own run folder with the kit's spinit beside it,
# runs ngspice there and returns the log. A non-zero exit, an error line or
# a failed measurement fails the run.
proc sizing::run {folder name deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    file mkdir $folder
    file copy -force [file join [sizing::kit_dir] spinit] [file join $folder .spiceinit]
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $name.sp 2>@1} log]
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $log
    close $channel
    if {$status} {
        error "ngspice failed on $name.sp, see [file join $folder $name.log]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|could not|failed|no such vector|doAnalyses|singular} $line]} {
            error "$name.sp: $line (see [file join $folder $name.log])"
        }
    }
    return $log
}

# The value printed as "name = number" in a log. A missing, repeated or
# garbled value is an error.
proc sizing::value {log name} {
    if {![regexp {^\w+$} $name]} {
        error "'$name' is not a plain figure name"
    }
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $log]
    if {[llength $found] == 0} {
        error "no value of $name in the log"
    }
    if {[llength $found] > 2} {
        error "$name is printed more than once"
    }
    set text [lindex $found 1]
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "$name = $text is not a number"
    }
    return [expr {double($text)}]
}

proc sizing::read_text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One of the decks in sizing/, filled
proc sizing::deck {name fields} {
    variable here
    return [sizing::fill [sizing::read_text [file join $here $name.sp]] $fields]
}

# the deck with its {{name}} fields filled from a dict, and none left over
proc sizing::fill {template fields} {
    set text $template
    dict for {key value} $fields {
        set text [string map [list "{{$key}}" $value] $text]
    }
    if {[regexp {\{\{(\w+)\}\}} $text -> missing]} {
        error "no value for the field $missing"
    }
    return $text
}

# One hand value against ngspice. It agrees when both have the same sign and
# differ by at most the tolerance, a share of the hand value.
proc sizing::compare {name hand simulated tolerance} {
    foreach {what value} [list hand $hand ngspice $simulated tolerance $tolerance] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value]} {
            error "$name: the $what value '$value' is not a number"
        }
    }
    if {$tolerance <= 0 || $tolerance >= 1} {
        error "$name: tolerance $tolerance is not a share between 0 and 1"
    }
    set agree [expr {$hand * $simulated > 0 && abs($simulated - $hand) <= $tolerance * abs($hand)}]
    return [dict create name $name hand $hand ngspice $simulated tolerance $tolerance \
        verdict [expr {$agree ? "pass" : "miss"}]]
}

# The corner with the least (or greatest) value of a dict corner -> value
proc sizing::extreme {values {sense least}} {
    if {[dict size $values] == 0} {
        error "no values to pick from"
    }
    if {$sense ni {least greatest}} {
        error "unknown sense '$sense'"
    }
    set best ""
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "$corner: '$value' is not a number"
        }
        if {$best eq "" || ($sense eq "least" ? $value < $extreme : $value > $extreme)} {
            set best $corner
            set extreme $value
        }
    }
    return [list $best $extreme]
}

# A finite number, or an error that names what it is
# Options given as key value pairs over their defaults
proc sizing::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: $arguments"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key (known: [join [dict keys $options] {, }])"
        }
        dict set options $key $value
    }
    return $options
}

proc sizing::number {what value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] \
            || [string match -nocase *inf* $value]} {
        error "$what '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc sizing::positive {what value} {
    set value [sizing::number $what $value]
    if {$value <= 0} {
        error "$what $value is not positive"
    }
    return $value
}

proc sizing::not_negative {what value} {
    set value [sizing::number $what $value]
    if {$value < 0} {
        error "$what $value is below zero"
    }
    return $value
}

# control lines that compute a figure and print it for sizing::value
proc sizing::echo {name expression} {
    return "let $name = $expression\necho \"$name = \$&$name\"\n"
}
