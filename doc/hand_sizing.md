# Hand sizing

The limiting amplifier is five capacitively degenerated nfet stages, a constant-g_m bias and a Miller-integrator offset loop, all in the sizes of `layout/sizes/limiting_amp.tcl`. `sizing/hand_sizing.tcl` recomputes the equations of the lecture notes "Limiting Amplifiers" and sets each one beside an ngspice deck. It also prints the design's budget lines from the same table, so no size moves without its headroom, gain, bandwidth, noise and loop figures beside it.

```
tclsh sizing/hand_sizing.tcl -report build/hand/report.md
```

The script runs its decks in sequence, one thread each, and took 2 min 47 s on this machine at commit 12c2ec6. A run of the cut is done once a corner and shared by the lines that need it. Every deck that runs a corner loads the files of the header of a `run.sp` that `signoff` writes (`sizing::header`), because the kit's `.lib ss` and `ff` keep nominal resistance and capacitance. `tests/hand_sizing.test` compares those include lines with a fresh `signoff sim` run, and one stage-1 load must read the same from both within 1 %. The test prints 1214.1 Ohm at ss_cold and 985.0 Ohm at ff_hot for it from both (CI run of 133a1cc). The same comparisons and lines run as `tests/hand_*.test` in `make test`.

Unless a line says otherwise, every figure below was made by that command at commit 12c2ec6, whose size table is that of 81f0f96.

The decks see what the schematic will see. Every finger is its own instance and, since 1ed0e4e, carries its drawn drain and source junctions, as the primitives' netlists do. The figures below were made before that, without junctions, and are re-run with the re-sizing of the stage table on the junction view. With the junctions the five-stage cut gives 1083 MHz at tt_hot, 1030 MHz at ss_cold and 998 MHz at ss_hot (`tests/hand_sizing.test` at 1ed0e4e), under the first schematic's target of 1.1 GHz at every corner, so the `cut-bandwidth` case is a listed miss until then. The schematic's own figures with junctions are in `doc/limiting_amp.md`.

## The design as computed

