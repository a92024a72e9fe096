package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {spice netlist cut noise} {
    source [file join $root sizing $file.tcl]
}

# A fixed operating point, worked out by hand. At 300 K, 4kT = 1.6567788e-20 J.
# g_m = 5 mS, g_mb = g_ds = 0.5 mS, so g_m + g_mb + g_ds = 6 mS, and with
# R_S = 100 ohm D = 1 + 6 mS * 50 ohm = 1.3.
#   pair   2 * 4kT * 1.0 / 5 mS                      = 6.627115e-18
#   loads  2 * 4kT / 1300 ohm * (1.3 / 5 mS)^2        = 1.723050e-18
#   rs     4kT * 100 ohm * (6 / 5)^2                  = 2.385762e-18
#   tails  4kT * 0.8 * (2 + 2) mS * (6 mS * 100 / 10 mS)^2  = 1.908609e-19
#   total                                                  = 1.0926788e-17 V^2/Hz
# The shares are 60.65 %, 15.77 %, 21.83 % and 1.75 %.
set fixed {temp_k 300 gm 5e-3 gmb 0.5e-3 gds 0.5e-3 r_load 1300 r_rs 100
    gm_tail_1 2e-3 gm_tail_2 2e-3 gamma_pair 1.0 gamma_tail 0.8}

proc near {value expected {share 1e-6}} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc verdict {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return [dict get $row verdict]
        }
    }
    error "no row named '$name'"
}

# ngspice's parts as the hand line has them, each scaled by its factor
proc simulated_as {op {factors {}}} {
    set parts [noise::parts $op]
    set result [dict create]
    set white 0.0
    foreach part $noise::parts {
        set factor [expr {[dict exists $factors $part] ? [dict get $factors $part] : 1.0}]
        dict set result $part [expr {[dict get $parts $part] * $factor}]
        set white [expr {$white + [dict get $result $part]}]
    }
    if {[dict exists $factors white]} {
        set white [expr {$white * [dict get $factors white]}]
    }
    dict set result white $white
    dict set result flicker [expr {0.5 * $white}]
    dict set result flicker_integral 1e-8
    return $result
}

proc total_verdict {op simulated} {
    verdict [noise::compare_corner tt $op $simulated] "stage-1 white input noise density (V^2/Hz), tt"
}

proc share_verdict {op simulated part} {
    verdict [noise::compare_corner tt $op $simulated] "share of $part in the stage-1 white noise, tt"
}

# A log with every figure the deck prints
set figures {gm 5e-3 gmb 0.5e-3 gds 0.5e-3 gm_tail_1 2e-3 gm_tail_2 2e-3 r_load 1300 r_rs 100
    gm_probe_pair 3.5e-4 gm_probe_tail 1.5e-4 gm_finger_pair 3.5e-4 gm_finger_tail 1.5e-4
    onoise_sq 4e-16 gain_sq 10 probe_pair1_sq 6e-24 probe_tail1_sq 4e-24 flicker_integral 1e-7
    pair_thermal 1.2e-16 pair_flicker 1.5e-16 loads_thermal 3e-17 loads_flicker 0
    rs_thermal 3e-17 rs_flicker 0 tails_thermal 1e-17 tails_flicker 1e-17}

proc log_of {values} {
    set text "\nNo. of Data Rows : 1\n"
    dict for {name value} $values {
        append text "$name = $value\n"
    }
    return "${text}Note: Simulation executed from .control section\n"
}

# hand formulas

test noise-formula-degeneration {D with the body and output conductances} -body {
    near [noise::degeneration $fixed] 1.3
} -result 1

test formula-parts {each part of the fixed case} -body {
    set parts [noise::parts $fixed]
    list [near [dict get $parts pair] 6.627115e-18] [near [dict get $parts loads] 1.723050e-18] \
        [near [dict get $parts rs] 2.385762e-18] [near [dict get $parts tails] 1.908609e-19]
} -result {1 1 1 1}

test formula-total {the fixed case's total} -body {
    near [noise::total [noise::parts $fixed]] 1.0926788e-17
} -result 1

test formula-shares {the fixed case's shares} -body {
    lmap {part share} [noise::shares [noise::parts $fixed]] {format %.4f $share}
} -result {0.6065 0.1577 0.2183 0.0175}

