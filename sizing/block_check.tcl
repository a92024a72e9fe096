# Second calculations of the block's ac figures: hand lines and an own
# probe deck set beside the ac bench's figures on the block netlist

namespace eval block_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench [file join $root benches ac.sp]
    variable netlist [file join $root build spice limiting_amp.spice]

    variable load_fF 200
    variable cin_frequency 625e6
    variable psrr_frequencies {1e6 1e8}

    # the planted stage-1 imbalance: leg 1 (VDD to OUTP) of the load cell
    variable imbalance 0.01

    # Every tolerance below catches a factor of two (6 dB) and a swapped sign.
    #
    # gain: the hand product of stage gains read 1.1 to 1.8 dB above the
    # five-stage cut, and the loop's leak moves the 100 MHz gain by up to
    # 0.5 dB, so 3 dB, half of a factor of two
    variable gain_tolerance_db 3.0

    # bandwidth: the single-pole cascade leaves out the degeneration zeros,
    # which lifted the cut 13 to 14 % above it (the second line puts them
    # in), and the hand node capacitance takes the gate bootstrapping and
    # Miller factors at low frequency
    variable bandwidth_tolerance 0.25

    # cin: the hand admittance keeps the overlap and junction values that
    # ngspice reports and leaves out the gate resistance and the nqs terms
    variable cin_tolerance 0.2

    # PSRR: the hand line takes the planted leg as the only path from VDD
    # to the differential output. Signal and disturbance are then both
    # currents into the stage-1 outputs, the loop and the later stages drop
    # out of their ratio, and a few dB is left for second-order terms.
    variable psrr_tolerance_db 3.0

    # The post's least PSRR read back from the same files, point by point
    variable psrr_reading_db 0.01

    # The bandwidth with the wiring budget against the five-stage cut's
    # second sweep with the same budget (sizing/cut.sp) at the same corner.
    # The cut is the block's circuit written from the same table, so what
    # is left is the grid: dec 20 here against dec 200 in the cut, 0.4 %
    # at tt. Five percent is far inside a factor of two.
    variable bandwidth_budget_tolerance 0.05

    # The low corner against the loop's hand line (sizing/loop.tcl,
    # loop::line) from the loop deck's operating point at the same corner,
    # with the loop's own tolerance for that line: its excess phase taken
    # as a pure delay, and A at 100 MHz for A at f_low.
    variable low_corner_tolerance 0.1

    # The peaking against the cut's at ss_hot, where the block peaks most
    # (about 0.84 dB; at tt about 0.04 dB, too small to compare). The cut is
    # the same circuit on a dec 200 grid, and the dec 20 grid of the bench
    # can miss the top of the peak by a little. 20 % is well inside a factor
    # of two, and peaking read the wrong way round reads 0 dB, which fails
    # the same-sign rule.
    variable peaking_corner ss_hot
    variable peaking_tolerance 0.2

    # The plan lets the loop's leak move the 100 MHz gain by under 0.5 dB.
    # The leak goes as A r / (g_ms R_F), so it is read where the gain is
    # largest, at the peaking corner, on the same closed-loop run.
    variable leak_bound_db 0.5

    # Noise power of the block over the stage-1 line on the block's own
    # response. The stage-1 line agrees with ngspice within 10 %, the
    # feedback pair adds 12 to 18 % of stage 1's power and the later stages
    # a few percent more (stage 2 comes in divided by the stage-1 gain
    # squared, about 6), so the ratio sits between 1.0 and 1.35, and the
    # band is 0.9 to 1.5. Double or half the rms figure is 4 or 1/4 here.
    variable noise_band {0.9 1.5}
}

# checks

proc block_check::field {values key} {
    if {![dict exists $values $key]} {
        error "no $key among the values"
    }
    return [sizing::number $key [dict get $values $key]]
}

# complex numbers as {re im}

proc block_check::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc block_check::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc block_check::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    if {$scale == 0} {
        error "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]
}

proc block_check::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# the bench

# The ac bench as its title, its circuit up to .control, and all after
# the title
proc block_check::bench_parts {{path ""}} {
    variable bench
    if {$path eq ""} {
        set path $bench
    }
    set lines [split [sizing::read_text $path] \n]
    if {[string trim [lindex $lines 0]] eq "" || [string match .* [lindex $lines 0]]} {
        error "$path does not begin with a title line"
    }
    set control [lsearch -exact $lines .control]
    if {$control < 0} {
        error "$path has no .control section"
    }
    return [dict create title [lindex $lines 0] circuit [join [lrange $lines 1 $control-1] \n] \
        body [join [lrange $lines 1 end] \n]]
}

