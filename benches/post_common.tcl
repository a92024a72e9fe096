# Helpers shared by the bench post scripts

namespace eval bench_post {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# the cell names of one size list in the make include
proc bench_post::size_list {makefile list} {
    set channel [open $makefile r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$list\\s*:=\\s*(.*?)\\s*\$" $text -> names] || [llength $names] == 0} {
        error "$makefile: no $list list"
    }
    return $names
}

proc bench_post::value {text where} {
    variable number
    if {![regexp $number $text]} {
        error "$where: '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {!(abs($value) < Inf)} {
        error "$where: '$text' is not finite"
    }
    return $value
}

proc bench_post::read_file {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# run.log

proc bench_post::log_errors {text where} {
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string match Error* [string trim $line]]} {
            error "$where, line $row: ngspice says '[string trim $line]'"
        }
    }
}

# the one "NAME VALUE" or "NAME = VALUE" line of a name
proc bench_post::log_value {text name where} {
    set value {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {![regexp "^$name\\M" $line]} {
            continue
        }
        if {![regexp "^${name}(?:\\s*=\\s*|\\s+)(\\S+)\$" $line -> number]} {
            error "$where, line $row: cannot read '$line'"
        }
        if {$value ne ""} {
            error "$where, line $row: $name is printed twice"
        }
        set value [bench_post::value $number "$where, line $row, $name"]
    }
    if {$value eq ""} {
        error "$where: no $name line"
    }
    return $value
}

# Reads every "PREFIXSIZE = value" line of a log into a dict of prefix, then
# size, to value. Each prefix must be printed once for every size, and a line
# that starts with a prefix but cannot be read fails.
proc bench_post::per_size {text prefixes sizes what} {
    set figures [dict create]
    foreach prefix $prefixes {
        dict set figures $prefix [dict create]
    }
    set found 0
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        set prefix ""
        foreach candidate $prefixes {
            if {[string match $candidate* $line]} {
                set prefix $candidate
            }
        }
        if {$prefix eq ""} {
            continue
        }
        if {![regexp "^${prefix}(\[A-Za-z0-9_\]+)\\s*=\\s*(\\S+)\$" $line -> size number]} {
            error "line $row: cannot read '$line'"
        }
        if {$size ni $sizes} {
            error "line $row: '$size' is not a $what size"
        }
        if {[dict exists $figures $prefix $size]} {
            error "line $row: $prefix$size is printed twice"
        }
        dict set figures $prefix $size [bench_post::value $number "line $row, $prefix$size"]
        incr found
    }
    if {$found == 0} {
        error "no [join $prefixes { or }] value found"
    }
    foreach size $sizes {
        foreach prefix $prefixes {
            if {![dict exists $figures $prefix $size]} {
                error "no $prefix value for $size"
            }
        }
    }
    return $figures
}

# the worst magnitude as NAME, then each size's magnitude as NAME_SIZE
proc bench_post::worst_lines {name values} {
    set lines [list "$name = [bench_post::worst $values]"]
    dict for {size value} $values {
        lappend lines "${name}_$size = [expr {abs($value)}]"
    }
    return [join $lines \n]
}

# largest magnitude in a dict of values
proc bench_post::worst {values} {
    if {[dict size $values] == 0} {
        error "no values to pick from"
    }
    set worst 0.0
    dict for {size value} $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Runs a post script's main proc when the script is run, not sourced.
proc bench_post::main {script tool body} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} {
        return
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "$tool: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$tool: $message"
        exit 1
    }
}