Each stage is an nfet pair with split sources, a res_high_po load per side, R_S as two res_high_po legs in parallel between the sources, C_S as a MiM array, and a cascoded nfet half-tail on each source. The table below is at tt. The gain by hand is g_m (R_D parallel to the pair's degenerated output resistance) / D, with D = 1 + (g_m + g_mb) R_S / 2 and g_m, g_mb and g_ds read off single-finger curves. The gain and bandwidth "in the cut" are each stage's own in the five-stage run, loaded by the next stage.

| stage | pair fingers | half-tail (uA) | R_D (Ohm) | R_S (Ohm) | D | C_S (fF) | gain by hand | gain in the cut | bandwidth in the cut (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 16 x 2 / 0.15 | 310 | 1096 | 81.7 | 1.19 | 895 | 3.22 | 3.12 | 5736 |
| 2 | 8 x 2 / 0.15 | 167 | 2199 | 310.8 | 1.39 | 459 | 2.98 | 2.92 | 4017 |
| 3 | 8 x 2 / 0.15 | 167 | 2199 | 310.8 | 1.39 | 459 | 2.98 | 2.91 | 2626 |
| 4 | 12 x 2 / 0.15 | 277 | 1284 | 202.6 | 1.41 | 895 | 2.79 | 2.74 | 2718 |
| 5 | 24 x 2 / 0.15 | 584 | 610 | 121.3 | 1.51 | 1602 | 2.60 | 2.54 | 2299 |

Each load drops about 0.36 V at tt, so every output sits near 1.4 V, the next stage's input. In stage 1 the feedback pair adds its 73 uA and 40 mV more drop, which the stage-1 load leaves room for. The stages are tapered toward the 200 fF output. The last stage, driving that load, is the slowest at 2.3 GHz, and stage 3, driving the wider stage 4, comes next at 2.6 GHz.

C_S was set from the cut, not from the notes' rule R_S C_S = R_D C_L. Stepping each stage's MiM unit in the cut at ss_cold and ff_hot, the bandwidth rose until the zero sat about 1.5 times below the rule's value, which is where the peaking above 100 MHz reaches 0.2 to 0.3 dB at the slow corners. The degeneration comparison below shows the same factor on one stage.

### Bias

The constant-g_m cell is built from primitives only. Its core is the split-source cascoded mirror cascode_mirror_n_w5_l0p5_x8_split (5 um x 0.5 um fingers, one reference finger at a ratio of 8). Its reference stack stands on VSS with its input on VBN, and the eight output fingers stand on R_B, a res_array of two legs in series of two 2.85 x 3.2 um segments each (2.03 kOhm at tt). The core's output current flows into VBP, the input of two pfet mirrors that share it among their three reference fingers. The main mirror (two reference fingers at a ratio of 12) returns eight times the core current to VBN. The feed (one finger at a ratio of 3) passes the core current itself to the VCASN stack.

The diode side of the cell is everything on VBN: the core mirror's own reference stack and every tail's reference stack. At tt each core output finger carries 3.8 uA, against about 14 uA in a 5 um x 0.5 um reference finger on VBN. At about a quarter of the diode side's density, g_m R_B, and with it every stage's g_m R_D, holds over process and temperature. The segment length of R_B sets the level, and 3.2 um puts 30 uA in the core at tt.

VCASN and VCASP each come from a mirror whose cascode gate is tied to its input, a diode over a device in triode. The VCASN stack's output draws the VCASP stack's current, so the one feed serves both lines. A start-up resistor of two legs of 8 x 0.35 x 50 um in series (0.81 MOhm at tt) keeps VBN off zero. The cell also has a low state with its cascode lines starved, which a kick into VCASN leaves and then turns itself off ("Start-up" in `doc/limiting_amp.md`). The hand-sizing netlists carry the kick too. The decks hold no `.nodeset`, and their operating points find the running state by themselves.

| corner | core current (uA) | against tt | supply current (mA) | gain (dB) | bandwidth (MHz) |
| --- | --- | --- | --- | --- | --- |
| tt | 30.25 | 1.00 | 3.39 | 45.35 | 1258 |
| tt_cold | 25.39 | 0.84 | 2.85 | 45.12 | 1256 |
| tt_hot | 36.59 | 1.21 | 4.09 | 45.78 | 1226 |
| ss_cold | 21.80 | 0.72 | 2.45 | 45.36 | 1172 |
| ss_hot | 31.37 | 1.04 | 3.51 | 46.51 | 1145 |
| ff_cold | 30.68 | 1.01 | 3.44 | 44.92 | 1356 |
| ff_hot | 44.37 | 1.47 | 4.96 | 44.74 | 1326 |

The current rises 1.47 times from tt to ff_hot, as the plan expected, and the gain spreads only 1.8 dB over all seven corners. With a fixed current the plan's first sweep spread the gain 1.68 times per stage.

### Offset loop

| part | size | value |
| --- | --- | --- |
| R_F | 4 legs of 16 x 0.35 x 50 um, two in series a side | 1.62 MOhm a side |
| C_F | split MiM, 2 x 4 units of 24 um | 4.67 pF a side |
| sense pair | 32 x 4 / 1 um a side | A_s 6.1 to 8.3 |
| sense loads | 3 x 1.41 x 40 um a side | |
| drain capacitors | split MiM, 2 x 4 units of 16 um | 2.09 pF a side |
| feedback pair | 2 x 1 / 0.15 um a side | r 0.106 to 0.115 |
| tails | cascoded nfet, ratio 12 (sense) and 14 (feedback) | 23 uA and 73 uA at tt |

The sense pair runs near weak inversion, so that A_s costs little drop and the feedback tail keeps its headroom at the hot corners. That holds A_s at 6.1 (ss_cold) to 8.3 (ff_hot), below the plan's 10, and r A_s at 0.70 to 0.94. The sense pair's offset came out at 1.5 to 1.8 mV at 3 sigma, from one scratch run of 30 copies of the pair with the kit's mismatch (seeds 1 and 2, tt), so it is inside the plan's 3 to 4 mV. That run is not a product check.

## The notes' equations against ngspice

### Cascade of single poles

"Cascade Gain Stages" and "Find an optimum value of N", against a behavioural deck of identical single-pole stages (`sizing/cascade.sp`). The notes' N_opt = 2 ln A_tot comes from the shortcut 0.9/sqrt(N) for sqrt(2^(1/N) - 1), so the true best whole N sits up to about 0.85 lower, and the tolerance of 10 % allows that.

| quantity | hand | ngspice | tolerance | result |
| --- | --- | --- | --- | --- |
| bandwidth ratio sqrt(2^(1/N) - 1), N = 2 | 0.6436 | 0.6436 | 1 % | pass |
| the same, N = 4 (reciprocal 2.30) | 0.4350 | 0.4350 | 1 % | pass |
| the same, N = 5 (reciprocal 2.59) | 0.3856 | 0.3856 | 1 % | pass |
| best N, 40 dB | 9.21 | 9 | 10 % | pass |
| best N, 44 dB | 10.13 | 10 | 10 % | pass |
| peak bandwidth over B, 40 dB | 0.1696 | 0.1696 | 1 % | pass |
| the notes' closed form for it | 0.1799 | 0.1696 | 10 % | pass |

At 44 dB five stages give up 13.3 % of bandwidth against the best whole N of 10, which the notes' "no more than five" accepts.

### Capacitive degeneration

"Differential pair with capacitive degeneration", on stage 3 driven from stage 2's output level and loaded by stage 4 (`sizing/degeneration.sp`). R_S and C_S are the whole resistor and capacitor between the sources, so the half circuit sees R_S / 2 and 2 C_S. D must include g_mb and g_ds, because the body sits on VSS. With g_m alone D reads 4 % low.

| quantity, stage 3 | tt | ss_cold | ff_hot | tolerance | result |
| --- | --- | --- | --- | --- | --- |
| D, hand / ngspice | 1.410 / 1.405 | 1.386 / 1.382 | 1.427 / 1.421 | 3 % | pass |
| G_m at 1 MHz (mS) | 1.609 / 1.596 | 1.393 / 1.383 | 1.838 / 1.821 | 3 % | pass |
| sqrt(f_z f_p) (GHz) | 1.325 / 1.338 | 1.053 / 1.064 | 1.680 / 1.683 | 15 % | pass |
| bandwidth gain with R_S C_S = R_D C_L | 1.318 / 1.168 | 1.312 / 1.179 | 1.316 / 1.151 | 10 % | miss |

The bandwidth gain misses at every corner. The low-frequency part of the model holds, and a C_S about 1.5 times the rule's value reaches the hand figure, so the degenerated stage's drain pole is slower than the tied stage's pole predicts. The cause is not found. The design's C_S sits near that larger value (459 fF on stage 3 against 296 fF by the rule).

The notes' slide (2/2) writes the extended bandwidth as (1 + g_m R_S / 2) 2 / (R_S C_S). The factor 2 disagrees with the pole on the slide before it and with "Three stages with & without capacitive degeneration". The bandwidth grows by D, not 2D.

### AM/PM conversion

"AM/PM conversion in a differential pair" has two slips in the converted text. The third harmonic of α3 V_m^3 sin^3 ωt is -(1/4) α3 V_m^3 sin 3ωt, not -(3/4), and the slide linearises about t = nπ/ω. With tan θ2 = 3 tan θ1 for one RC pole, that linearised root is exactly RC at every amplitude, so it predicts no AM/PM at all. `ampm::delay` solves the same model next to ωt = -θ1. To first order the shift is (A3 B3 / A1 B1) sin(θ2 - 3θ1) / ω, with B1 = α1 V_m + (3/4) α3 V_m^3 and B3 = (1/4) α3 V_m^3, and it is earlier for α3 < 0. The slide's small-V_m form drops a term of the same order and gets the sign wrong.

The comparison uses the slide's own circuit: stage 3 with its sources tied, on its table loads, with a linear capacitor on each output that puts ωRC at 0.75 at 625 MHz, and α1 and α3 from the same pair's DC transfer over ±100 mV (`sizing/ampm.sp`, tt).

| quantity (ps) | hand | ngspice | tolerance | result |
| --- | --- | --- | --- | --- |
| delay atan(ωRC)/ω against the 10 mV delay, both edges | 164.7 | 167.7 | 5 % | pass |
| shift 60 mV against 10 mV, both edges | -0.393 | -0.232 | 30 % | miss |
| shift 100 mV against 10 mV, both edges | -1.128 | -0.708 | 30 % | miss |
| the same pair with its drains held, current into an ideal RC, 60 mV | -0.796 | -0.957 | 30 % | pass |
| the same, 100 mV | -2.321 | -2.700 | 30 % | pass |
| the slide's small-V_m form, 100 mV | +1.785 | -0.708 | 30 % | miss, as expected |

On its own loads the pair shifts by about 0.6 of the model. Its current also follows its drain voltage, which lags the input by the pole, and the model leaves this out. The α3/α1 of the pair on its loads is half of that with the drains held (-4.88 against -9.81 per V^2). With the drains held and the current put through an ideal RC at the same pole, the model holds. The design's own stage 3, degenerated and loaded by stage 4, moves its crossings by -0.41 ps between 5 and 60 mV, about 0.05 %UI.

## Budget lines

### Headroom and tail margin (R1)

| corner | least output common mode (V) | least tail V_DS - V_DSAT (mV) | result |
| --- | --- | --- | --- |
| tt | 1.424 (stage 1) | 65.4 | pass |
| ss_cold | 1.465 (stage 1) | 47.2 | pass |
| ss_hot | 1.354 (stage 2) | 78.2 | pass |
| ff_hot | 1.317 (stage 2) | 90.5 | pass |

Every tail keeps at least 47 mV at every corner. The plan holds every stage output at or above 1.35 V at ss_cold and ss_hot. The tight corner is ss_hot, because res_high_po reads about 19 % high there while the constant-g_m current stays near its tt value, and stage 1 also carries half the feedback tail. The stage-1 load segments are therefore 1.95 um long. At ss_hot stage 1 then sits at 1.355 V and stages 2 to 5 at 1.354 to 1.366 V, so the least output is 1.354 V (stage 2), 4 mV above the bound. The tails keep 78 mV there.

With 2.05 um segments (run at commit 741af49) stage 1 sat at 1.341 V at ss_hot. The shorter segments take 3 % off the stage-1 R_D (1096 against 1130 Ohm at tt) and about 2 % off its gain in the cut (3.12 against 3.19 at tt). The block loses 0.20 to 0.22 dB at every corner, so the least gain is 44.74 dB at ff_hot, against 44.95 dB before.

Hand and cut agree on every stage's drop within 5 % and on its source voltage within 10 % at all seven corners, for example 380 mV by hand against 376 mV for stage 1 at tt, where the hand drop counts half the feedback tail.

### Five-stage cut (R2)

The cut is the whole block at transistor level with the loop closed, 200 fF on each output and the inputs at 1.4 V. At schematic level it meets 44 dB and 1.1 GHz at every corner.

| line | value | corner | bound | result |
| --- | --- | --- | --- | --- |
| least gain | 44.74 dB | ff_hot | at least 44 dB | pass |
| gain at ff_cold | 44.92 dB | ff_cold | at least 44 dB | pass |
| least bandwidth | 1145 MHz | ss_hot | at least 1100 MHz | pass |
| bandwidth at ss_cold | 1172 MHz | ss_cold | at least 1100 MHz | pass |
| largest peaking above 100 MHz | 0.32 dB | ss_hot | reported | |

The hand gain, the product of the five stage gains, reads 0.6 to 1.9 dB above the cut (46.61 against 44.74 dB at ff_hot, 5 % allowed). The cascade of single poles at each stage's own -3 dB point reads low where the stages peak, 1021 against 1172 MHz at ss_cold and 988 against 1145 MHz at ss_hot, a miss at both. A stage whose degeneration zero sits near its drain pole stays flatter below its -3 dB point than a single pole, so the single-pole formula is conservative here.

### Supply current

| line | value | corner | bound | result |
| --- | --- | --- | --- | --- |
| supply current, hand / cut | 5.12 / 4.96 mA | ff_hot | at most 6 mA | pass |
| constant-g_m core current, hand / cut | 45.8 / 44.4 uA | ff_hot | 10 % | pass |

By hand at tt the tails take 3.01 mA, the VBN line 0.25 mA and the loop's tails 0.10 mA. The core, the feed and the VCASP stack take the core current each, 0.03 mA.

### Stage-1 noise (R3)

The hand line takes g_m, g_mb, g_ds and γ from ngspice and sums the pair, the loads, R_S and the two half-tails, referred to the input (`sizing/noise.tcl`). It is compared with `.noise` on stage 1, loaded by stage 2, at 100 MHz. γ is not 2/3 here: a lone pair finger gives 1.05 to 1.29 and a tail finger 1.78 to 2.16.

| quantity | tt | ss_cold | ff_hot | tolerance | result |
| --- | --- | --- | --- | --- | --- |
| white input density, hand / ngspice (1e-17 V^2/Hz) | 1.362 / 1.384 | 1.062 / 1.076 | 1.783 / 1.815 | 10 % | pass |
| pair share | 0.652 / 0.657 | 0.624 / 0.630 | 0.677 / 0.681 | 15 % | pass |
| loads share | 0.171 / 0.172 | 0.178 / 0.178 | 0.163 / 0.164 | 15 % | pass |
| R_S share | 0.134 / 0.132 | 0.151 / 0.148 | 0.121 / 0.118 | 15 % | pass |
| half-tails share | 0.042 / 0.040 | 0.047 / 0.044 | 0.039 / 0.037 | 15 % | pass |

D = 1 + g_m R_S / 2 of stage 1 is 1.17 to 1.19. Over the cut's bandwidth times π/2, stage 1 gives at most 193 uVrms of white noise, and 223 uVrms with its flicker from 1 kHz (ff_hot). The half-tails carry 4 to 5 % of the noise power and R_S 12 to 15 %. These leave out the later stages and the feedback pair, and the flicker part reads high because the loop removes what lies below about 1 MHz.

### Offset loop (R10, L2, L5, L6)

The hand line takes its small-signal values from the loop deck's operating point and is compared with the closed-loop run at every corner (`sizing/loop.tcl`). r = g_mf D1 / g_m1, A_s = g_ms / (1/R_L + g_ds), and the low corner f_low follows the plan's A A_s r / (2π R_F C_F (1 + A_s)), corrected for the loop's excess phase.

| quantity | hand against the closed loop, over 7 corners | tolerance | result |
| --- | --- | --- | --- |
| r | +0.7 to +1.2 % | 5 % | pass |
| A_s | within 0.05 % | 5 % | pass |
| f_low | +2 to +4 % | 10 % | pass |

| line | worst | corner | bound | result |
| --- | --- | --- | --- | --- |
| r = g_mf / G_m1 | 0.106 to 0.115 | ss_hot, ss_cold | 0.05 to 0.15 | pass |
| loop gain A A_s r | 130.6 (least) | ss_cold | at least 14 | pass |
| f_low | 0.46 MHz | ff_cold | at most 1 MHz | pass |
| least V_DS - V_DSAT in the loop | 40.1 mV | ss_cold | at least 0 | pass |
| extra stage-1 drop | 35 to 48 mV | ss_cold, ff_hot | reported | |
| loop range at the input | 17.05 to 25.13 mV | ss_cold, ff_hot | against 27 mV of the 80 % load fault | reported |
| gain peak at 2.1 to 4.0 MHz | 0.67 to 0.89 dB | ff_hot, ss_cold | reported | |
| RHP zero g_ms / (2π C_F) | 6.2 to 13.1 MHz | ss_cold, ff_hot | reported | |

R_F C_F (1 + A_s) is 63 us at tt, under the plan's 80 us, because the loop gain is lower than the plan's worst case (A up to 250, r up to 0.15). The low corner, which is what the rule protects, stays at 0.46 MHz or below. The loop's range is short of the 27 mV that the 80 % load fault puts at the input, so a nominal part should rail the loop on that fault. The gain peak comes from the loop's excess delay (83.5° of phase margin at ss_cold, by the hand line's delay) and is for the eye bench to judge.

## Misses

| row | figure | why |
| --- | --- | --- |
| cascade of single poles at the stages' -3 dB points | 1021 against 1172 MHz at ss_cold, 988 against 1145 MHz at ss_hot | the stages' degeneration zeros |
| bandwidth gain of the degeneration rule | 1.15 to 1.18 against 1.31 to 1.32 | cause not found |
| AM/PM shift of the tied pair on its loads | 0.59 to 0.63 of the model | the pair's drain voltage, left out of the model |

Each stands as a failing test in `tests/misses.txt`, except the cascade line at ss_hot, because the suite sets hand against cut only at tt, ss_cold and ff_hot. The slide's small-V_m form of the AM/PM shift is a miss by design, and its test expects the miss. The block entries in that list (single-pole bandwidth and planted PSRR) come from the ac bench's second calculations and are described in "Limiting amplifier".