# A bench deck as signoff runs it, on a netlist of our choice
proc block_check::bench_deck {path corner netlist} {
    set parts [block_check::bench_parts $path]
    return "[dict get $parts title]\n[sizing::header $corner].include [file normalize $netlist]\n[dict get $parts body]"
}

# the corner's header as signoff writes it, in the run folder
proc block_check::header_file {corner folder} {
    set path [file join $folder header.spice]
    file mkdir $folder
    set channel [open $path w]
    puts -nonewline $channel [sizing::header $corner]
    close $channel
    return $path
}

# The ac bench's decks of a kind of run at a corner, run as signoff runs
# them: corner for every figure, sample for the PSRR sweeps alone
proc block_check::run_ac {corner folder netlist {kind corner}} {
    block_check::load_post
    set folder [file normalize $folder]
    ac_run::run $folder [block_check::header_file $corner $folder] $netlist $kind
    return $folder
}

# The differential sweep of the ac bench alone
#
# A check that reads only the gain, bandwidth or peaking needs one sweep,
# and each analysis of the bench finds its operating point again (five
# times a run, about 15 s each on the parts view). This deck is the bench's
# title and circuit, its .control lines before the first analysis, and the
# lines from the analysis that writes ac_dm.txt to that wrdata, so it
# follows the bench. No alter may come before that sweep.
proc block_check::dm_bench {{path ""}} {
    variable bench
    if {$path eq ""} {
        set path $bench
    }
    set parts [block_check::bench_parts $path]
    set lines [split [dict get $parts body] \n]
    set control [lsearch -exact $lines .control]
    set write [lsearch -regexp $lines {^\s*wrdata\s+ac_dm\.txt\s}]
    if {$write < 0} {
        error "$path writes no ac_dm.txt"
    }
    set first ""
    set start ""
    for {set index [expr {$control + 1}]} {$index < $write} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\s*(op|ac|dc|tran|noise|pz|sens|tf)(\s|$)} $line]} {
            if {$first eq ""} {
                set first $index
            }
            if {[regexp -nocase {^\s*ac\s} $line]} {
                set start $index
            }
        }
        if {[regexp -nocase {^\s*(alter|altermod|alterparam|reset)(\s|$)} $line]} {
            error "$path: '[string trim $line]' comes before the sweep of ac_dm.txt"
        }
    }
    if {$start eq ""} {
        error "$path: no ac analysis before the wrdata of ac_dm.txt"
    }
    return "[dict get $parts title]\n[dict get $parts circuit]\n.control\n[join [lrange $lines $control+1 $first-1] \n]\n[join [lrange $lines $start $write] \n]\n.endc\n.end\n"
}

# That deck at a corner on a netlist, composed as ac_run composes the
# bench. Returns the gain at 100 MHz, the bandwidth and the peaking, read
# by the post script's own procedures.
proc block_check::run_dm {corner folder netlist} {
    block_check::load_post
    set folder [file normalize $folder]
    file mkdir $folder
    set path [file join $folder ac_dm.txt]
    file delete $path
    set template [file join $folder ac_dm_bench.sp]
    set channel [open $template w]
    puts -nonewline $channel [block_check::dm_bench]
    close $channel
    ac_run::ngspice $folder ac_dm [ac_run::compose $template [block_check::header_file $corner $folder] $netlist]
    set rows [ac_post::read_sweep $path 3]
    ac_post::check_sweep $rows $path $ac_post::gain_hz
    lassign [ac_post::response $rows $path] -> gain bandwidth peaking
    return [dict create gain_db $gain bw_mhz $bandwidth peaking_db $peaking]
}

# probe deck

proc block_check::finger {path} {
    return "@m.xdut.$path.msky130_fd_pr__nfet_01v8"
}

# Operating point of each stage's first pair finger, its C_S, one end of a
# load segment's parasitic, the feedback pair's drain, and the drop across
# the stage-1 load for an AC volt on VDD
proc block_check::probe_control {table} {
    variable psrr_frequencies
    set text ".control\nop\n"
    foreach index {1 2 3 4 5} {
        set finger [block_check::finger xs$index.xpair.xa1]
        foreach name {gm gmbs gds cgs cgd cgb cgso cgdo cgbo capbd} {
            append text [sizing::echo ${name}_$index "abs($finger\[$name\])"]
        }
        set cs [dict get $table stages $index cs]
        set cn [dict get $table stages $index cn]
        append text [sizing::echo cs_$index \
            "@c.xdut.xs$index.xcs.xa1.c1\[capacitance\] * [expr {[dict get $cs rows] * [dict get $cs columns]}]"]
        append text [sizing::echo cn_$index \
            "@c.xdut.xs$index.xcnp.xc1.c1\[capacitance\] * [expr {[dict get $cn rows] * [dict get $cn columns]}]"]
        # the segment's end capacitors carry m = 0.5 in the kit's model
        set end "@c.xdut.xs$index.xload.xr1_1.x0.xc0.c0"
        append text [sizing::echo res_end_$index "$end\[capacitance\] * $end\[m\]"]
    }
    set feedback [block_check::finger xloop.xfb.xa1]
    append text [sizing::echo cgdo_fb "abs($feedback\[cgdo\])"]
    append text [sizing::echo capbd_fb "abs($feedback\[capbd\])"]
    append text [sizing::echo r_full "v(rfull) / 1u"]
    append text [sizing::echo r_half "v(rhalf) / 1u"]

    append text "alter @vinp\[acmag\] = 0\nalter @vinn\[acmag\] = 0\nalter @vdd\[acmag\] = 1\n"
    foreach frequency $psrr_frequencies {
        set name drop_[block_check::tag $frequency]
        append text "ac lin 1 $frequency $frequency\n"
        append text [sizing::echo $name "abs(v(vdd) - v(xdut.o1p))"]
    }
    return "$text.endc\n.end\n"
}

