package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches ac_post.tcl]

set pi [expr {acos(-1)}]
set three_db [expr {10 ** 0.3}]

# synthetic responses

# the bench's dec 50 grid from 1 kHz, up to a stop frequency
proc grid {stop} {
    set frequencies {}
    for {set k 0} {1e3 * 10 ** ($k / 50.0) <= $stop * (1 + 1e-9)} {incr k} {
        lappend frequencies [expr {1e3 * 10 ** ($k / 50.0)}]
    }
    return $frequencies
}

proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

# A0 / ((1 + f_l/jf)(1 + jf/f_h))
proc bandpass {a0 low high f} {
    return [divide [list $a0 0.0] [multiply [list 1.0 [expr {-$low / $f}]] [list 1.0 [expr {$f / $high}]]]]
}

# A0 / ((1 + f_l/jf)(1 - (f/f_n)^2 + jf/(Q f_n)))
proc resonant {a0 low natural q f} {
    set x [expr {$f / $natural}]
    return [divide [list $a0 0.0] [multiply [list 1.0 [expr {-$low / $f}]] [list [expr {1 - $x * $x}] [expr {$x / $q}]]]]
}

proc bandpass_db {a0 low high f} {
    return [expr {20 * log10([expr hypot([join [bandpass $a0 $low $high $f] ,])])}]
}

# gain A0 that puts the band-pass at a given dB at 100 MHz
proc a0_for {db low high} {
    set f 100e6
    return [expr {10 ** ($db / 20.0) * sqrt((1 + ($low / $f) ** 2) * (1 + ($f / $high) ** 2))}]
}

# high pole that puts the upper 3 dB point, against 100 MHz, at f_c
proc high_for {crossing low} {
    set f 100e6
    set a [expr {1 + ($low / $f) ** 2}]
    set c [expr {1 + ($low / $crossing) ** 2}]
    set y [expr {($::three_db * $a - $c) / ($c * $crossing ** 2 - $::three_db * $a * $f ** 2)}]
    return [expr {1 / sqrt($y)}]
}

# low pole that puts the lower 3 dB point, against 100 MHz, at f_c
proc low_for {crossing high} {
    set f 100e6
    set b [expr {1 + ($f / $high) ** 2}]
    set c [expr {1 + ($crossing / $high) ** 2}]
    set z [expr {($::three_db * $b - $c) / ($c / $crossing ** 2 - $::three_db * $b / $f ** 2)}]
    return [expr {sqrt($z)}]
}

# Both 3 dB points of the band-pass are the roots in f^2 of
# x^2/f_h^2 + (1 + f_l^2/f_h^2 - K) x + f_l^2 = 0, K the 100 MHz level plus 3 dB.
proc corners {low high} {
    set f 100e6
    set k [expr {$::three_db * (1 + ($low / $f) ** 2) * (1 + ($f / $high) ** 2)}]
    set a [expr {1 / $high ** 2}]
    set b [expr {1 + ($low / $high) ** 2 - $k}]
    set c [expr {$low ** 2}]
    set root [expr {sqrt($b * $b - 4 * $a * $c)}]
    return [list [expr {sqrt((-$b - $root) / (2 * $a))}] [expr {sqrt((-$b + $root) / (2 * $a))}]]
}

proc rows_of {shape arguments {stop 1e10}} {
    return [lmap f [grid $stop] {list $f {*}[$shape {*}$arguments $f]}]
}

proc points_of {shape arguments} {
    return [ac_post::levels [rows_of $shape $arguments] test]
}

# as wrdata writes it
proc sweep_text {rows} {
    return [join [lmap row $rows {
        join [lmap value $row {format " %.10e" $value}] " "
    }] \n]\n
}

proc near {value expected tolerance} {
    if {abs($value / $expected - 1) <= $tolerance} {
        return ok
    }
    return "$value is not within [expr {100 * $tolerance}] % of $expected"
}

# a run folder

set margin_names {}
foreach stage {1 2 3 4 5} {
    foreach tail {1 2} {
        foreach device {mo co} {
            lappend margin_names xs$stage.xt$tail.$device
        }
    }
}
lappend margin_names xloop.xstail.mo xloop.xstail.co xloop.xftail.mo xloop.xftail.co

