package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches ac_post.tcl]

set pi [expr {acos(-1)}]
set three_db [expr {10 ** 0.3}]

# synthetic responses

# a log grid from a start frequency, dec 50 unless told, up to a stop frequency
proc grid {stop {per_decade 50} {start 1e3}} {
    set frequencies {}
    for {set k 0} {$start * 10 ** ($k / double($per_decade)) <= $stop * (1 + 1e-9)} {incr k} {
        lappend frequencies [expr {$start * 10 ** ($k / double($per_decade))}]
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

proc rows_of {shape arguments {stop 1e10} {per_decade 50} {start 1e3}} {
    return [lmap f [grid $stop $per_decade $start] {list $f {*}[$shape {*}$arguments $f]}]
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

proc log_text {total {idd 3.0}} {
    return [join [list \
        "Circuit: ac_noise: output noise of the limiting amplifier" \
        "noise_idd_ma $idd" \
        "No. of Data Rows : 64" \
        "onoise_total_v $total" \
        "Note: Simulation executed from .control section"] \n]\n
}

# Band-pass of 45 dB at 100 MHz on the bench's dec 20 grid, the same with
# the wiring budget at 900 MHz, flat 20 nV/rtHz output noise on dec 10, a
# supply path 60 dB under the signal and 40 fF at the input.
set run_low 300e3
set run_high 1.2e9
set run_a0 [a0_for 45 $run_low $run_high]
set run_budget_high 0.9e9
set run_budget_a0 [a0_for 44.9 $run_low $run_budget_high]
set noise_end [lindex [grid 2e9] end]
set run_power [expr {20e-9 ** 2 * ($noise_end - 1e3)}]

proc write_run {dir {replace {}}} {
    file mkdir $dir
    set dm [rows_of bandpass [list $::run_a0 $::run_low $::run_high] 1e10 20]
    set band [rows_of bandpass [list $::run_a0 $::run_low $::run_high] 1e8 20]
    set files [dict create \
        ac_noise.log [log_text [expr {sqrt($::run_power)}]] \
        ac.log "idd_ma = 3.0\n" \
        ac_dm.txt [sweep_text $dm] \
        ac_dm_budget.txt [sweep_text [rows_of bandpass [list $::run_budget_a0 $::run_low $::run_budget_high] 1e10 20 1e8]] \
        ac_dd.txt [sweep_text [lmap row $band {lassign $row f re im; list $f [expr {$re / 1e3}] [expr {$im / 1e3}]}]] \
        ac_cin.txt [sweep_text [list [list 625e6 -1e-6 [expr {2 * $::pi * 625e6 * 40e-15}]]]] \
        ac_noise.txt [sweep_text [lmap f [grid 2e9 10] {list $f 20e-9}]]]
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

# the figures of a run folder, or the error that they stop at
proc run_figures {dir {kind corner}} {
    if {[catch {ac_post::report [ac_post::figures $dir $kind]} output]} {
        return [list 1 $output]
    }
    return [list 0 $output]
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
    ac_post::psrr $flat [lrange [supply_rows $flat {40 40 40 40 40 40 40 40 40 40}] 0 5] ac_dm.txt ac_dd.txt
} -returnCodes error -result "ac_dd.txt: 6 points from 1e3 Hz to 100e6 Hz against 7 in ac_dm.txt"

test ac_post-4.10 "a supply sweep that stops at 100 MHz pairs with a longer signal sweep" -body {
    set dd [supply_rows [lrange $flat 0 6] {40 39 38 37 36 35 34}]
    lassign [ac_post::psrr $flat $dd dm dd] db frequency
    list [format %.6f $db] $frequency
} -result {34.000000 100000000.0}

test ac_post-4.11 "the signal sweep shorter than the supply sweep" -body {
    ac_post::psrr [lrange $flat 0 5] [supply_rows $flat {40 40 40 40 40 40 40 40 40 40}] ac_dm.txt ac_dd.txt
} -returnCodes error -result "ac_dd.txt: 7 points from 1e3 Hz to 100e6 Hz against 6 in ac_dm.txt"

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

# ngspice integrates each segment as a power of frequency, so dec 10 is
# exact for power laws and close for a pole.
test ac_post-5.11 "1/f on the dec 10 grid against K ln(f2/f1)" -body {
    set rows [lmap f [grid 2e9 10] {list $f [expr {sqrt(1e-12 / $f)}]}]
    near [ac_post::noise_power $rows] [expr {1e-12 * log($noise_end / 1e3)}] 1e-9
} -result ok

test ac_post-5.12 "1/f^2 on the dec 10 grid against K (1/f1 - 1/f2)" -body {
    set rows [lmap f [grid 2e9 10] {list $f [expr {sqrt(1.0 / $f ** 2)}]}]
    near [ac_post::noise_power $rows] [expr {1.0 / 1e3 - 1.0 / $noise_end}] 1e-9
} -result ok

test ac_post-5.13 "a single pole at 1 GHz on dec 10 within 0.5 % of its closed form" -body {
    set pole 1e9
    set rows [lmap f [grid 2e9 10] {list $f [expr {1e-8 / sqrt(1 + ($f / $pole) ** 2)}]}]
    near [ac_post::noise_power $rows] [expr {1e-16 * $pole * (atan($noise_end / $pole) - atan(1e3 / $pole))}] 5e-3
} -result ok

test ac_post-5.14 "a segment with a zero end is a trapezoid" -body {
    ac_post::noise_power {{1e3 0.0} {2e3 1.0} {3e3 1.0}}
} -result 1500.0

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

test ac_post-7.9 "onoise_total_v" -body {
    bench_post::log_value [log_text 3.76939e-02] onoise_total_v ac_noise.log
} -result 0.0376939

test ac_post-7.10 "no onoise_total_v line" -body {
    bench_post::log_value [string map {onoise_total_v onoise} [log_text 1e-3]] onoise_total_v ac_noise.log
} -returnCodes error -result "ac_noise.log: no onoise_total_v line"

test ac_post-7.11 "onoise_total_v twice" -body {
    bench_post::log_value "[log_text 1e-3]onoise_total_v 1e-3\n" onoise_total_v ac_noise.log
} -returnCodes error -result "ac_noise.log, line 6: onoise_total_v is printed twice"

test ac_post-7.12 "onoise_total_v is nan" -body {
    bench_post::log_value [log_text nan] onoise_total_v ac_noise.log
} -returnCodes error -result "ac_noise.log, line 4, onoise_total_v: 'nan' is not a number"

test ac_post-7.13 "an error from ngspice" -body {
    bench_post::log_errors "[log_text 1e-3]Error: no such vector onoise_spectrum\n" ac_noise.log
} -returnCodes error -result "ac_noise.log, line 6: ngspice says 'Error: no such vector onoise_spectrum'"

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

# sweep density

test ac_post-8.12 "a step just wider than dec 20 fails" -body {
    set step [expr {10 ** (1 / 20.0) * 1.001}]
    ac_post::check_density [list {1e8 1 0} [list [expr {1e8 * $step}] 1 0]] ac_dm.txt 0 Inf 20
} -returnCodes error -match glob -result "ac_dm.txt: a step from 1e8 Hz to 112314047.* Hz, wider than 20 points a decade"

test ac_post-8.13 "a step of exactly dec 20 passes" -body {
    ac_post::check_density [lmap f [grid 1e10 20] {list $f 1 0}] ac_dm.txt 0 Inf 20
} -result {}

test ac_post-8.14 "a wide step outside the checked band passes" -body {
    ac_post::check_density {{1e3 1 0} {1e4 1 0} {1.1e4 1 0}} ac_dd.txt 1e4 1e8 20
} -result {}

test ac_post-8.15 "a noise sweep at dec 5 fails the noise density" -body {
    ac_post::check_density [lmap f [grid 2e9 5] {list $f 1e-8}] ac_noise.txt 0 Inf $ac_post::noise_per_decade
} -returnCodes error -match glob -result "ac_noise.txt: a step from 1000.0 Hz to 1584.89* Hz, wider than 10 points a decade"

# the kind of run

test ac_post-9.5 "an empty seed is a corner" -body {
    ac_post::kind ""
} -result corner

test ac_post-9.6 "a sample number is a sample" -body {
    ac_post::kind 17
} -result sample

foreach {case seed} {7 0 8 -3 9 x1 10 1.5} {
    test ac_post-9.$case "seed '$seed' is refused" -body {
        ac_post::kind $seed
    } -returnCodes error -result "SIGNOFF_SEED is '$seed', neither empty nor a sample number"
}

# the run folder

# On the dec 20 grid a single pole's crossings read up to 0.2 % off.
test ac_post-9.1 "figures of a synthetic run" -body {
    set figures [ac_post::figures [run_folder] corner]
    lassign [corners $run_low $run_high] low high
    lassign [corners $run_low $run_budget_high] -> budget_high
    list [format %.6f [dict get $figures gain_db]] \
        [near [dict get $figures bw_mhz] [expr {$high / 1e6}] 2e-3] \
        [dict get $figures peaking_db] \
        [near [dict get $figures low_corner_mhz] [expr {$low / 1e6}] 2e-3] \
        [format %.6f [dict get $figures gain_budget_db]] \
        [near [dict get $figures bw_budget_mhz] [expr {$budget_high / 1e6}] 2e-3] \
        [near [dict get $figures noise_uvrms] [expr {1e6 * sqrt($run_power) / 10 ** 2.25}] 1e-9] \
        [format %.6f [dict get $figures psrr_db]] \
        [format %.6f [dict get $figures cin_ff]]
} -result {45.000000 ok 0.0 ok 44.900000 ok ok 60.000000 40.000000}

test ac_post-9.2 "the report gives every figure once, and none of the decks'" -body {
    lassign [run_figures [run_folder]] status output
    list $status [lmap line [split $output \n] {lindex $line 0}] [regexp -line {^(idd_ma|loop_vdiff_mv) } $output]
} -result {0 {gain_db bw_mhz peaking_db low_corner_mhz gain_budget_db bw_budget_mhz peaking_budget_db noise_uvrms psrr_db psrr_mhz cin_ff} 0}

test ac_post-9.3 "every line reads as a number" -body {
    lassign [run_figures [run_folder]] status output
    lmap line [split $output \n] {regexp {^\w+ = [-+0-9.eE]+$} $line}
} -result {1 1 1 1 1 1 1 1 1 1 1}

test ac_post-9.4 "a sample reads the PSRR sweeps alone" -body {
    set dir [run_folder [list ac_noise.txt absent ac_noise.log absent ac_cin.txt absent ac_dm_budget.txt absent \
        ac_dm.txt [sweep_text [rows_of bandpass [list $run_a0 $run_low $run_high] 1e8 20]]]]
    lassign [run_figures $dir sample] status output
    list $status [lmap line [split $output \n] {lindex $line 0}]
} -result {0 {psrr_db psrr_mhz}}

test ac_post-9.11 "an unknown kind of run" -body {
    ac_post::figures [run_folder] trial
} -returnCodes error -result "no run of kind 'trial'"

test ac_post-9.12 "the budget bandwidth just under 800 MHz" -body {
    set a0 [a0_for 44.9 $run_low [high_for 799e6 $run_low]]
    set dir [run_folder [list ac_dm_budget.txt [sweep_text [rows_of bandpass [list $a0 $run_low [high_for 799e6 $run_low]] 1e10 20 1e8]]]]
    near [dict get [ac_post::figures $dir corner] bw_budget_mhz] 799 5e-4
} -result ok

test ac_post-9.13 "the budget bandwidth just over 800 MHz" -body {
    set a0 [a0_for 44.9 $run_low [high_for 801e6 $run_low]]
    set dir [run_folder [list ac_dm_budget.txt [sweep_text [rows_of bandpass [list $a0 $run_low [high_for 801e6 $run_low]] 1e10 20 1e8]]]]
    near [dict get [ac_post::figures $dir corner] bw_budget_mhz] 801 5e-4
} -result ok

foreach {case name expected} {
    1 ac_noise.log "*ac_noise.log: no such file"
    2 ac_dm.txt "*ac_dm.txt: no such file"
    3 ac_dd.txt "*ac_dd.txt: no such file"
    4 ac_cin.txt "*ac_cin.txt: no such file"
    5 ac_noise.txt "*ac_noise.txt: no such file"
    16 ac_dm_budget.txt "*ac_dm_budget.txt: no such file"
} {
    test ac_post-10.$case "no $name" -body {
        run_figures [run_folder [list $name absent]]
    } -match glob -result [list 1 $expected]
}

foreach {case name text expected} {
    6 ac_dm.txt " 1.0e+03 1.0 0.0\n 2.0e+03 1.0 x\n" "*ac_dm.txt, line 2: 'x' is not a number"
    7 ac_dd.txt "" "*ac_dd.txt: 0 points, fewer than 10"
    8 ac_cin.txt " 6.25e+08 1.0e-06\n" "*ac_cin.txt, line 1: 2 columns where 3 were expected"
    9 ac_noise.txt " 1.0e+03 inf\n" "*ac_noise.txt, line 1: 'inf' is not a number"
    10 ac_noise.log "No. of Data Rows : 64\n" "*ac_noise.log: no onoise_total_v line"
    17 ac_dm_budget.txt " 1.0e+08 1.0 0.0\n" "*ac_dm_budget.txt: 1 points, fewer than 10"
} {
    test ac_post-10.$case "garbled $name" -body {
        run_figures [run_folder [list $name $text]]
    } -match glob -result [list 1 $expected]
}

test ac_post-10.11 "a run whose onoise_total_v is 4 % under our integral fails" -body {
    run_figures [run_folder [list ac_noise.log [log_text [expr {sqrt($run_power) / 1.04}]]]]
} -match glob -result {1 {*ac_noise.txt: integrated noise * V against ngspice's * V, +4.00 % apart}}

test ac_post-10.12 "a run whose onoise_total_v is 2 % under our integral passes" -body {
    lindex [run_figures [run_folder [list ac_noise.log [log_text [expr {sqrt($run_power) / 1.02}]]]]] 0
} -result 0

test ac_post-10.18 "a noise deck 0.11 % over the ac deck's current fails" -body {
    run_figures [run_folder [list ac_noise.log [log_text [expr {sqrt($run_power)}] 3.0033]]]
} -match glob -result {1 {*ac_noise.log: the noise deck draws 3.0033 mA against the ac deck's 3.0 mA, +0.110 % apart}}

test ac_post-10.19 "a noise deck 0.11 % under the ac deck's current fails" -body {
    run_figures [run_folder [list ac_noise.log [log_text [expr {sqrt($run_power)}] 2.9967]]]
} -match glob -result {1 {*ac_noise.log: the noise deck draws 2.9967 mA against the ac deck's 3.0 mA, -0.110 % apart}}

test ac_post-10.20 "a noise deck 0.09 % either side of the ac deck's current passes" -body {
    list [lindex [run_figures [run_folder [list ac_noise.log [log_text [expr {sqrt($run_power)}] 3.0027]]]] 0] \
        [lindex [run_figures [run_folder [list ac_noise.log [log_text [expr {sqrt($run_power)}] 2.9973]]]] 0]
} -result {0 0}

test ac_post-10.21 "no ac deck log" -body {
    run_figures [run_folder [list ac.log absent]]
} -match glob -result {1 {*ac.log: no such file}}

test ac_post-10.22 "no noise_idd_ma line" -body {
    run_figures [run_folder [list ac_noise.log [string map {noise_idd_ma noise_idd} [log_text [expr {sqrt($run_power)}]]]]]
} -match glob -result {1 {*ac_noise.log: no noise_idd_ma line}}

test ac_post-10.23 "a garbled idd_ma in the ac log" -body {
    run_figures [run_folder [list ac.log "idd_ma = x\n"]]
} -match glob -result {1 {*ac.log, line 1, idd_ma: 'x' is not a number}}

test ac_post-10.13 "a noise sweep cut at 1 GHz" -body {
    run_figures [run_folder [list ac_noise.txt [sweep_text [lmap f [grid 1e9 10] {list $f 20e-9}]]]]
} -match glob -result {1 {*ac_noise.txt: the sweep ends at 1000000000.0* Hz, below 1995262314.9* Hz}}

test ac_post-10.14 "a signal sweep cut at 1 GHz has no bandwidth" -body {
    set dm [rows_of bandpass [list $run_a0 $run_low $run_high] 1e9 20]
    run_figures [run_folder [list ac_dm.txt [sweep_text $dm]]]
} -match glob -result {1 {*ac_dm.txt: the gain never falls 3 dB above 100e6 Hz inside the sweep}}

test ac_post-10.15 "a signal sweep at dec 10 fails the bandwidth density" -body {
    set dm [rows_of bandpass [list $run_a0 $run_low $run_high] 1e10 10]
    set dd [lmap row [rows_of bandpass [list $run_a0 $run_low $run_high] 1e8 10] {lassign $row f re im; list $f [expr {$re / 1e3}] [expr {$im / 1e3}]}]
    run_figures [run_folder [list ac_dm.txt [sweep_text $dm] ac_dd.txt [sweep_text $dd]]]
} -match glob -result {1 {*ac_dd.txt: a step from 1000.0 Hz to 1258.92* Hz, wider than 20 points a decade}}

test ac_post-10.24 "a budget sweep that starts above 100 MHz" -body {
    run_figures [run_folder [list ac_dm_budget.txt [sweep_text [rows_of bandpass [list $run_budget_a0 $run_low $run_budget_high] 1e10 20 2e8]]]]
} -match glob -result {1 {*ac_dm_budget.txt: the sweep starts at 200000000.0 Hz, above 100e6 Hz}}

file delete -force [file join [temporaryDirectory] ac_post_run]
cleanupTests