proc block_check::tag {frequency} {
    return [expr {$frequency >= 1e6 ? "[format %g [expr {$frequency / 1e6}]]mhz" : "[format %g [expr {$frequency / 1e3}]]khz"}]
}

proc block_check::probe_deck {table corner netlist} {
    set parts [block_check::bench_parts]
    set load [dict get $table stages 1 load]
    set half [dict replace $load l [expr {[dict get $load l] / 2.0}]]
    set text "* probes of the limiting amplifier's operating point\n[sizing::header $corner]"
    append text ".include [file normalize $netlist]\n[dict get $parts circuit]\n"
    append text "* stage-1 load legs at full and half segment length, on 1 uA\n"
    append text "Ifull 0 rfull 1u\n[sizing::res_leg full rfull 0 0 $load]"
    append text "Ihalf 0 rhalf 1u\n[sizing::res_leg half rhalf 0 0 $half]"
    return "$text[block_check::probe_control $table]"
}

proc block_check::read_probe {log} {
    set values [dict create]
    foreach index {1 2 3 4 5} {
        foreach name {gm gmbs gds cgs cgd cgb cgso cgdo cgbo capbd cs cn res_end} {
            dict set values ${name}_$index [sizing::value $log ${name}_$index]
        }
    }
    foreach name {cgdo_fb capbd_fb r_full r_half} {
        dict set values $name [sizing::value $log $name]
    }
    foreach frequency $block_check::psrr_frequencies {
        set name drop_[block_check::tag $frequency]
        dict set values $name [sizing::value $log $name]
    }
    return $values
}

proc block_check::probe {table corner folder netlist} {
    set log [sizing::run [file normalize $folder] probe [block_check::probe_deck $table $corner $netlist]]
    return [block_check::read_probe $log]
}

# planted imbalance

# The segment length that takes a leg's resistance down by a share. Each
# segment is a head plus a body that grows with l, so R = n (a + b l), and
# the half-length leg gives b.
proc block_check::planted_length {length r_full r_half share} {
    set length [sizing::positive "segment length" $length]
    set r_full [sizing::positive "full-length resistance" $r_full]
    set r_half [sizing::positive "half-length resistance" $r_half]
    if {$r_half >= $r_full} {
        error "the half-length leg ($r_half) is not below the full one ($r_full)"
    }
    if {$share <= 0 || $share >= 0.5} {
        error "imbalance $share is not a small share"
    }
    set planted [expr {$length - $share * $r_full * $length / (2.0 * ($r_full - $r_half))}]
    if {$planted <= 0} {
        error "the planted length $planted is not positive"
    }
    return $planted
}

# the load cell of a stage subcircuit in a netlist
proc block_check::load_cell {text stage} {
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$stage\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^xload\s.*\s(\S+)\s*$} $line -> cell]} {
            return $cell
        }
    }
    error "no load cell in $stage"
}

# The netlist with every segment of one leg of a res_array cell at a new
# length. The cell must have that leg, each with an l=.
proc block_check::plant {text cell leg length} {
    set lines {}
    set inside 0
    set changed 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase "^xr${leg}_\\d+\\s" $line]} {
            if {![regsub {\ml=\S+} $line "l=[format %.6g $length]" line]} {
                error "$cell: no length on '$line'"
            }
            incr changed
        }
        lappend lines $line
    }
    if {$changed == 0} {
        error "no segment of leg $leg in $cell"
    }
    return [join $lines \n]
}

# sweeps written by wrdata

# Rows of a frequency and one real or one complex value, read by the post
# script's own reader
proc block_check::read_sweep {path columns} {
    block_check::load_post
    set rows [ac_post::read_sweep $path $columns]
    if {[llength $rows] < 10} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}