proc margin_lines {values} {
    return [lmap name $::margin_names value $values {string cat "margin $name " $value}]
}

proc log_text {total {margins {}}} {
    if {$margins eq ""} {
        set margins [lrepeat 24 0.2]
        lset margins 9 0.0512
        lset margins 22 0.09
    }
    return [join [list \
        "Circuit: * run at tt, 1.8 v, 27 c" \
        "No. of Data Rows : 1" \
        "idd_ma = 3.38985" \
        "loop_vdiff_mv = 4.47642E-10" \
        {*}[margin_lines $margins] \
        "No. of Data Rows : 316" \
        "onoise_total_v $total" \
        "Note: Simulation executed from .control section"] \n]\n
}

# Band-pass of 45 dB at 100 MHz, flat 20 nV/rtHz output noise, a supply
# path 60 dB under the signal and 40 fF at the input.
set run_low 300e3
set run_high 1.2e9
set run_a0 [a0_for 45 $run_low $run_high]
set noise_end [lindex [grid 2e9] end]
set run_power [expr {20e-9 ** 2 * ($noise_end - 1e3)}]

proc write_run {dir {replace {}}} {
    file mkdir $dir
    set dm [rows_of bandpass [list $::run_a0 $::run_low $::run_high]]
    set files [dict create \
        run.log [log_text [expr {sqrt($::run_power)}]] \
        ac_dm.txt [sweep_text $dm] \
        ac_dd.txt [sweep_text [lmap row $dm {lassign $row f re im; list $f [expr {$re / 1e3}] [expr {$im / 1e3}]}]] \
        ac_cin.txt [sweep_text [list [list 625e6 -1e-6 [expr {2 * $::pi * 625e6 * 40e-15}]]]] \
        ac_noise.txt [sweep_text [lmap f [grid 2e9] {list $f 20e-9}]]]
    dict for {name text} [dict merge $files $replace] {
        set path [file join $dir $name]
        file delete -force $path
        if {$text ne "absent"} {
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $dir
}

proc run_folder {{replace {}}} {
    return [write_run [file join [temporaryDirectory] ac_post_run] $replace]
}

# Run the script as signoff does, in the project root with SIGNOFF_DIR set.
proc run_post {dir} {
    set saved [pwd]
    cd $::root
    set ::env(SIGNOFF_DIR) $dir
    set status 0
    if {[catch {exec tclsh benches/ac_post.tcl} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "stderr only"}]
    }
    unset ::env(SIGNOFF_DIR)
    cd $saved
    return [list $status $output]
}

# gain

test ac_post-1.1 "gain at 100 MHz of a band-pass" -body {
    set points [points_of bandpass [list [a0_for 45.5 300e3 1.2e9] 300e3 1.2e9]]
    format %.9f [ac_post::gain_db $points test]
} -result 45.500000000

test ac_post-1.2 "gain just under 40 dB" -body {
    set value [ac_post::gain_db [points_of bandpass [list [a0_for 39.99 300e3 1.2e9] 300e3 1.2e9]] test]
    list [expr {$value < 40}] [format %.6f $value]
} -result {1 39.990000}

test ac_post-1.3 "gain just over 40 dB" -body {
    set value [ac_post::gain_db [points_of bandpass [list [a0_for 40.01 300e3 1.2e9] 300e3 1.2e9]] test]
    list [expr {$value > 40}] [format %.6f $value]
} -result {1 40.010000}

test ac_post-1.4 "100 MHz off the grid is read between its neighbours in log frequency" -body {
    near [ac_post::gain_db {{90e6 40.0} {110e6 38.0}} test] [expr {40.0 - 2.0 * log(100.0 / 90) / log(110.0 / 90)}] 1e-12
} -result ok

test ac_post-1.5 "a sweep that stops under 100 MHz" -body {
    ac_post::gain_db {{1e3 40.0} {90e6 40.0}} ac_dm.txt
} -returnCodes error -result "ac_dm.txt: no points around 100e6 Hz"

# bandwidth and low corner

test ac_post-2.1 "both corners of a band-pass against the roots of its quadratic" -body {
    set points [points_of bandpass [list 200.0 300e3 1.2e9]]
    set gain [ac_post::gain_db $points test]
    lassign [corners 300e3 1.2e9] low high
    list [near [ac_post::bandwidth_hz $points $gain test] $high 5e-4] \
        [near [ac_post::low_corner_hz $points $gain test] $low 5e-4]
} -result {ok ok}

test ac_post-2.2 "bandwidth just under 800 MHz" -body {
    set high [high_for 799e6 300e3]
    set points [points_of bandpass [list 200.0 300e3 $high]]
    set value [ac_post::bandwidth_hz $points [ac_post::gain_db $points test] test]
    list [expr {$value < 800e6}] [near $value 799e6 5e-4]
} -result {1 ok}

test ac_post-2.3 "bandwidth just over 800 MHz" -body {
    set high [high_for 801e6 300e3]
    set points [points_of bandpass [list 200.0 300e3 $high]]
    set value [ac_post::bandwidth_hz $points [ac_post::gain_db $points test] test]
    list [expr {$value > 800e6}] [near $value 801e6 5e-4]
} -result {1 ok}

test ac_post-2.4 "low corner just under 1 MHz" -body {
    set low [low_for 0.99e6 1.2e9]
    set points [points_of bandpass [list 200.0 $low 1.2e9]]
    set value [ac_post::low_corner_hz $points [ac_post::gain_db $points test] test]
    list [expr {$value < 1e6}] [near $value 0.99e6 5e-4]
} -result {1 ok}

test ac_post-2.5 "low corner just over 1 MHz" -body {
    set low [low_for 1.01e6 1.2e9]
    set points [points_of bandpass [list 200.0 $low 1.2e9]]
    set value [ac_post::low_corner_hz $points [ac_post::gain_db $points test] test]
    list [expr {$value > 1e6}] [near $value 1.01e6 5e-4]
} -result {1 ok}

test ac_post-2.6 "the crossing is read in dB against log frequency" -body {
    ac_post::bandwidth_hz {{1e8 40.0} {1e9 39.0} {1e10 35.0}} 40.0 test
} -result [expr {1e9 * 10 ** 0.5}]

test ac_post-2.7 "the first fall above 100 MHz, not a later one" -body {
    ac_post::bandwidth_hz {{1e8 40.0} {2e8 36.0} {4e8 40.0} {8e8 30.0}} 40.0 test
} -result [expr {1e8 * 2 ** 0.75}]

test ac_post-2.8 "the nearest fall below 100 MHz, not a lower one" -body {
    near [ac_post::low_corner_hz {{1e3 30.0} {1e5 40.0} {1e6 36.0} {1e7 40.0} {1e8 40.0}} 40.0 test] [expr {1e6 * 10 ** 0.25}] 1e-12
} -result ok

test ac_post-2.9 "a gain that holds up to the end of the sweep has no bandwidth" -body {
    set points [points_of bandpass [list 200.0 300e3 1e12]]
    ac_post::bandwidth_hz $points [ac_post::gain_db $points test] ac_dm.txt
} -returnCodes error -result "ac_dm.txt: the gain never falls 3 dB above 100e6 Hz inside the sweep"

test ac_post-2.10 "a gain that holds down to 1 kHz has no low corner" -body {
    set points [points_of bandpass [list 200.0 10.0 1.2e9]]
    ac_post::low_corner_hz $points [ac_post::gain_db $points test] ac_dm.txt
} -returnCodes error -result "ac_dm.txt: the gain never falls 3 dB below 100e6 Hz inside the sweep"

test ac_post-2.11 "a fall of 2.99 dB is not a crossing" -body {
    ac_post::bandwidth_hz {{1e8 40.0} {1e9 37.01} {1e10 37.5}} 40.0 test
} -returnCodes error -match glob -result "*never falls 3 dB above*"

# peaking

test ac_post-3.1 "a plain band-pass has no peaking" -body {
    set points [points_of bandpass [list 200.0 300e3 1.2e9]]
    ac_post::peaking_db $points [ac_post::gain_db $points test]
} -result 0.0

# The peak of the second-order low-pass is Q / sqrt(1 - 1/(4 Q^2)) at
# f_n sqrt(1 - 1/(2 Q^2)). With Q = 1 the grid lands within 0.01 dB of it.
test ac_post-3.2 "resonant peak against its closed form" -body {
    set q 1.0
    set points [points_of resonant [list 200.0 300e3 1.5e9 $q]]
    set gain [ac_post::gain_db $points test]
    set top [expr {200.0 * $q / sqrt(1 - 1 / (4 * $q * $q))}]
    set expected [expr {20 * log10($top) - $gain}]
    set value [ac_post::peaking_db $points $gain]
    list [format %.2f $expected] [expr {abs($value - $expected) < 0.01}]
} -result {1.23 1}

test ac_post-3.3 "largest peak early" -body {
    ac_post::peaking_db {{1e6 50.0} {1e8 40.0} {2e8 41.5} {4e8 40.5} {8e8 40.7} {1.6e9 37.0}} 40.0
} -result 1.5

test ac_post-3.4 "largest peak late" -body {
    ac_post::peaking_db {{1e6 50.0} {1e8 40.0} {2e8 40.7} {4e8 40.5} {8e8 41.5} {1.6e9 37.0}} 40.0
} -result 1.5

test ac_post-3.5 "gain below 100 MHz does not count" -body {
    ac_post::peaking_db {{1e6 50.0} {1e8 40.0} {2e8 39.0}} 40.0
} -result 0.0

# PSRR

proc supply_rows {dm ratios} {
    set rows {}
    foreach row $dm ratio $ratios {
        lassign $row f re im
        if {$ratio eq "zero"} {
            lappend rows [list $f 0.0 0.0]
        } else {
            lappend rows [list $f [expr {$re / 10 ** ($ratio / 20.0)}] [expr {$im / 10 ** ($ratio / 20.0)}]]
        }
    }
    return $rows
}

proc psrr_of {ratios} {
    lassign [ac_post::psrr $::flat [supply_rows $::flat $ratios] dm dd] db frequency
    return [list [format %.6f $db] $frequency]
}

# a flat gain of 100 over a short grid from 1 kHz to 1 GHz
set flat [lmap f {1e3 1e4 1e5 1e6 1e7 5e7 1e8 2e8 5e8 1e9} {list [expr {double($f)}] 60.0 80.0}]

test ac_post-4.1 "PSRR just under 30 dB" -body {
    psrr_of {40 40 40 40 29.9 40 40 40 40 40}
} -result {29.900000 10000000.0}

test ac_post-4.2 "PSRR just over 30 dB" -body {
    psrr_of {40 40 40 40 30.1 40 40 40 40 40}
} -result {30.100000 10000000.0}

test ac_post-4.3 "least at the low end of the band" -body {
    psrr_of {31 35 36 37 38 39 40 1 1 1}
} -result {31.000000 1000.0}

test ac_post-4.4 "least at the high end of the band, 100 MHz included" -body {
    psrr_of {40 39 38 37 36 35 31 1 1 1}
} -result {31.000000 100000000.0}

test ac_post-4.5 "solver noise in a symmetric run reads about 250 dB" -body {
    set value [lindex [ac_post::psrr $flat [supply_rows $flat {250 252 251 250.5 249 253 250 1 1 1}] dm dd] 0]
    expr {abs($value - 249) < 1e-9}
} -result 1

test ac_post-4.6 "a point with no supply response is skipped" -body {
    psrr_of {zero 35 zero 37 38 39 40 1 1 1}
} -result {35.000000 10000.0}

test ac_post-4.7 "no supply response anywhere in the band" -body {
    ac_post::psrr $flat [supply_rows $flat {zero zero zero zero zero zero zero 1 1 1}] dm ac_dd.txt
} -returnCodes error -result "ac_dd.txt: the supply response is exactly zero at every point from 1e3 Hz to 100e6 Hz"

test ac_post-4.8 "the supply sweep on another grid" -body {
    set dd [supply_rows $flat {40 40 40 40 40 40 40 40 40 40}]
    lset dd 3 0 1.1e6
    ac_post::psrr $flat $dd ac_dm.txt ac_dd.txt
} -returnCodes error -result "ac_dd.txt: point at 1.1e6 Hz where ac_dm.txt has 1000000.0 Hz"

test ac_post-4.9 "the supply sweep shorter than the signal sweep" -body {
    ac_post::psrr $flat [lrange [supply_rows $flat {40 40 40 40 40 40 40 40 40 40}] 0 8] ac_dm.txt ac_dd.txt
} -returnCodes error -result "ac_dd.txt: 9 points against 10 in ac_dm.txt"

# noise

test ac_post-5.1 "flat spectrum, just under 400 uVrms" -body {
    set density [expr {399e-6 * 10 ** (45 / 20.0) / sqrt($noise_end - 1e3)}]
    set rows [lmap f [grid 2e9] {list $f $density}]
    near [ac_post::input_noise_uv [ac_post::noise_power $rows] 45] 399 1e-9
} -result ok

test ac_post-5.2 "flat spectrum, just over 400 uVrms" -body {
    set density [expr {401e-6 * 10 ** (45 / 20.0) / sqrt($noise_end - 1e3)}]
    set rows [lmap f [grid 2e9] {list $f $density}]
    near [ac_post::input_noise_uv [ac_post::noise_power $rows] 45] 401 1e-9
} -result ok

# Trapezoids over a dec 50 grid read a 1/f spectrum 0.04 % high.
test ac_post-5.3 "1/f spectrum against K ln(f2/f1)" -body {
    set rows [lmap f [grid 2e9] {list $f [expr {sqrt(1e-12 / $f)}]}]
    near [ac_post::noise_power $rows] [expr {1e-12 * log($noise_end / 1e3)}] 1e-3
} -result ok

test ac_post-5.4 "points beyond 1 kHz to 2 GHz are left out" -body {
    set rows [lmap f {100 500 1e3 1e6 2e9 4e9} {list $f 1.0}]
    ac_post::noise_power $rows
} -result [expr {2e9 - 1e3}]

test ac_post-5.5 "our integral 2 % above ngspice's passes" -body {
    ac_post::noise_check 1.0404e-6 1e-3 ac_noise.txt
} -result [expr {sqrt(1.0404e-6)}]

test ac_post-5.6 "our integral 2 % below ngspice's passes" -body {
    ac_post::noise_check 0.9604e-6 1e-3 ac_noise.txt
} -result [expr {sqrt(0.9604e-6)}]

test ac_post-5.7 "our integral 4 % above ngspice's fails" -body {
    ac_post::noise_check 1.0816e-6 1e-3 ac_noise.txt
} -returnCodes error -result "ac_noise.txt: integrated noise 0.00104 V against ngspice's 0.001 V, +4.00 % apart"

test ac_post-5.8 "our integral 4 % below ngspice's fails" -body {
    ac_post::noise_check 0.9216e-6 1e-3 ac_noise.txt
} -returnCodes error -result "ac_noise.txt: integrated noise 0.00096 V against ngspice's 0.001 V, -4.00 % apart"

test ac_post-5.9 "3.1 % apart fails and 2.9 % passes" -body {
    list [catch {ac_post::noise_check [expr {1.031 ** 2 * 1e-6}] 1e-3 x}] \
        [catch {ac_post::noise_check [expr {1.029 ** 2 * 1e-6}] 1e-3 x}]
} -result {1 0}

test ac_post-5.10 "a zero total from ngspice" -body {
    ac_post::noise_check 1e-6 0 run.log
} -returnCodes error -result "run.log: onoise_total_v is 0, not a noise voltage"

# input capacitance

proc cin_row {f cin} {
    return [list [list $f -1e-6 [expr {2 * $::pi * $f * $cin}]]]
}

test ac_post-6.1 "cin just under 50 fF" -body {
    format %.9f [ac_post::cin_ff [cin_row 625e6 49.9e-15] test]
} -result 49.900000000

test ac_post-6.2 "cin just over 50 fF" -body {
    format %.9f [ac_post::cin_ff [cin_row 625e6 50.1e-15] test]
} -result 50.100000000

test ac_post-6.3 "a point 0.09 % off 625 MHz is used" -body {
    format %.6f [ac_post::cin_ff [cin_row 625.5625e6 40e-15] test]
} -result 40.000000

test ac_post-6.4 "a point 0.11 % off 625 MHz fails" -body {
    ac_post::cin_ff [cin_row 624.3125e6 40e-15] ac_cin.txt
} -returnCodes error -result "ac_cin.txt: the point is at 624.3125e6 Hz, not 625e6 Hz"

test ac_post-6.5 "two rows" -body {
    ac_post::cin_ff [concat [cin_row 625e6 40e-15] [cin_row 626e6 40e-15]] ac_cin.txt
} -returnCodes error -result "ac_cin.txt: 2 rows where one was expected"

# run.log

test ac_post-7.1 "least margin first" -body {
    set values [lrepeat 24 0.2]
    lset values 0 0.0401
    ac_post::least_margin [ac_post::margins [log_text 1e-3 $values] run.log]
} -result {xs1.xt1.mo 0.0401}

test ac_post-7.2 "least margin last" -body {
    set values [lrepeat 24 0.2]
    lset values 23 0.0401
    ac_post::least_margin [ac_post::margins [log_text 1e-3 $values] run.log]
} -result {xloop.xftail.co 0.0401}

test ac_post-7.3 "a negative margin wins" -body {
    set values [lrepeat 24 0.2]
    lset values 5 -0.01
    lset values 6 0.001
    ac_post::least_margin [ac_post::margins [log_text 1e-3 $values] run.log]
} -result {xs2.xt1.co -0.01}

test ac_post-7.4 "23 margin lines" -body {
    ac_post::margins [join [lreplace [split [log_text 1e-3] \n] 10 10] \n] run.log
} -returnCodes error -result "run.log: 23 margin lines where 24 were expected"

test ac_post-7.5 "25 margin lines" -body {
    ac_post::margins "[log_text 1e-3]margin xloop.xbias.mo 0.1\n" run.log
} -returnCodes error -result "run.log: 25 margin lines where 24 were expected"

test ac_post-7.6 "a margin printed twice" -body {
    ac_post::margins "[log_text 1e-3]margin xs3.xt2.co 0.1\n" run.log
} -returnCodes error -result "run.log, line 32: margin of xs3.xt2.co is printed twice"

test ac_post-7.7 "a margin that ngspice could not evaluate" -body {
    ac_post::margins [string map {"margin xs4.xt1.mo 0.2" "margin xs4.xt1.mo \$&margin"} [log_text 1e-3]] run.log
} -returnCodes error -result "run.log, line 17, margin xs4.xt1.mo: '\$&margin' is not a number"

test ac_post-7.8 "a margin line with no value" -body {
    ac_post::margins [string map {"margin xs4.xt1.mo 0.2" "margin xs4.xt1.mo"} [log_text 1e-3]] run.log
} -returnCodes error -result "run.log, line 17: cannot read 'margin xs4.xt1.mo'"

test ac_post-7.9 "onoise_total_v" -body {
    bench_post::log_value [log_text 3.76939e-02] onoise_total_v run.log
} -result 0.0376939

test ac_post-7.10 "no onoise_total_v line" -body {
    bench_post::log_value [string map {onoise_total_v onoise} [log_text 1e-3]] onoise_total_v run.log
} -returnCodes error -result "run.log: no onoise_total_v line"

test ac_post-7.11 "onoise_total_v twice" -body {
    bench_post::log_value "[log_text 1e-3]onoise_total_v 1e-3\n" onoise_total_v run.log
} -returnCodes error -result "run.log, line 32: onoise_total_v is printed twice"

test ac_post-7.12 "onoise_total_v is nan" -body {
    bench_post::log_value [log_text nan] onoise_total_v run.log
} -returnCodes error -result "run.log, line 30, onoise_total_v: 'nan' is not a number"

test ac_post-7.13 "an error from ngspice" -body {
    bench_post::log_errors "[log_text 1e-3]Error: no such vector onoise_spectrum\n" run.log
} -returnCodes error -result "run.log, line 32: ngspice says 'Error: no such vector onoise_spectrum'"

# sweep files

test ac_post-8.1 "a wrdata sweep" -body {
    ac_post::parse_sweep " 1.0000000000e+03  1.2362103957e+00  4.9701946835e-01 \n 1.0471285481e+03  -1.2e+00  5.2e-01 \n" ac_dm.txt 3
} -result {{1000.0 1.2362103957 0.49701946835} {1047.1285481 -1.2 0.52}}

test ac_post-8.2 "a missing column" -body {
    ac_post::parse_sweep " 1.0e+03  1.2e+00  4.9e-01 \n 1.1e+03  1.2e+00 \n" ac_dm.txt 3
} -returnCodes error -result "ac_dm.txt, line 2: 2 columns where 3 were expected"

test ac_post-8.3 "a garbled number" -body {
    ac_post::parse_sweep " 1.0e+03  1.2e+00  4.9e-01 \n 1.1e+03  1.2.0  4.9e-01 \n" ac_dm.txt 3
} -returnCodes error -result "ac_dm.txt, line 2: '1.2.0' is not a number"

test ac_post-8.4 "nan in a sweep" -body {
    ac_post::parse_sweep " 1.0e+03  1.2e+00 \n 1.1e+03  -nan \n" ac_noise.txt 2
} -returnCodes error -result "ac_noise.txt, line 2: '-nan' is not a number"

test ac_post-8.5 "an overflow in a sweep" -body {
    ac_post::parse_sweep " 1.0e+03  1.2e+00 \n 1.1e+03  1e999 \n" ac_noise.txt 2
} -returnCodes error -result "ac_noise.txt, line 2: '1e999' is not finite"

test ac_post-8.6 "a frequency that does not rise" -body {
    ac_post::parse_sweep " 1.0e+03  1.2e+00 \n 1.0e+03  1.2e+00 \n" ac_noise.txt 2
} -returnCodes error -result "ac_noise.txt, line 2: frequency 1000.0 does not rise"

test ac_post-8.7 "nine points" -body {
    ac_post::check_sweep [lrange [rows_of bandpass {200.0 300e3 1.2e9}] 0 8] ac_dm.txt 1e3
} -returnCodes error -result "ac_dm.txt: 9 points, fewer than 10"

test ac_post-8.8 "a sweep that starts above 1 kHz" -body {
    ac_post::check_sweep [lrange [rows_of bandpass {200.0 300e3 1.2e9}] 1 end] ac_dm.txt 100e6
} -returnCodes error -match glob -result "ac_dm.txt: the sweep starts at 1047.1285480* Hz, above 1e3 Hz"

test ac_post-8.9 "a noise sweep that stops short of 2 GHz" -body {
    ac_post::check_sweep [lmap f [grid 1.9e9] {list $f 1e-8}] ac_noise.txt $ac_post::noise_end_hz
} -returnCodes error -match glob -result "ac_noise.txt: the sweep ends at 1819700858.6* Hz, below 1995262314.9* Hz"

test ac_post-8.10 "the bench's noise sweep reaches its end" -body {
    ac_post::check_sweep [lmap f [grid 2e9] {list $f 1e-8}] ac_noise.txt $ac_post::noise_end_hz
} -result {}

test ac_post-8.11 "no output at a point" -body {
    ac_post::levels {{1e3 1.0 0.0} {2e3 0.0 0.0}} ac_dm.txt
} -returnCodes error -result "ac_dm.txt: no output at 2e3 Hz"

# the run folder

test ac_post-9.1 "figures of a synthetic run" -body {
    set figures [ac_post::figures [run_folder]]
    lassign [corners $run_low $run_high] low high
    list [format %.6f [dict get $figures gain_db]] \
        [near [dict get $figures bw_mhz] [expr {$high / 1e6}] 5e-4] \
        [dict get $figures peaking_db] \
        [near [dict get $figures low_corner_mhz] [expr {$low / 1e6}] 5e-4] \
        [near [dict get $figures noise_uvrms] [expr {1e6 * sqrt($run_power) / 10 ** 2.25}] 1e-9] \
        [format %.6f [dict get $figures psrr_db]] \
        [format %.6f [dict get $figures cin_ff]] \
        [format %.6f [dict get $figures tail_margin_mv]] [dict get $figures tail_margin_device]
} -result {45.000000 ok 0.0 ok ok 60.000000 40.000000 51.200000 xs3.xt1.co}

test ac_post-9.2 "the script prints every figure once, and none of the deck's" -body {
    lassign [run_post [run_folder]] status output
    list $status [lmap line [split $output \n] {lindex $line 0}] [regexp -line {^(idd_ma|loop_vdiff_mv) } $output]
} -result {0 {gain_db bw_mhz peaking_db low_corner_mhz noise_uvrms psrr_db psrr_mhz cin_ff tail_margin_mv} 0}

test ac_post-9.3 "every line reads as a number" -body {
    lassign [run_post [run_folder]] status output
    lmap line [split $output \n] {regexp {^\w+ = [-+0-9.eE]+$} $line}
} -result {1 1 1 1 1 1 1 1 1}

foreach {case name expected} {
    1 run.log "*run.log: no such file"
    2 ac_dm.txt "*ac_dm.txt: no such file"
    3 ac_dd.txt "*ac_dd.txt: no such file"
    4 ac_cin.txt "*ac_cin.txt: no such file"
    5 ac_noise.txt "*ac_noise.txt: no such file"
} {
    test ac_post-10.$case "no $name" -body {
        run_post [run_folder [list $name absent]]
    } -match glob -result [list 1 "ac_post: $expected"]
}

foreach {case name text expected} {
    6 ac_dm.txt " 1.0e+03 1.0 0.0\n 2.0e+03 1.0 x\n" "*ac_dm.txt, line 2: 'x' is not a number"
    7 ac_dd.txt "" "*ac_dd.txt: 0 points, fewer than 10"
    8 ac_cin.txt " 6.25e+08 1.0e-06\n" "*ac_cin.txt, line 1: 2 columns where 3 were expected"
    9 ac_noise.txt " 1.0e+03 inf\n" "*ac_noise.txt, line 1: 'inf' is not a number"
    10 run.log "margin xs1.xt1.mo 0.1\n" "*run.log: no onoise_total_v line"
} {
    test ac_post-10.$case "garbled $name" -body {
        run_post [run_folder [list $name $text]]
    } -match glob -result [list 1 "ac_post: $expected"]
}

test ac_post-10.11 "a run whose onoise_total_v is 4 % under our integral fails" -body {
    run_post [run_folder [list run.log [log_text [expr {sqrt($run_power) / 1.04}]]]]
} -match glob -result {1 {ac_post: *ac_noise.txt: integrated noise * V against ngspice's * V, +4.00 % apart}}

test ac_post-10.12 "a run whose onoise_total_v is 2 % under our integral passes" -body {
    lindex [run_post [run_folder [list run.log [log_text [expr {sqrt($run_power) / 1.02}]]]]] 0
} -result 0

test ac_post-10.13 "a noise sweep cut at 1 GHz" -body {
    run_post [run_folder [list ac_noise.txt [sweep_text [lmap f [grid 1e9] {list $f 20e-9}]]]]
} -match glob -result {1 {ac_post: *ac_noise.txt: the sweep ends at 1000000000.0* Hz, below 1995262314.9* Hz}}

test ac_post-10.14 "a signal sweep cut at 1 GHz has no bandwidth" -body {
    set dm [rows_of bandpass [list $run_a0 $run_low $run_high] 1e9]
    run_post [run_folder [list ac_dm.txt [sweep_text $dm]]]
} -match glob -result {1 {ac_post: *ac_dm.txt: the gain never falls 3 dB above 100e6 Hz inside the sweep}}

test ac_post-10.15 "SIGNOFF_DIR not set" -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    set saved [pwd]
    cd $root
    catch {exec tclsh benches/ac_post.tcl} output
    cd $saved
    set output
} -result "ac_post: SIGNOFF_DIR is not set"

file delete -force [file join [temporaryDirectory] ac_post_run]
cleanupTests