test formula-plain-pair {without body or output conductance, R_S and a tail refer as R_S and R_S / 2} -body {
    set op [dict merge $fixed {gmb 0 gds 0}]
    set parts [noise::parts $op]
    set four_kt [expr {4 * $noise::boltzmann * 300}]
    list [near [dict get $parts rs] [expr {$four_kt * 100}]] \
        [near [dict get $parts tails] [expr {$four_kt * 0.8 * 4e-3 * 50 * 50}]] \
        [near [noise::degeneration $op] 1.25]
} -result {1 1 1}

test formula-tails-scale {the tails' part grows as R_S squared, R_S's own part as R_S} -body {
    set low [noise::parts [dict merge $fixed {gmb 0 gds 0 r_rs 50}]]
    set high [noise::parts [dict merge $fixed {gmb 0 gds 0 r_rs 100}]]
    list [near [expr {[dict get $high tails] / [dict get $low tails]}] 4] \
        [near [expr {[dict get $high rs] / [dict get $low rs]}] 2]
} -result {1 1}

test formula-integrated {1e-17 V^2/Hz over pi/2 times 1 GHz} -body {
    near [noise::integrated 1e-17 1e9] 1.2533141e-4
} -result 1

test formula-integrated-fixed {the fixed case over pi/2 times 1 GHz, 131.0 uV} -body {
    near [noise::integrated [noise::total [noise::parts $fixed]] 1e9] 1.3101053e-4
} -result 1

test formula-gamma {gamma of 2 from 2 * 4kT g_m at 300 K and 1 mS} -body {
    near [noise::gamma 3.3135576e-23 1e-3 300] 2.0
} -result 1

# refused inputs

test refuse-missing-field {an operating point without g_m} -body {
    noise::parts [dict remove $fixed gm]
} -returnCodes error -match glob -result {no gm in the operating point}

test refuse-garbled-field {a garbled R_S} -body {
    noise::parts [dict merge $fixed {r_rs 1.0e+}]
} -returnCodes error -match glob -result {*not a number}

test refuse-nan-field {a gamma of nan} -body {
    noise::parts [dict merge $fixed {gamma_tail nan}]
} -returnCodes error -match glob -result {*not a number}

test refuse-zero-gm {a g_m of zero} -body {
    noise::parts [dict merge $fixed {gm 0}]
} -returnCodes error -match glob -result {gm 0.0 is not positive}

test refuse-negative-gds {a negative g_ds} -body {
    noise::degeneration [dict merge $fixed {gds -1e-4}]
} -returnCodes error -match glob -result {gds -0.0001 is negative}

test refuse-total-missing {parts without the tails} -body {
    noise::total [dict remove [noise::parts $fixed] tails]
} -returnCodes error -match glob -result {no tails in the noise parts}

test refuse-bandwidth {a bandwidth of zero} -body {
    noise::integrated 1e-17 0
} -returnCodes error -match glob -result {*not positive}

test refuse-gamma-garbled {a garbled drain current noise} -body {
    noise::gamma 3e- 1e-3 300
} -returnCodes error -match glob -result {*not a number}

# the log

test log-read {every figure read, gamma from the lone fingers} -body {
    set read [noise::read_log [log_of $figures] tt]
    set op [dict get $read op]
    list [near [dict get $op temp_k] 300.15] [dict get $op r_rs] \
        [near [dict get $op gamma_pair] [expr {6e-24 / (4 * $noise::boltzmann * 300.15 * 3.5e-4)}]]
} -result {1 100.0 1}

test log-simulated {parts referred through the gain, flicker taken off the white total} -body {
    set simulated [noise::simulated [dict get [noise::read_log [log_of $figures] tt] figures]]
    list [near [dict get $simulated pair] 1.2e-17] [near [dict get $simulated white] 2.4e-17] \
        [near [dict get $simulated flicker] 1.6e-17] [near [dict get $simulated flicker_integral] 1e-8]
} -result {1 1 1 1}

test noise-log-missing {a log without one figure} -body {
    noise::read_log [log_of [dict remove $figures gm_tail_2]] tt
} -returnCodes error -match glob -result {no value of gm_tail_2*}

test log-missing-part {a log without one part's thermal sum} -body {
    noise::read_log [log_of [dict remove $figures rs_thermal]] tt
} -returnCodes error -match glob -result {no value of rs_thermal*}