# |value| at a frequency, which must be a grid point
proc block_check::magnitude_at {rows frequency} {
    foreach row $rows {
        if {abs([lindex $row 0] - $frequency) <= 1e-6 * $frequency} {
            return [expr {[llength $row] == 3 ? hypot([lindex $row 1], [lindex $row 2]) : abs([lindex $row 1])}]
        }
    }
    error "no point at $frequency Hz"
}

# 20 log (A_dm / A_dd) at a frequency
proc block_check::ratio_db {dm dd frequency} {
    set signal [sizing::positive "differential gain" [block_check::magnitude_at $dm $frequency]]
    set supply [sizing::positive "supply gain" [block_check::magnitude_at $dd $frequency]]
    return [expr {20 * log10($signal / $supply)}]
}

# the points of a sweep from low to high
proc block_check::in_band {rows low high} {
    return [lmap row $rows {
        set frequency [lindex $row 0]
        if {$frequency < $low * (1 - 1e-9) || $frequency > $high * (1 + 1e-9)} continue
        set row
    }]
}

# The least 20 log (A_dm / A_dd) over the grid points of a band. Both sweeps
# must hold the same points in the band, and may run on beyond it.
proc block_check::least_ratio_db {dm dd low high} {
    set dm [block_check::in_band $dm $low $high]
    set dd [block_check::in_band $dd $low $high]
    if {[llength $dm] != [llength $dd]} {
        error "the two sweeps have [llength $dm] and [llength $dd] points between $low and $high Hz"
    }
    set least ""
    foreach signal $dm supply $dd {
        set frequency [lindex $signal 0]
        if {abs($frequency - [lindex $supply 0]) > 1e-6 * $frequency} {
            error "the sweeps differ at $frequency Hz"
        }
        set ratio [expr {20 * log10([sizing::positive "differential gain" [expr {hypot([lindex $signal 1], [lindex $signal 2])}]] \
            / [sizing::positive "supply gain" [expr {hypot([lindex $supply 1], [lindex $supply 2])}]])}]
        if {$least eq "" || $ratio < $least} {
            set least $ratio
        }
    }
    if {$least eq ""} {
        error "no point between $low and $high Hz"
    }
    return $least
}

# hand lines

# sum over the stages of 20 log10 (g_m (R_D || r_out) / D)
proc block_check::gain_db {stages} {
    set total 0.0
    dict for {index line} $stages {
        set total [expr {$total + 20 * log10([sizing::positive "stage $index gain" [dict get $line gain]])}]
    }
    return $total
}

# The capacitance at stage k's output, one side:
#   N_k (C_bd + C_gdo + C_gd)                                   own drains
#   + 2 n c_end / 3                                             load leg, distributed
#   + N_k+1 (C_gs / D_k+1 + C_gd (1 + A_k+1) + C_gb)            next pair, or the load
#   + N_fb (C_bd + C_gdo)                                       feedback drains, stage 1
#   + C_n,k (1 - 1 / A_k) + C_n,k+1 (1 - A_k+1)                 neutralisation
# with C_gs = cgs + cgso and the like. The source follows the gate by
# (D - 1) / D, and the next drain swings A_k+1 against it. A neutralising
# capacitor runs from a gate to the drain that swings with it, so the
# next stage's takes charge off the node.
proc block_check::node_capacitance {table probe stages index {load 200e-15}} {
    set stage [dict get $table stages $index]
    set fingers [dict get $stage pair fingers]
    set own [expr {$fingers * ([block_check::field $probe capbd_$index] + [block_check::field $probe cgdo_$index] \
        + [block_check::field $probe cgd_$index])}]
    set leg [expr {2.0 * [dict get $stage load segments] * [block_check::field $probe res_end_$index] / 3.0}]
    if {$index == 5} {
        set next $load
    } else {
        set following [expr {$index + 1}]
        set count [dict get $table stages $following pair fingers]
        set factor [sizing::positive "D of stage $following" [dict get $stages $following factor]]
        set gain [sizing::positive "gain of stage $following" [dict get $stages $following gain]]
        set gs [expr {[block_check::field $probe cgs_$following] + [block_check::field $probe cgso_$following]}]
        set gd [expr {[block_check::field $probe cgd_$following] + [block_check::field $probe cgdo_$following]}]
        set gb [expr {[block_check::field $probe cgb_$following] + [block_check::field $probe cgbo_$following]}]
        set next [expr {$count * ($gs / $factor + $gd * (1 + $gain) + $gb) \
            + [block_check::field $probe cn_$following] * (1 - $gain)}]
    }
    set own_gain [sizing::positive "gain of stage $index" [dict get $stages $index gain]]
    set own [expr {$own + [block_check::field $probe cn_$index] * (1 - 1.0 / $own_gain)}]
    set feedback 0.0
    if {$index == 1} {
        set feedback [expr {[dict get $table loop feedback fingers] * ([block_check::field $probe capbd_fb] \
            + [block_check::field $probe cgdo_fb])}]
    }
    return [expr {$own + $leg + $next + $feedback}]
}

