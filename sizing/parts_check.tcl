# Second calculation of the parts view's bandwidth, beside its simulation

namespace eval parts_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable junction [file join $root build spice limiting_amp.spice]
    variable parts [file join $root build spice limiting_amp_parts.spice]
    variable extracted [file join $root build extracted]

    variable corner tt
    variable load_fF 200
    variable nodes {1 {O1P O1N} 2 {O2P O2N} 3 {O3P O3N} 4 {O4P O4N} 5 {OUTP OUTN}}
    variable rails {VDD VSS VSUB}

    # 30 % catches a factor of two either way and leaves room for what the
    # hand ratio leaves out: the wiring resistance, and the Miller share of
    # the wiring between a pair's gates and drains.
    variable tolerance 0.3

    # Each stage output must gain some wiring on both sides, at least this
    # much, and the two sides must agree within a share of the P side's.
    # The cells are drawn as mirror pairs, so a side that is missing a part
    # or counted twice is far past 5 %, while the sides differ today by
    # under 1 fF in 50 to 70 fF.
    variable least_added 5e-15
    variable balance 0.05
}

foreach part {spice netlist budget block_check} {
    source [file join $parts_check::root sizing $part.tcl]
}

# extracted cells

# Magic names the pieces of a net NET__something, and the net itself NET.
proc parts_check::net {piece} {
    regsub {__.*$} $piece {} net
    return $net
}

proc parts_check::ports {text where} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            return [dict create name $name ports [regexp -all -inline {\S+} $rest]]
        }
    }
    error "$where has no .subckt line"
}

# every C element as {net net farads}
proc parts_check::capacitors {text where} {
    set found {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {![regexp -nocase {^\s*c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$where, line $row: '[string trim $line]' is not a capacitor between two nets"
        }
        lassign $fields -> first second value
        set value [sizing::not_negative "$where, line $row: capacitance" $value]
        lappend found [list [parts_check::net $first] [parts_check::net $second] $value]
    }
    return $found
}

# the two ends of every resistor device whose ends are on different nets
proc parts_check::segments {text} {
    set found {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]] || [llength $fields] < 5
                || ![string match *res_* [lindex $fields 4]]} {
            continue
        }
        set first [parts_check::net [lindex $fields 1]]
        set second [parts_check::net [lindex $fields 2]]
        if {$first ne $second} {
            lappend found [list $first $second]
        }
    }
    return $found
}

# Every leg of resistor segments as its nets from one port to another,
# each leg once
proc parts_check::legs {segments ports} {
    set links [dict create]
    foreach segment $segments {
        lassign $segment first second
        dict lappend links $first $second
        dict lappend links $second $first
    }
    set legs {}
    foreach start $ports {
        if {![dict exists $links $start]} {
            continue
        }
        foreach next [dict get $links $start] {
            set leg [list $start]
            set previous $start
            set current $next
            while {$current ni $ports} {
                lappend leg $current
                set onward [lsearch -all -inline -not -exact [dict get $links $current] $previous]
                if {[llength $onward] != 1} {
                    error "net $current joins [llength [dict get $links $current]] segments, not two"
                }
                set previous $current
                set current [lindex $onward 0]
            }
            lappend leg $current
            if {[string compare $start $current] < 0} {
                lappend legs $leg
            }
        }
    }
    return $legs
}

# Swing of each net of a cell against its node's P side: +1 on P, -1 on N
# and 0 elsewhere. A leg from the node to a rail is a load, and a net i
# segments from the rail end of its n segments swings i / n of its end.
proc parts_check::swings {wiring legs node rails} {
    lassign $node positive negative
    set swings [dict create]
    dict for {port net} $wiring {
        if {$net eq $positive} {
            dict set swings $port 1.0
        } elseif {$net eq $negative} {
            dict set swings $port -1.0
        }
    }
    foreach leg $legs {
        set first [dict get $wiring [lindex $leg 0]]
        set last [dict get $wiring [lindex $leg end]]
        if {$last in $rails && [dict exists $swings [lindex $leg 0]]} {
            set leg [lreverse $leg]
        } elseif {$first ni $rails || ![dict exists $swings [lindex $leg end]]} {
            continue
        }
        set count [expr {[llength $leg] - 1}]
        set end [dict get $swings [lindex $leg end]]
        for {set index 1} {$index < $count} {incr index} {
            dict set swings [lindex $leg $index] [expr {$end * $index / double($count)}]
        }
    }
    return $swings
}

