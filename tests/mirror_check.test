package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build mirror_check]
source [file join $root tests spice.tcl]
set models [file join [file dirname $kit] continuous]
source [file join $root benches mirror_post.tcl]

# The planted faults: one stacked finger (mirror and cascode) is left out
# of a copy of the written netlist. The x4 mirror loses one of its eight
# output fingers, so it must read 7/8 of 4 x 0.1 mA, -12.5 %. The x1 mirror
# loses one of its four reference fingers, so the other three carry 0.2 mA
# at 4/3 of the density and the output reads 4/3 of 0.2 mA, +33.3 %. The
# pfet mirror is left alone and must stay inside the 1 % row.
set plants {
    cascode_mirror_n_w5_l0p5_x1 {XMR4 XCR4}
    cascode_mirror_n_w5_l0p5_x4 {XMO8 XCO8}
    cascode_mirror_p_w4_l1_x2 {}
}
set hand {
    cascode_mirror_n_w5_l0p5_x1 {33.333333333333336 2.6666666666666666e-4 Vout_x1}
    cascode_mirror_n_w5_l0p5_x4 {-12.5 3.5e-4 Vout_x4}
}
set samples 30

proc read_text {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc printed {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $log -> value]} {
        error "ngspice printed no $name"
    }
    return [bench_post::value $value $name]
}

proc sizes {} {
    global root
    return [mirror_post::sizes [file join $root layout sizes primitives.mk]]
}

# Make builds every mirror that the bench instantiates. Each netlist is
# copied, with the planted lines left out when asked, and the copies are
# returned as include lines.
proc netlists {planted} {
    global root work plants
    make_cells [sizes]
    file mkdir $work
    set includes {}
    foreach size [sizes] {
        set text [read_text [file join $root build spice $size.spice]]
        set drop [expr {$planted && [dict exists $plants $size] ? [dict get $plants $size] : {}}]
        set kept {}
        set dropped 0
        foreach line [split $text \n] {
            if {[lindex $line 0] in $drop} {
                incr dropped
                continue
            }
            lappend kept $line
        }
        if {$dropped != [llength $drop]} {
            error "$size.spice has no line for one of: $drop"
        }
        set copy [file join $work [expr {$planted ? "planted" : "clean"}]_$size.spice]
        write_text $copy [join $kept \n]
        append includes ".include $copy\n"
    }
    return $includes
}

# The bench with the given header and netlists, and extra lines after op.
proc bench {header includes probes} {
    global root
    set lines [split [read_text [file join $root benches mirror.sp]] \n]
    set deck [lindex $lines 0]\n$header$includes
    set found 0
    foreach line [lrange $lines 1 end] {
        append deck $line\n
        if {[string trim $line] eq "op"} {
            append deck $probes
            incr found
        }
    }
    if {$found != 1} {
        error "benches/mirror.sp no longer has one op line"
    }
    return $deck
}

# planted run

proc planted {} {
    global hand
    if {[info exists ::planted_result]} {
        return $::planted_result
    }
    set probes ""
    dict for {size values} $hand {
        append probes "print i([lindex $values 2])\n"
    }
    set log [ngspice_run planted [bench [sizing::header tt "" 0 1] [netlists 1] $probes]]
    set result [dict create errors [mirror_post::parse $log [sizes]]]
    dict for {size values} $hand {
        set source [string tolower [lindex $values 2]]
        dict set result current $size [printed $log "i\\($source\\)"]
    }
    set ::planted_result $result
    return $result
}

# nominal run with the mirror fingers' operating point