# R_D || (D / g_ds + R_S / 2), the resistance at a stage's output
proc block_check::node_resistance {line} {
    set load [sizing::positive "load" [dict get $line load_ohm]]
    set output [expr {[sizing::positive D [dict get $line factor]] / ([sizing::positive g_ds [dict get $line gds_ms]] * 1e-3) \
        + [sizing::positive R_S [dict get $line rs_ohm]] / 2.0}]
    return [expr {$load * $output / ($load + $output)}]
}

# each stage's pole 1 / (2 pi R C) in MHz
proc block_check::poles {table probe stages {load 200e-15}} {
    set poles {}
    foreach index {1 2 3 4 5} {
        set resistance [block_check::node_resistance [dict get $stages $index]]
        set capacitance [block_check::node_capacitance $table $probe $stages $index $load]
        lappend poles [expr {1.0 / (2 * acos(-1) * $resistance * $capacitance) / 1e6}]
    }
    return $poles
}

# The cascade with each stage's degeneration in it. R_S || C_S between
# the sources makes G_m = (g_m / D) (1 + j f / f_z) / (1 + j f / (D f_z))
# with f_z = 1 / (2 pi R_S C_S), so each stage is
#   |H_k(f)| = |1 + j f / f_z| / (|1 + j f / (D f_z)| |1 + j f / f_k|)
# and the bandwidth is where the product falls 3 dB below its value at
# the reference frequency, searched upwards from there.
proc block_check::stage_responses {table probe stages poles} {
    set responses {}
    foreach index {1 2 3 4 5} pole $poles {
        set line [dict get $stages $index]
        set rs [sizing::positive R_S [dict get $line rs_ohm]]
        set cs [sizing::positive C_S [block_check::field $probe cs_$index]]
        lappend responses [list [expr {1.0 / (2 * acos(-1) * $rs * $cs) / 1e6}] \
            [sizing::positive D [dict get $line factor]] [sizing::positive "pole" $pole]]
    }
    return $responses
}

proc block_check::cascade_magnitude {responses frequency} {
    set magnitude 1.0
    foreach response $responses {
        lassign $response zero factor pole
        set magnitude [expr {$magnitude * hypot(1, $frequency / $zero) \
            / (hypot(1, $frequency / ($factor * $zero)) * hypot(1, $frequency / $pole))}]
    }
    return $magnitude
}