test noise-log-garbled {a figure cut short} -body {
    noise::read_log [log_of [dict merge $figures {pair_thermal 1.2e-}]] tt
} -returnCodes error -match glob -result {*not a number*}

test noise-log-nan {a figure printed as nan} -body {
    noise::read_log [log_of [dict merge $figures {gain_sq nan}]] tt
} -returnCodes error -match glob -result {*not a number*}

test noise-log-repeated {a figure printed twice} -body {
    noise::read_log "[log_of $figures]\nr_load = 1400\n" tt
} -returnCodes error -match glob -result {*more than once*}

test noise-log-empty {an empty log} -body {
    noise::read_log {} tt
} -returnCodes error -match glob -result {no value of gm *}

test log-lone-finger {a lone finger off the stage's bias} -body {
    noise::read_log [log_of [dict merge $figures {gm_probe_tail 1.6e-4}]] tt
} -returnCodes error -match glob -result {the lone tail finger has g_m*}

test log-unknown-corner {a corner that does not exist} -body {
    noise::read_log [log_of $figures] nokit
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

test log-flicker-over {flicker above the whole output noise} -body {
    noise::simulated [dict merge $figures {pair_flicker 5e-16}]
} -returnCodes error -match glob -result {*exceed the output noise}

test log-zero-thermal {a part with no thermal noise} -body {
    noise::simulated [dict merge $figures {loads_thermal 0}]
} -returnCodes error -match glob -result {*not positive}

# tolerances: the total

test total-exact {the hand line's own values pass every comparison} -body {
    lsort -unique [lmap row [noise::compare_corner tt $fixed [simulated_as $fixed]] {dict get $row verdict}]
} -result pass

foreach {case share expected} {inside-high 0.98 pass inside-low -0.98 pass past-high 1.02 miss past-low -1.02 miss} {
    test total-$case "white density, $case" -body {
        set factor [expr {1 + $share * $noise::total_tolerance}]
        total_verdict $fixed [simulated_as $fixed [dict create white $factor]]
    } -result $expected
}

test total-double {twice and half the white density} -body {
    list [total_verdict $fixed [simulated_as $fixed {white 2}]] \
        [total_verdict $fixed [simulated_as $fixed {white 0.5}]]
} -result {miss miss}

test total-sign {a swapped sign} -body {
    total_verdict $fixed [simulated_as $fixed {white -1}]
} -result miss

# tolerances: the shares, each part on each side

foreach part $noise::parts {
    foreach {case share expected} {inside-high 0.98 pass inside-low -0.98 pass past-high 1.02 miss
            past-low -1.02 miss} {
        test share-$part-$case "share of $part, $case" -body {
            set factor [expr {1 + $share * $noise::share_tolerance}]
            set simulated [simulated_as $fixed [dict create $part $factor]]
            dict set simulated white [noise::total [noise::parts $fixed]]
            share_verdict $fixed $simulated $part
        } -result $expected
    }

    # Doubling or halving one part must show in its share or in the total.
    test share-$part-double "$part doubled and halved" -body {
        lmap factor {2 0.5} {
            set rows [noise::compare_corner tt $fixed [simulated_as $fixed [dict create $part $factor]]]
            expr {"miss" in [lmap row $rows {dict get $row verdict}]}
        }
    } -result {1 1}

    test share-$part-sign "$part with a swapped sign" -body {
        share_verdict $fixed [simulated_as $fixed [dict create $part -1]] $part
    } -result miss
}

# worst corner and limits

test worst-later {the greater value listed second} -body {
    dict get [noise::worst_row "stage-1" {tt 1.2e-4 ff_hot 1.6e-4}] corner
} -result ff_hot

test worst-earlier {the greater value listed first} -body {
    dict get [noise::worst_row "stage-1" {ff_hot 1.6e-4 tt 1.2e-4}] corner
} -result ff_hot

test worst-other {the other corner greater} -body {
    list [dict get [noise::worst_row "stage-1" {tt 1.7e-4 ff_hot 1.6e-4 ss_cold 1.1e-4}] corner] \
        [dict get [noise::worst_row "stage-1" {ss_cold 1.1e-4 ff_hot 1.6e-4 tt 1.7e-4}] corner]
} -result {tt tt}

test worst-limit {just under and just over the block's row} -body {
    list [dict get [noise::worst_row "stage-1" {tt 399.9e-6 ff_hot 1e-4}] verdict] \
        [dict get [noise::worst_row "stage-1" {tt 1e-4 ff_hot 400.1e-6}] verdict]
} -result {pass miss}

test noise-worst-garbled {a garbled corner value} -body {
    noise::worst_row "stage-1" {tt 1.2e-4 ff_hot 1.6e-}
} -returnCodes error -match glob -result {*not a number*}

test noise-worst-empty {no corners} -body {
    noise::worst_row "stage-1" {}
} -returnCodes error -match glob -result {no values*}

test degeneration-limit {D of the plan just under and just over 1.2} -body {
    lmap gm {3.98e-3 4.02e-3} {
        set op [dict merge $fixed [dict create gm $gm]]
        verdict [noise::corner_rows tt $op [simulated_as $op] 1e9] "stage-1 D = 1 + g_m R_S / 2"
    }
} -result {pass miss}

test budget-both {white and flicker added in power} -body {
    set budget [noise::budget $fixed [simulated_as $fixed] 1e9]
    list [near [dict get $budget white] [noise::integrated 1.0926788e-17 1e9]] [near [dict get $budget flicker] 1e-4] \
        [near [dict get $budget both] [expr {hypot([dict get $budget white], 1e-4)}]]
} -result {1 1 1}

# the deck

set table [sizing::table [file join $root layout sizes limiting_amp.tcl]]
set stage [dict get $table stages 1]

test members-count {the parts hold every finger and segment of stage 1} -body {
    set members [noise::members $stage]
    set tail [dict get $stage tail]
    list [expr {[llength [dict get $members pair]] == 2 * [dict get $stage pair fingers]}] \
        [expr {[llength [dict get $members loads]] == 2 * [dict get $stage load segments]}] \
        [expr {[llength [dict get $members rs]] == [dict get $stage rs legs] * [dict get $stage rs segments]}] \
        [expr {[llength [dict get $members tails]] == 4 * [dict get $tail ref] * (1 + [dict get $tail ratio])}]
} -result {1 1 1 1}

test members-in-netlist {every member is an instance of stage 1} -body {
    set netlist [string tolower [sizing::stage 1 $stage]]
    set missing {}
    dict for {part members} [noise::members $stage] {
        foreach member $members {
            regexp {^[mr]\.x1\.(x[^.]+)} $member -> instance
            if {![regexp -line "^$instance " $netlist]} {
                lappend missing $member
            }
        }
    }
    set missing
} -result {}

test deck-filled {the deck has no field left and reads the bias it is given} -body {
    set deck [noise::deck $table tt {vbn 0.75 vcasn 1.08 bw_mhz 800}]
    list [regexp {\{\{} $deck] [regexp -line {^Vbn vbn 0 0.75$} $deck] [regexp {dec 20 1e3 800000000.0 1} $deck]
} -result {0 1 1}

test deck-no-bias {a cut without VBN} -body {
    noise::deck $table tt {vcasn 1.08 bw_mhz 800}
} -returnCodes error -match glob -result {*vbn*}

test deck-garbled-bandwidth {a garbled cut bandwidth} -body {
    noise::deck $table tt {vbn 0.75 vcasn 1.08 bw_mhz nan}
} -returnCodes error -match glob -result {*not a number*}

test noise-rows-no-stages {a table without stages} -body {
    noise::rows [dict remove $table stages] [file join $root build hand noise unused]
} -returnCodes error -match glob -result {*stages*}

# stage 1 in ngspice at tt, ss_cold and ff_hot

set folder [file join $root build hand noise test]
set run_status [catch {noise::rows $table $folder} run_rows]

test noise-simulation-runs {the cut and stage 1 run at every corner} -body {
    if {$run_status} {
        error $run_rows
    }
    llength [lmap row $run_rows {expr {[dict exists $row hand] ? $row : [continue]}}]
} -result [expr {5 * [llength $noise::corners]}]

foreach corner $noise::corners {
    set names [list "stage-1 white input noise density (V^2/Hz), $corner"]
    foreach part $noise::parts {
        lappend names "share of $part in the stage-1 white noise, $corner"
    }
    foreach name $names {
        test noise-simulation-[string trim [regsub -all {[^a-z0-9]+} [string tolower $name] -] -] "$name on the ngspice run" -body {
            if {$run_status} {
                error $run_rows
            }
            verdict $run_rows $name
        } -result pass
    }
}

cleanupTests