# The capacitance that each side of the node sees. A capacitor whose ends
# swing v1 and v2 stores C (v1 - v2)^2, and one between the two sides is
# shared between them, so a capacitor to a rail counts once and one from P
# to N twice on each side. A load leg's inner net counts C v^2, the
# first-order term of the leg's impedance, which for a uniform line driven
# at one end and held at the other puts a third of its capacitance on the
# driven end. Nets of other nodes (the pairs' gates and sources, the next
# stage's drains) are taken as quiet, so the Miller share of the wiring
# between a pair's gates and drains is left out.
proc parts_check::seen {capacitors swings} {
    set sides [dict create P 0.0 N 0.0]
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        set one [expr {[dict exists $swings $first] ? [dict get $swings $first] : 0.0}]
        set two [expr {[dict exists $swings $second] ? [dict get $swings $second] : 0.0}]
        set energy [expr {$value * ($one - $two) ** 2}]
        if {$one * $two < 0} {
            dict set sides P [expr {[dict get $sides P] + $energy / 2}]
            dict set sides N [expr {[dict get $sides N] + $energy / 2}]
        } elseif {$one + $two > 0} {
            dict set sides P [expr {[dict get $sides P] + $energy}]
        } elseif {$one + $two < 0} {
            dict set sides N [expr {[dict get $sides N] + $energy}]
        }
    }
    return $sides
}

# One placed cell's share of a node: its file read and its ports wired to
# the block's nets in the order of its .subckt line
proc parts_check::cell_share {folder cell nets node rails} {
    set path [file join $folder $cell.spice]
    set text [sizing::read_text $path]
    set header [parts_check::ports $text $path]
    if {[dict get $header name] ne $cell} {
        error "$path holds [dict get $header name], not $cell"
    }
    set ports [dict get $header ports]
    if {[llength $ports] != [llength $nets]} {
        error "$cell has [llength $ports] ports and its instance [llength $nets] nets"
    }
    set wiring [dict create]
    foreach port $ports net $nets {
        dict set wiring $port $net
    }
    set legs [parts_check::legs [parts_check::segments $text] $ports]
    return [parts_check::seen [parts_check::capacitors $text $path] [parts_check::swings $wiring $legs $node $rails]]
}

# schematic

# every subcircuit as {ports .. instances {{name nets cell} ..}}
proc parts_check::subcircuits {text} {
    set found [dict create]
    set inside ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt [lindex $fields 0]]} {
            set inside [lindex $fields 1]
            dict set found $inside [dict create ports [lrange $fields 2 end] instances {}]
        } elseif {[string match -nocase .ends [lindex $fields 0]]} {
            set inside ""
        } elseif {$inside ne "" && [string match -nocase x* [lindex $fields 0]]} {
            set fields [lmap field $fields {expr {[string match *=* $field] ? [continue] : $field}}]
            dict with found $inside {
                lappend instances [list [lindex $fields 0] [lrange $fields 1 end-1] [lindex $fields end]]
            }
        }
    }
    return $found
}

# The primitive cells under a subcircuit as {path cell nets}, with the nets
# named as in the subcircuit and an inner net by its instance path. A
# primitive is a cell that places no other subcircuit of the text.
proc parts_check::placed {subcircuits cell {path ""} {wiring {}}} {
    if {![dict exists $subcircuits $cell]} {
        error "no subcircuit $cell"
    }
    set found {}
    foreach instance [dict get $subcircuits $cell instances] {
        lassign $instance name nets child
        set nets [lmap net $nets {
            expr {[dict exists $wiring $net] ? [dict get $wiring $net] : ($path eq "" ? $net : "$path.$net")}
        }]
        set where [expr {$path eq "" ? $name : "$path.$name"}]
        set composite 0
        if {[dict exists $subcircuits $child]} {
            foreach inner [dict get $subcircuits $child instances] {
                if {[dict exists $subcircuits [lindex $inner 2]]} {
                    set composite 1
                }
            }
        }
        if {$composite} {
            set ports [dict get $subcircuits $child ports]
            if {[llength $ports] != [llength $nets]} {
                error "$where: $child has [llength $ports] ports and the instance [llength $nets] nets"
            }
            set inner [dict create]
            foreach port $ports net $nets {
                dict set inner $port $net
            }
            lappend found {*}[parts_check::placed $subcircuits $child $where $inner]
        } else {
            lappend found [list $where $child $nets]
        }
    }
    return $found
}

# Every cell on a node with its share, and the node's sums
proc parts_check::node_share {placed node folder rails} {
    set shares {}
    set sides [dict create P 0.0 N 0.0]
    foreach cell $placed {
        lassign $cell path name nets
        if {[lindex $node 0] ni $nets && [lindex $node 1] ni $nets} {
            continue
        }
        set share [parts_check::cell_share $folder $name $nets $node $rails]
        lappend shares $path $share
        foreach side {P N} {
            dict set sides $side [expr {[dict get $sides $side] + [dict get $share $side]}]
        }
    }
    if {[llength $shares] == 0} {
        error "no cell on [join $node /]"
    }
    return [dict create cells $shares P [dict get $sides P] N [dict get $sides N]]
}