proc block_check::degenerated_bandwidth {responses {reference 100}} {
    if {[llength $responses] == 0} {
        error "no stage responses"
    }
    foreach response $responses {
        if {[llength $response] != 3} {
            error "stage response '$response' is not {zero D pole}"
        }
        foreach value $response {
            sizing::positive "stage response value" $value
        }
    }
    set reference [sizing::positive "reference frequency" $reference]
    set target [expr {[block_check::cascade_magnitude $responses $reference] / sqrt(2)}]
    set low [expr {double($reference)}]
    set high $low
    while {[block_check::cascade_magnitude $responses $high] > $target} {
        set low $high
        set high [expr {$high * 2}]
        if {$high > 1e6 * $reference} {
            error "the cascade does not fall 3 dB"
        }
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[block_check::cascade_magnitude $responses $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Im(Y) / omega at INP with INN at AC ground, in fF:
#   C_in = C_gs (1 - Re a_s) + C_gd (1 - Re a_d) + C_gb + C_n (1 + Re a_d)
# a_s = g_m / (g_m + g_mb + 1 / Z_s), the source's share of the gate swing,
#   with Z_s = (R_S || C_S) + 1 / (g_m + g_mb) through side B's source
# a_d = -(g_m (1 - a_s) - g_mb a_s) Z_d, the drain's, with Z_d = R || C_out
proc block_check::input_capacitance {table probe stages frequency {load 200e-15}} {
    set fingers [dict get $table stages 1 pair fingers]
    set omega [expr {2 * acos(-1) * $frequency}]
    set gm [expr {$fingers * [block_check::field $probe gm_1]}]
    set gmb [expr {$fingers * [block_check::field $probe gmbs_1]}]
    set gs [expr {$fingers * ([block_check::field $probe cgs_1] + [block_check::field $probe cgso_1])}]
    set gd [expr {$fingers * ([block_check::field $probe cgd_1] + [block_check::field $probe cgdo_1])}]
    set gb [expr {$fingers * ([block_check::field $probe cgb_1] + [block_check::field $probe cgbo_1])}]

    set rs [sizing::positive R_S [dict get $stages 1 rs_ohm]]
    set cs [sizing::positive C_S [block_check::field $probe cs_1]]
    set rs_cs [block_check::cdiv [list $rs 0] [list 1 [expr {$omega * $rs * $cs}]]]
    set source [block_check::cadd $rs_cs [list [expr {1.0 / ($gm + $gmb)}] 0]]
    set share_s [block_check::cdiv [list $gm 0] [block_check::cadd [list [expr {$gm + $gmb}] 0] \
        [block_check::cdiv {1 0} $source]]]

    set resistance [block_check::node_resistance [dict get $stages 1]]
    set capacitance [block_check::node_capacitance $table $probe $stages 1 $load]
    set drain [block_check::cdiv [list $resistance 0] [list 1 [expr {$omega * $resistance * $capacitance}]]]
    set current [block_check::cadd [block_check::cmul [list $gm 0] [block_check::cadd {1 0} \
        [block_check::cmul {-1 0} $share_s]]] [block_check::cmul [list [expr {-$gmb}] 0] $share_s]]
    set share_d [block_check::cmul {-1 0} [block_check::cmul $current $drain]]

    # the neutralising capacitor ties INP to side B's drain, which swings
    # opposite to side A's
    set cn [block_check::field $probe cn_1]
    return [expr {($gs * (1 - [lindex $share_s 0]) + $gd * (1 - [lindex $share_d 0]) + $gb \
        + $cn * (1 + [lindex $share_d 0])) * 1e15}]
}

# The planted leg turns the drop across the stage-1 loads into a
# differential current share * drop / R into the stage-1 outputs, where the
# signal puts G_m = g_m / D per volt. Both then see the same loop and
# later stages, so
#   A_dm / A_dd = (g_m / D) R / (share |drop|)
proc block_check::psrr_db {line share drop} {
    set gm [expr {[sizing::positive g_m [dict get $line gm_ms]] * 1e-3}]
    set factor [sizing::positive D [dict get $line factor]]
    set load [sizing::positive "load" [dict get $line load_ohm]]
    set share [sizing::positive "imbalance" $share]
    set drop [sizing::positive "drop across the load" $drop]
    return [expr {20 * log10($gm / $factor * $load / ($share * $drop))}]
}

# The stage-1 input density on the block's response, normalised at
# 100 MHz, from 1 kHz to 2 GHz by trapezoids:
#   P = integral of (S_white + S_flicker f_ref / f) |A(f) / A(f_ref)|^2 df
# S_flicker is the input-referred flicker density at f_ref.
proc block_check::noise_power {dm white flicker {reference 1e8} {low 1e3} {high 2e9}} {
    set white [sizing::positive "white density" $white]
    set flicker [sizing::not_negative "flicker density" $flicker]
    set middle [sizing::positive "gain at the reference" [block_check::magnitude_at $dm $reference]]
    if {[lindex $dm 0 0] > $low * (1 + 1e-9) || [lindex $dm end 0] < $high} {
        error "the response does not span $low to $high Hz"
    }
    set total 0.0
    set previous ""
    foreach row $dm {
        set frequency [lindex $row 0]
        if {$frequency < $low * (1 - 1e-9) || $frequency > $high * (1 + 1e-9)} {
            continue
        }
        set gain [expr {hypot([lindex $row 1], [lindex $row 2]) / $middle}]
        set density [expr {($white + $flicker * $reference / $frequency) * $gain * $gain}]
        if {$previous ne ""} {
            lassign $previous last value
            set total [expr {$total + ($frequency - $last) * ($density + $value) / 2.0}]
        }
        set previous [list $frequency $density]
    }
    return $total
}

# comparisons

# sizing::compare with its bound as text
proc block_check::compare {name hand simulated tolerance} {
    return [dict merge [sizing::compare $name $hand $simulated $tolerance] \
        [dict create bound "within [format %g [expr {100 * $tolerance}]] %"]]
}

# hand against ngspice within an absolute number of dB, same sign
proc block_check::compare_db {name hand simulated tolerance} {
    set hand [sizing::number "$name: hand" $hand]
    set simulated [sizing::number "$name: ngspice" $simulated]
    set tolerance [sizing::positive "$name: tolerance" $tolerance]
    set agree [expr {$hand * $simulated > 0 && abs($simulated - $hand) <= $tolerance}]
    return [dict create name $name hand $hand ngspice $simulated tolerance $tolerance unit dB \
        bound "within [format %g $tolerance] dB" verdict [expr {$agree ? "pass" : "miss"}]]
}

# the ratio ngspice / hand inside a band
proc block_check::compare_band {name hand simulated band} {
    set hand [sizing::positive "$name: hand" $hand]
    set simulated [sizing::number "$name: ngspice" $simulated]
    lassign $band low high
    set low [sizing::positive "$name: low end" $low]
    set high [sizing::positive "$name: high end" $high]
    if {$low >= $high} {
        error "$name: the band $low to $high is empty"
    }
    set ratio [expr {$simulated / $hand}]
    return [dict create name $name hand $hand ngspice $simulated band [list $low $high] ratio $ratio \
        bound "ratio [format %.3f $ratio] in [format %g $low] to [format %g $high]" verdict [expr {$ratio >= $low && $ratio <= $high ? "pass" : "miss"}]]
}

# A figure of the block against the same figure of the five-stage cut, a
# second simulation of the same circuit. The row says so, and its hand
# value is the cut's.
proc block_check::against_cut {name figures cut key tolerance} {
    return [dict merge [block_check::compare $name [block_check::field $cut $key] \
        [block_check::field $figures $key] $tolerance] [dict create reference cut]]
}

# the bandwidth with the wiring budget against the cut's second sweep
proc block_check::budget_row {figures cut corner} {
    variable bandwidth_budget_tolerance
    return [block_check::against_cut "bandwidth with the wiring budget against the cut (MHz), $corner" \
        $figures $cut bw_budget_mhz $bandwidth_budget_tolerance]
}

# the peaking above 100 MHz against the cut's
proc block_check::peaking_row {figures cut corner} {
    variable peaking_tolerance
    return [block_check::against_cut "peaking above 100 MHz against the cut (dB), $corner" \
        $figures $cut peaking_db $peaking_tolerance]
}

# the low corner against the loop's hand line, both in MHz
proc block_check::low_corner_row {figures line corner} {
    variable low_corner_tolerance
    return [block_check::compare "low corner against the loop's hand line (MHz), $corner" \
        [expr {[block_check::field $line low_hz] / 1e6}] [block_check::field $figures low_corner_mhz] \
        $low_corner_tolerance]
}

# The loop's leak

# The netlist with both sense gates held to ground by 1 F inside la_loop,
# which takes the loop out above its low corner and keeps its operating
# point
proc block_check::hold_gates {text} {
    if {[string first "\n.ends la_loop" $text] < 0} {
        error "the netlist has no la_loop"
    }
    return [string map [list "\n.ends la_loop" "\nCholdp GP 0 1\nCholdn GN 0 1\n.ends la_loop"] $text]
}

# The 100 MHz gain with the loop closed against the gain with the sense
# gates held. The leak must move it by under the plan's bound, either way.
proc block_check::leak {closed held} {
    variable leak_bound_db
    set closed [sizing::number "gain with the loop closed" $closed]
    set held [sizing::number "gain with the sense gates held" $held]
    set shift [expr {$closed - $held}]
    return [dict create name "the loop's leak at 100 MHz (dB)" closed $closed held $held shift $shift \
        bound "under [format %g $leak_bound_db] dB" verdict [expr {abs($shift) < $leak_bound_db ? "pass" : "miss"}]]
}

# runs

proc block_check::load_post {} {
    variable root
    if {[info commands ::ac_run::run] eq ""} {
        uplevel #0 [list source [file join $root benches ac_run.tcl]]
    }
}

# The ac figures of the bench at a corner, on a netlist, from a kind of run
proc block_check::figures {corner folder netlist {kind corner}} {
    return [ac_post::figures [block_check::run_ac $corner $folder $netlist $kind] $kind]
}

proc block_check::hand_stages {table corner folder} {
    set data [budget::measure $table $corner $folder]
    return [budget::stages $table $data [budget::bias $table $data]]
}

# Every comparison, each at the one corner it needs
proc block_check::rows {table folder} {
    return [dict get [block_check::measure $table $folder] rows]
}

# The rows and the figures behind them. Each ngspice run serves as many
# comparisons as it can:
#   tt      the ac bench (both decks): gain, both bandwidth lines, the
#           bandwidth with the budget, the low corner, input capacitance
#           and noise; the probe deck; the cut (for the noise line's bias
#           and the budget bandwidth, one run); stage 1's noise deck; the
#           loop deck; the PSRR deck of the bench on the planted copy
#   ss_hot  the cut; the bench's differential sweep alone, with the loop
#           closed (the peaking and the leak) and with the sense gates held
proc block_check::measure {table folder} {
    variable netlist
    variable load_fF
    variable cin_frequency
    variable psrr_frequencies
    variable imbalance
    variable gain_tolerance_db
    variable bandwidth_tolerance
    variable cin_tolerance
    variable psrr_tolerance_db
    variable psrr_reading_db
    variable noise_band
    variable peaking_corner
    set folder [file normalize $folder]
    file mkdir $folder
    set load [expr {$load_fF * 1e-15}]
    set rows {}

    set stages [block_check::hand_stages $table tt [file join $folder budget]]
    set nominal [block_check::figures tt [file join $folder ac_tt] $netlist]
    lappend rows [block_check::compare_db "gain at 100 MHz (dB), tt" \
        [block_check::gain_db $stages] [dict get $nominal gain_db] $gain_tolerance_db]
    set probe [block_check::probe $table tt [file join $folder probe_tt] $netlist]

    set poles [block_check::poles $table $probe $stages $load]
    lappend rows [dict merge [block_check::compare "bandwidth, single poles from each stage's R C (MHz), tt" \
        [budget::cascade_bandwidth $poles] [dict get $nominal bw_mhz] $bandwidth_tolerance] [dict create poles $poles]]
    set responses [block_check::stage_responses $table $probe $stages $poles]
    lappend rows [dict merge [block_check::compare "bandwidth, the same poles with each stage's degeneration (MHz), tt" \
        [block_check::degenerated_bandwidth $responses] [dict get $nominal bw_mhz] $bandwidth_tolerance] \
        [dict create responses $responses]]

    lappend rows [block_check::compare "input capacitance at 625 MHz (fF), tt" \
        [block_check::input_capacitance $table $probe $stages $cin_frequency $load] \
        [dict get $nominal cin_ff] $cin_tolerance]

    set measured [noise::measure $table tt [file join $folder noise]]
    set white [noise::total [noise::parts [dict get $measured op]]]
    set flicker [dict get $measured simulated flicker]
    set dm [block_check::read_sweep [file join $folder ac_tt ac_dm.txt] 3]
    set power [block_check::noise_power $dm $white $flicker]
    set block [expr {pow([dict get $nominal noise_uvrms] * 1e-6, 2)}]
    lappend rows [block_check::compare_band "noise power on the block's response (V^2), tt" $power $block $noise_band]

    # the noise line ran the cut at tt, and cut::run keeps it
    set cut [cut::run $table tt [file join $folder noise cut]]
    lappend rows [block_check::budget_row $nominal $cut tt]

    set loop_figures [loop::simulate $table tt [file join $folder loop]]
    set line [loop::line $loop_figures [dict get $loop_figures gain_db]]
    lappend rows [block_check::low_corner_row $nominal $line tt]

    set cell [block_check::load_cell [sizing::read_text $netlist] la_stage1]
    set length [dict get $table stages 1 load l]
    set planted [block_check::planted_length $length [dict get $probe r_full] [dict get $probe r_half] $imbalance]
    set copy [file join $folder plant_tt limiting_amp.spice]
    file mkdir [file dirname $copy]
    set channel [open $copy w]
    puts $channel "* generated by sizing/block_check.tcl from [file tail $netlist], leg 1 of $cell at l = [format %.6g $planted]"
    puts -nonewline $channel [block_check::plant [sizing::read_text $netlist] $cell 1 $planted]
    close $channel
    set unbalanced [block_check::figures tt [file join $folder plant_tt] $copy sample]
    set dm [block_check::read_sweep [file join $folder plant_tt ac_dm.txt] 3]
    set dd [block_check::read_sweep [file join $folder plant_tt ac_dd.txt] 3]
    foreach frequency $psrr_frequencies {
        set drop [dict get $probe drop_[block_check::tag $frequency]]
        lappend rows [block_check::compare_db "PSRR with stage-1 load leg 1 % low at [format %g [expr {$frequency / 1e6}]] MHz (dB), tt" \
            [block_check::psrr_db [dict get $stages 1] $imbalance $drop] \
            [block_check::ratio_db $dm $dd $frequency] $psrr_tolerance_db]
    }
    lappend rows [block_check::compare_db "least PSRR from 1 kHz to 100 MHz, planted (dB), tt" \
        [block_check::least_ratio_db $dm $dd 1e3 1e8] [dict get $unbalanced psrr_db] $psrr_reading_db]

    set corner $peaking_corner
    set cut_peaking [cut::run $table $corner [file join $folder cut]]
    set closed [block_check::run_dm $corner [file join $folder leak closed] $netlist]
    lappend rows [block_check::peaking_row $closed $cut_peaking $corner]
    set held_netlist [file join $folder leak held.spice]
    set channel [open $held_netlist w]
    puts -nonewline $channel [block_check::hold_gates [sizing::read_text $netlist]]
    close $channel
    set held [block_check::run_dm $corner [file join $folder leak held] $held_netlist]
    set leak [dict merge [block_check::leak [dict get $closed gain_db] [dict get $held gain_db]] \
        [dict create corner $corner]]

    return [dict create rows $rows nominal $nominal planted $unbalanced probe $probe stages $stages \
        planted_length $planted cut $cut loop $loop_figures line $line closed $closed held $held leak $leak]
}