proc nominal {} {
    if {[info exists ::nominal_result]} {
        return $::nominal_result
    }
    set probes ""
    foreach quantity {gm id} {
        append probes "let ${quantity}_sum = 0\n"
        foreach branch {R O} {
            for {set finger 1} {$finger <= 4} {incr finger} {
                append probes "let ${quantity}_sum = ${quantity}_sum +\
                    @m.xx1.xm$branch$finger.msky130_fd_pr__nfet_01v8\[$quantity\]\n"
            }
        }
        append probes "print ${quantity}_sum\n"
    }
    set log [ngspice_run nominal [bench [sizing::header tt "" 0 1] [netlists 0] $probes]]
    set result [dict create errors [mirror_post::parse $log [sizes]] \
        gm_over_id [expr {[printed $log gm_sum] / [printed $log id_sum]}]]
    set ::nominal_result $result
    return $result
}

# mismatch samples of the clean netlists

proc spread {} {
    global samples
    if {[info exists ::spread_result]} {
        return $::spread_result
    }
    set includes [netlists 0]
    set values {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set log [ngspice_run sample_$seed [bench [sizing::header tt "" 1 $seed] $includes ""]]
        lappend values [dict get [mirror_post::parse $log [sizes]] cascode_mirror_n_w5_l0p5_x1]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($samples)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set ::spread_result [expr {sqrt($sum / ($samples - 1))}]
    return $::spread_result
}

# Pelgrom estimate

# Each finger's threshold moves by the kit's matching constant over
# sqrt(w l), times the nfet_01v8 geometry terms of its delvto. The output
# moves against the reference by gm/id times the difference of the two
# branches' mean thresholds, and the cascodes only shift the mirror drains.
proc pelgrom {} {
    global models
    set global [read_text [file join $models models_global.spice]]
    set fets [read_text [file join $models models_fet.spice]]
    set number {([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)}
    if {![regexp "sw_mm_vth0_sky130_fd_pr__nfet_01v8\\s*=\\s*$number" $global -> constant]} {
        error "models_global.spice holds no nfet_01v8 matching constant"
    }
    if {![regexp {\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?\.ends} $fets device]} {
        error "models_fet.spice holds no sky130_fd_pr__nfet_01v8"
    }
    set pattern "delvto\\s*=\\s*\\x7bswx_vth\\*\\($number\\*$number/l\\+$number\\)\\*\\($number\\*$number/w\\+$number\\)\\*\\($number\\*$number/\\(w\\*l\\)\\+$number\\)\\x7d"
    if {![regexp $pattern $device -> l1 l2 l3 w1 w2 w3 a1 a2 a3]} {
        error "the nfet_01v8 delvto has another form"
    }
    set w 5.0
    set l 0.5
    set finger [expr {$constant / sqrt($w * $l) * ($l1 * $l2 / $l + $l3) * ($w1 * $w2 / $w + $w3) \
        * ($a1 * $a2 / ($w * $l) + $a3)}]
    set gm_over_id [dict get [nominal] gm_over_id]
    return [dict create finger_v $finger \
        sigma_pct [expr {100 * $gm_over_id * $finger * sqrt(1.0 / 4 + 1.0 / 4)}]]
}

# saturation margins

# V_DS - V_DSAT of every mirror and cascode finger, as magnitudes, in a dict
# of size, then finger, at one corner of the clean netlists.
proc margins {corner} {
    global root work
    set instances [dict create]
    foreach {line name size} [regexp -all -inline -line {^X(\S+)\s.*\s(cascode_mirror_\S+)$} \
            [read_text [file join $root benches mirror.sp]]] {
        dict set instances $size [string tolower $name]
    }
    set includes [netlists 0]
    set probes ""
    set names [dict create]
    foreach size [sizes] {
        if {![dict exists $instances $size]} {
            error "benches/mirror.sp has no instance of $size"
        }
        set text [read_text [file join $work clean_$size.spice]]
        set type [expr {[string match *pfet_01v8* $text] ? "pfet" : "nfet"}]
        foreach line [split $text \n] {
            if {![regexp {^(X[MC][RO]\d+)\s} $line -> finger]} {
                continue
            }
            set device "@m.x[dict get $instances $size].[string tolower $finger].msky130_fd_pr__${type}_01v8"
            set name margin_[incr count]
            append probes "let $name = abs($device\[vds\]) - abs($device\[vdsat\])\nprint $name\n"
            dict set names $name [list $size $finger]
        }
    }
    set log [ngspice_run margins_$corner [bench [sizing::header $corner] $includes $probes]]
    set result [dict create]
    dict for {name where} $names {
        dict set result {*}$where [printed $log $name]
    }
    return $result
}

test mirror_check-1.1 {the clean mirrors read inside the 1 % row} -body {
    set errors [dict get [nominal] errors]
    set worst [tcl::mathfunc::max 0 {*}[lmap value [dict values $errors] {expr {abs($value)}}]]
    list [lsort [dict keys $errors]] [expr {$worst < 1}]
} -result [list [lsort [sizes]] 1]

test mirror_check-1.2 {the planted ratio errors agree with the hand values within 10 % and in sign} -body {
    set errors [dict get [planted] errors]
    set result {}
    dict for {size values} $hand {
        lappend result [agree [dict get $errors $size] [lindex $values 0] 0.10]
    }
    list $result $errors
} -match glob -result {{1 1} *}

test mirror_check-1.3 {the planted output currents are the hand currents within 1 %} -body {
    set result {}
    dict for {size values} $hand {
        lappend result [agree [dict get [planted] current $size] [lindex $values 1] 0.01]
    }
    list $result [dict get [planted] current]
} -match glob -result {{1 1} *}

test mirror_check-1.4 {the untouched pfet mirror stays inside 1 % beside the planted ones} -body {
    expr {abs([dict get [planted] errors cascode_mirror_p_w4_l1_x2]) < 1}
} -result 1

test mirror_check-1.5 {a missing output finger reads low and a missing reference finger high} -body {
    set errors [dict get [planted] errors]
    list [expr {[dict get $errors cascode_mirror_n_w5_l0p5_x4] < 0}] [expr {[dict get $errors cascode_mirror_n_w5_l0p5_x1] > 0}]
} -result {1 1}

test mirror_check-2.1 "the $samples-sample sigma of the x1 mirror is the Pelgrom estimate within 35 %" -body {
    set sample [spread]
    set estimate [dict get [pelgrom] sigma_pct]
    list [agree $sample $estimate 0.35] $sample $estimate
} -match glob -result {1 *}

test mirror_check-4.1 {every mirror and cascode finger keeps 50 mV of V_DS - V_DSAT at the outer corners} -body {
    set short {}
    foreach corner {ss_cold ss_hot ff_cold ff_hot tt_hot} {
        dict for {size fingers} [margins $corner] {
            dict for {finger margin} $fingers {
                if {$margin < 0.05} {
                    lappend short "$size $finger at $corner: [format %.3f $margin] V"
                }
                if {![info exists ::least] || $margin < [lindex $::least 0]} {
                    set ::least [list $margin $size $finger $corner]
                }
            }
        }
    }
    set short
} -result {}

# record of the numbers

test mirror_check-3.1 {the numbers are written down} -body {
    set channel [open [file join $work numbers.txt] w]
    dict for {size value} [dict get [nominal] errors] {
        puts $channel "clean_pct_$size = $value"
    }
    dict for {size value} [dict get [planted] errors] {
        puts $channel "planted_pct_$size = $value"
    }
    dict for {size values} $hand {
        puts $channel "hand_pct_$size = [lindex $values 0]"
        puts $channel "current_a_$size = [dict get [planted] current $size]"
        puts $channel "hand_current_a_$size = [lindex $values 1]"
    }
    puts $channel "gm_over_id = [dict get [nominal] gm_over_id]"
    puts $channel "finger_sigma_v = [dict get [pelgrom] finger_v]"
    puts $channel "pelgrom_sigma_pct = [dict get [pelgrom] sigma_pct]"
    puts $channel "sample_sigma_pct = [spread]"
    if {[info exists ::least]} {
        puts $channel "least_margin_v = [lindex $::least 0] ([lrange $::least 1 end])"
    }
    close $channel
    file readable [file join $work numbers.txt]
} -result 1

cleanupTests