# the added capacitance on every stage output, in farads
proc parts_check::added {schematic folder} {
    variable nodes
    variable rails
    set placed [parts_check::placed [parts_check::subcircuits $schematic] limiting_amp]
    set found [dict create]
    dict for {index node} $nodes {
        dict set found $index [parts_check::node_share $placed $node $folder $rails]
    }
    return $found
}

# "pass" when both sides of a node gain more than the least added
# capacitance and differ by under the balance share of the P side
proc parts_check::balanced {positive negative} {
    variable least_added
    variable balance
    set positive [sizing::number "added capacitance, P side" $positive]
    set negative [sizing::number "added capacitance, N side" $negative]
    return [expr {$positive > $least_added && $negative > $least_added \
        && abs($positive - $negative) < $balance * $positive ? "pass" : "miss"}]
}

# hand cascade

# each stage's pole in MHz, with a capacitance added to its output node
proc parts_check::poles {table probe stages added {load 200e-15}} {
    if {[llength $added] != 5} {
        error "[llength $added] added capacitances, not 5"
    }
    set poles {}
    foreach index {1 2 3 4 5} extra $added {
        set resistance [block_check::node_resistance [dict get $stages $index]]
        set capacitance [expr {[block_check::node_capacitance $table $probe $stages $index $load] \
            + [sizing::not_negative "added capacitance of stage $index" $extra]}]
        lappend poles [expr {1.0 / (2 * acos(-1) * $resistance * $capacitance) / 1e6}]
    }
    return $poles
}

# the cascade with each stage's degeneration zero, in MHz
proc parts_check::hand_bandwidth {table probe stages added {load 200e-15}} {
    set poles [parts_check::poles $table $probe $stages $added $load]
    return [block_check::degenerated_bandwidth [block_check::stage_responses $table $probe $stages $poles]]
}

# The parts view's bandwidth by hand: the junction view's simulated figure
# times the hand cascade's ratio with and without the added capacitance
proc parts_check::estimate {junction_mhz with_mhz without_mhz} {
    set junction_mhz [sizing::positive "junction view's bandwidth" $junction_mhz]
    set with_mhz [sizing::positive "hand bandwidth with the added capacitance" $with_mhz]
    set without_mhz [sizing::positive "hand bandwidth without it" $without_mhz]
    return [expr {$junction_mhz * $with_mhz / $without_mhz}]
}

# simulation

# The gain and bandwidth of a netlist at a corner, from the ac bench's
# differential sweep alone (block_check::run_dm). The bench's other
# analyses would each find the operating point again, about 15 s each on
# the parts view, for figures that this check does not read.
proc parts_check::simulate {corner folder netlist} {
    return [block_check::run_dm $corner $folder $netlist]
}

# report

proc parts_check::table_text {added} {
    set lines [list "added capacitance on each stage output, as a differential signal sees it (fF)" \
        [format "%-6s %7s %7s   %s" node P N "by cell (mean of P and N)"]]
    dict for {index share} $added {
        set cells [lmap {path sides} [dict get $share cells] {
            format "%s %.2f" $path [expr {([dict get $sides P] + [dict get $sides N]) * 0.5e15}]
        }]
        lappend lines [format "%-6s %7.2f %7.2f   %s" [expr {$index == 5 ? "OUT" : "O$index"}] \
            [expr {[dict get $share P] * 1e15}] [expr {[dict get $share N] * 1e15}] [join $cells {, }]]
    }
    return [join $lines \n]
}

# The comparison at the corner and every figure behind it
proc parts_check::measure {table folder} {
    variable junction
    variable parts
    variable extracted
    variable corner
    variable load_fF
    variable tolerance
    set folder [file normalize $folder]
    file mkdir $folder
    set load [expr {$load_fF * 1e-15}]

    # the poles take the mean of the two sides
    set added [parts_check::added [sizing::read_text $junction] $extracted]
    set mean [lmap index {1 2 3 4 5} {expr {([dict get $added $index P] + [dict get $added $index N]) / 2}}]

    set stages [block_check::hand_stages $table $corner [file join $folder budget]]
    set probe [block_check::probe $table $corner [file join $folder probe] $junction]
    set without [parts_check::hand_bandwidth $table $probe $stages {0 0 0 0 0} $load]
    set with [parts_check::hand_bandwidth $table $probe $stages $mean $load]

    set junction_run [parts_check::simulate $corner [file join $folder junction] $junction]
    set parts_run [parts_check::simulate $corner [file join $folder parts] $parts]
    set hand [parts_check::estimate [dict get $junction_run bw_mhz] $with $without]
    set row [block_check::compare "parts view's bandwidth (MHz), $corner" $hand [dict get $parts_run bw_mhz] $tolerance]
    return [dict create row $row added $added hand_with $with hand_without $without \
        poles_with [parts_check::poles $table $probe $stages $mean $load] \
        poles_without [parts_check::poles $table $probe $stages {0 0 0 0 0} $load] \
        junction $junction_run parts $parts_run]
}
