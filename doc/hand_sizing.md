# Hand sizing

The limiting amplifier is five capacitively degenerated and neutralised nfet stages, a constant-g_m bias and a Miller-integrator offset loop, all in the sizes of `layout/sizes/limiting_amp.tcl`. `sizing/hand_sizing.tcl` recomputes the equations of the lecture notes "Limiting Amplifiers" and sets each one beside an ngspice deck. It also prints the design's budget lines from the same table, so no size moves without its headroom, gain, bandwidth, noise and loop figures beside it.

```
tclsh sizing/hand_sizing.tcl -report build/hand/report.md
```

The script runs its decks in sequence, one thread each, and took about 4 min on this machine at commit 345b055. A run of the cut is done once a corner and shared by the lines that need it. Every deck that runs a corner loads the files of the header of a `run.sp` that `signoff` writes (`sizing::header`), because the kit's `.lib ss` and `ff` keep nominal resistance and capacitance. `tests/hand_sizing.test` compares those include lines with a fresh `signoff sim` run, and one stage-1 load must read the same from both within 1 %. The test prints 1214.1 Ohm at ss_cold and 985.0 Ohm at ff_hot for it from both (CI run of 133a1cc). The same comparisons and lines run as `tests/hand_*.test` in `make test`.

Unless a line says otherwise, every figure below was made by that command at commit 345b055, whose size table is that of f0d0d09. The decks see what the schematic will see. Every finger is its own instance and carries its drawn drain and source junctions, as the primitives' netlists have done since 1ed0e4e. The schematic's own figures are in `doc/limiting_amp.md`.

## The design as computed

Each stage is an nfet pair with split sources, a res_high_po load per side, R_S as two res_high_po legs in parallel between the sources, C_S as a split MiM array across them, a MiM capacitor C_n from each gate to the other side's drain, and a cascoded nfet half-tail on each source. The two halves of C_S run in anti-parallel, half A from S1 to S2 and half B from S2 to S1, four units each, so both sources see the same plate capacitance. C_n goes from INP to OUTP and from INN to OUTN, the drain that swings with each gate, and is one MiM unit a side, 2 um on stages 1 to 4 and 2.25 um on stage 5. "Re-sizing on the junction view" below shows why every stage carries C_n and why C_S came down.

The table below is at tt, with C_S the two halves together. The gain by hand is g_m (R_D parallel to the pair's degenerated output resistance) / D, with D = 1 + (g_m + g_mb) R_S / 2 and g_m, g_mb and g_ds read off single-finger curves. The gain and bandwidth "in the cut" are each stage's own in the five-stage run, loaded by the next stage.

| stage | pair fingers | half-tail (uA) | R_D (Ohm) | R_S (Ohm) | D | C_S (fF) | gain by hand | gain in the cut | bandwidth in the cut (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 16 x 2 / 0.15 | 310 | 1096 | 81.7 | 1.19 | 536 | 3.22 | 3.12 | 4240 |
| 2 | 8 x 2 / 0.15 | 167 | 2199 | 310.8 | 1.39 | 276 | 2.98 | 2.92 | 3164 |
| 3 | 8 x 2 / 0.15 | 167 | 2199 | 310.8 | 1.39 | 276 | 2.98 | 2.91 | 2375 |
| 4 | 12 x 2 / 0.15 | 277 | 1216 | 202.6 | 1.41 | 627 | 2.67 | 2.62 | 2558 |
| 5 | 24 x 2 / 0.15 | 584 | 565 | 121.3 | 1.51 | 1444 | 2.44 | 2.38 | 2174 |

The loads drop 0.32 to 0.38 V at tt, so every output sits near 1.4 V, the next stage's input. In stage 1 the feedback pair adds its 73 uA and 40 mV more drop, which the stage-1 load leaves room for. The stages are tapered toward the 200 fF output. The last stage, driving that load, is the slowest at 2.2 GHz, and stage 3, driving the wider stage 4, comes next at 2.4 GHz.

C_S was set from the cut, not from the notes' rule R_S C_S = R_D C_L. On the first table, stepping each stage's MiM unit in the cut at ss_cold and ff_hot raised the bandwidth until the zero sat about 1.5 times below the rule's value, which is where the peaking above 100 MHz reached 0.2 to 0.3 dB at the slow corners. With C_n on every stage those values peaked by 2.29 dB at ss_hot (attempt 2d below), so C_S is now 0.6 of its first value on stages 1 to 3, 0.7 on stage 4 and 0.9 on stage 5. That holds the peaking under 1 dB, at most 0.84 dB at ss_hot in the cut. Stage 3's C_S is still about twice the 136 fF that the rule gives it at tt ("Capacitive degeneration" below).

### Bias

The constant-g_m cell is built from primitives only. Its core is the split-source cascoded mirror cascode_mirror_n_w5_l0p5_x8_split (5 um x 0.5 um fingers, one reference finger at a ratio of 8). Its reference stack stands on VSS with its input on VBN, and the eight output fingers stand on R_B, a res_array of two legs in series of two 2.85 x 3.2 um segments each (2.03 kOhm at tt). The core's output current flows into VBP, the input of two pfet mirrors that share it among their three reference fingers. The main mirror (two reference fingers at a ratio of 12) returns eight times the core current to VBN. The feed (one finger at a ratio of 3) passes the core current itself to the VCASN stack.

The diode side of the cell is everything on VBN: the core mirror's own reference stack and every tail's reference stack. At tt each core output finger carries 3.8 uA, against about 14 uA in a 5 um x 0.5 um reference finger on VBN (run at 12c2ec6, and no bias or tail size has moved since). At about a quarter of the diode side's density, g_m R_B, and with it every stage's g_m R_D, holds over process and temperature. The segment length of R_B sets the level, and 3.2 um puts 30 uA in the core at tt.

VCASN and VCASP each come from a mirror whose cascode gate is tied to its input, a diode over a device in triode. The VCASN stack's output draws the VCASP stack's current, so the one feed serves both lines. A start-up resistor of two legs of 8 x 0.35 x 50 um in series (0.81 MOhm at tt) keeps VBN off zero. The cell also has a low state with its cascode lines starved, which a kick into VCASN leaves and then turns itself off ("Start-up" in `doc/limiting_amp.md`). The hand-sizing netlists carry the kick too. The decks hold no `.nodeset`, and their operating points find the running state by themselves.

| corner | core current (uA) | against tt | supply current (mA) | gain (dB) | bandwidth (MHz) |
| --- | --- | --- | --- | --- | --- |
| tt | 30.25 | 1.00 | 3.392 | 44.40 | 1480 |
| tt_cold | 25.39 | 0.84 | 2.856 | 44.17 | 1468 |
| tt_hot | 36.59 | 1.21 | 4.095 | 44.82 | 1453 |
| ss_cold | 21.80 | 0.72 | 2.454 | 44.39 | 1468 |
| ss_hot | 31.37 | 1.04 | 3.514 | 45.52 | 1470 |
| ff_cold | 30.68 | 1.01 | 3.446 | 44.01 | 1474 |
| ff_hot | 44.37 | 1.47 | 4.96 | 43.83 | 1438 |

The gain and bandwidth are the cut's, without the wiring budget. The current rises 1.47 times from tt to ff_hot, as the plan expected, and the gain spreads only 1.7 dB over all seven corners. With a fixed current the plan's first sweep spread the gain 1.68 times per stage.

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

The sense pair runs near weak inversion, so that A_s costs little drop and the feedback tail keeps its headroom at the hot corners. That holds A_s at 6.1 (ss_cold) to 8.3 (ff_hot), below the plan's 10, and r A_s at 0.70 to 0.94. The sense pair's offset came out at 1.5 to 1.8 mV at 3 sigma, inside the plan's 3 to 4 mV, from one scratch run of 30 copies of the pair with the kit's mismatch (seeds 1 and 2, tt). That run was first written up with the figures of 7ac864b, and the sense pair has kept its size since. It is not a product check.

## Re-sizing on the junction view

With each finger's drawn junctions in the netlists, the stage table of the first schematic reached only 854 MHz at ss_hot once the wiring budget was added (4 fF to ground on each side of every inner output and 2 fF from P to N, 15 fF on each block output), against the target of 1,100 MHz that leaves room for the pairs and loads drawn for speed. The stages' own gain-bandwidth products were about 11, 9, 6, 6 and 4.7 GHz, so stages 3 to 5 bound. We tried the plan's levers on that view, with the gain at ff_hot held at 42 dB or more and the supply current within 6 mA.

Each attempt is a patch of the first table, `layout/sizes/limiting_amp.tcl` as it stood at a664723 (the parent of f0d0d09), and is kept as `sizing/attempts/NAME.patch`. `sizing/attempt.tcl` applies the patch to a copy of that table and runs what every attempt ran. That is the cut with the budget as a second sweep at ss_hot, ff_hot, ss_cold, ff_cold, tt and ss with low R and C at 125 C (the supply-current crossing), and the ac bench's two decks at ss_hot and ff_hot on the hand-sizing netlist, which is the cut's amplifier under the block's name. It prints the attempt's row of the table below.

```
tclsh sizing/attempt.tcl sizing/attempts/2d.patch
```

"Least" is the least bandwidth with the budget over the cut's six runs. The other figures are the ac bench's, at ss_hot except the gain. The supply current is 4.96 mA at ff_hot and 5.07 to 5.08 mA at the crossing in every attempt, because no attempt moved a tail.

The first table had one MiM unit for each C_S, which has no halves, so every patch writes C_S as 2 x 4 units. The kit's MiM gives 2 fF/um^2 over the unit grown by 0.15 um each way, so a share f of the first value C_1 (in fF) is a unit of sqrt(f C_1 / 16) - 0.15 um on the 0.01 um grid. At f = 1 that is 7.33 um on stages 1 and 4, 5.21 um on stages 2 and 3 and 9.86 um on stage 5, and the kept table's 9.35 um stands for 0.9 on stage 5. `sizing::table` needs a C_n on every stage, so a stage without one carries a 0.01 um unit, which `sizing/attempt.tcl` drops from the netlists.

Attempts 1a to 1d give each side a C_n of 0.2 to 0.5 fF per um of its pair's width, as a unit of sqrt(C_n / 2) - 0.15 um. At 0.2 fF/um that is 1.64 um on stage 1, 1.11 um on stages 2 and 3, 1.40 um on stage 4 and 2.04 um on stage 5. No commit records how the first runs wrote these values. Here they are units below the generator's 2 um, which `sizing::mim` writes as given and the kit's model takes, so 1a to 1d run on the hand-sizing netlist only. The mim_array generator refuses such units, and these attempts cannot be built as a schematic.

| attempt | change from the first table | with budget, ss_hot (MHz) | least with budget (MHz) | gain at ff_hot (dB) | peaking at ss_hot (dB) | noise (uVrms) | input capacitance (fF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | none, C_S as two halves in anti-parallel | 854 | 856 | 44.74 | 0.17 | 225.1 | 38.7 |
| 1a | C_n of 0.2 fF per um of pair width on every stage, on most stages below the smallest unit that the MiM primitive draws | 1074 | 1078 | 44.75 | 0.90 | 251.2 | 35.8 |
| 1b | the same at 0.3 fF/um | 1193 | 1198 | 44.76 | 1.52 | 269.4 | 34.3 |
| 1c | the same at 0.4 fF/um | 1307 | 1312 | 44.77 | 2.46 | 293.7 | 32.8 |
| 1d | the same at 0.5 fF/um | 1399 | 1401 | 44.77 | 3.96 | 328.5 | 31.2 |
| 2a | the smallest MiM unit as C_n on stage 5 alone (2.25 um) | 945 | 948 | 44.75 | 0.46 | 235.1 | 38.7 |
| 2b | on stages 1 and 5 (2 um on stage 1) | 924 | 926 | 44.75 | 0.42 | 233.0 | 34.5 |
| 2c | on stages 1, 4 and 5 | 1085 | 1088 | 44.76 | 1.05 | 253.2 | 34.5 |
| 2d | on every stage | 1325 | 1330 | 44.76 | 2.29 | 294.2 | 34.5 |
| 3a | 2d with every C_S at 0.8 of its value | 1227 | 1171 | 44.74 | 1.12 | 271.6 | 34.5 |
| 3b | 2d, C_S at 0.65 | 1110 | 1029 | 44.73 | 0.25 | 254.3 | 34.5 |
| 3c | 2d, C_S at 0.5 | 947 | 913 | 44.72 | 0.00 | 237.5 | 34.5 |
| 4a | 3a with 10 fingers in the pairs of stages 2 and 3 | 1115 | 1054 | 45.33 | 0.75 | 254.6 | 34.5 |
| 4b | 2d, C_S at 0.6 on stages 1 to 3, 0.8 on stage 4 and 1.0 on stage 5 | 1166 | 1137 | 44.75 | 0.92 | 266.4 | 34.5 |
| 4c | 4b with 20 fingers in stage 5's pair | 1229 | 1206 | 44.45 | 1.17 | 275.6 | 34.5 |
| 4d | 4b with 10 fingers in stage 4's pair | 1235 | 1206 | 44.44 | 1.12 | 275.6 | 34.5 |
| 4e | 4b with 28 fingers in stage 5's pair | 1107 | 1068 | 44.96 | 0.67 | 257.5 | 34.5 |
| 5a | 4b with the load segments of stage 4 at 2.3 um and stage 5 at 3.7 um | 1213 | 1200 | 43.83 | 1.14 | 273.3 | 34.5 |
| 5b | 5a with C_S at 0.7 on stage 4 and 0.9 on stage 5 | 1186 | 1154 | 43.83 | 0.84 | 267.5 | 34.5 |
| 5c | 5b with C_S at 0.55 on stages 1 to 3 | 1162 | 1134 | 43.83 | 0.72 | 264.6 | 34.5 |

Every row was re-run with `tclsh sizing/attempt.tcl sizing/attempts/NAME.patch` at 531e0d4 with `sizing/attempt.tcl` and the patches as committed, five attempts at a time with one ngspice thread each, in 63 to 99 s an attempt and 320 s for all twenty. The table gives the re-run figures. Seventeen rows equal the first scratch runs in every printed digit, among them the kept attempt 5b and the attempts that decided the neutralisation (1b, 2c and 2d). Three differ in the last digit: 2b's least was 927 MHz, 3c's noise 237.6 uVrms, and 5c's figures 1163 MHz, 1135 MHz and 264.8 uVrms. The scratch tables of the first runs were not kept, so these cannot be traced further.

Neutralisation is the lever that works. A stage's pair has about 0.24 fF of gate-drain overlap per um of width, and the next stage swings its drain about 2.9 times the gate, so without C_n each pair loads the stage before it with nearly four times its C_gd. C_n on stage 1 only moves the input capacitance, because the source drives INP, and it costs O1 about 0.65 C_n (attempts 2a and 2b). The smallest MiM unit is larger than the exact value on stages 2 to 4, and the excess lowers the inner nodes further but shows as peaking at the slow corners, where the degeneration zeros sit lowest against the drain poles. Cutting C_S trades that peaking back for bandwidth, and the fast corners then bind (3a to 3c).

Narrower pairs in stages 4 and 5 gave about 6 % each (4c, 4d), but their higher V_GS took a tail out of saturation at the crossing with low R and C at 125 C (-9.9 mV in stage 5 and -12.2 mV in stage 4, the least V_DS - V_DSAT in the re-run's cut at the crossing), so the pairs keep their widths. Wider pairs in stages 2 and 3 load stages 1 and 2 more and lost 10 % (4a). Shorter loads in stages 4 and 5 give up 0.9 dB of the spare gain at ff_hot for about 4 % (5a).

The table keeps attempt 5b. Its row on the hand-sizing netlist equals the schematic's figures in `signoff run signoff/limiting_amp.toml --only spec` at 531e0d4 ("Limiting amplifier", "Results"). The schematic gives 1,186 MHz with the budget at ss_hot and 1,159 MHz at ff_hot, the least of the seven corners, with 43.83 dB of gain at ff_hot, 0.84 dB of peaking at ss_hot and at most 267.5 uVrms of noise. Stage 5 still has the smallest gain-bandwidth product (about 4.2 GHz in the cut at ss_hot with the budget), and stage 3 comes next.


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
| peak bandwidth over B, 44 dB | 0.1614 | 0.1614 | 1 % | pass |
| the notes' closed form for it | 0.1715 | 0.1614 | 10 % | pass |

At 44 dB five stages give up 13.3 % of bandwidth against the best whole N of 10, and at 40 dB 9.5 % against N = 9, which the notes' "no more than five" accepts.

### Capacitive degeneration

"Differential pair with capacitive degeneration", on stage 3 driven from stage 2's output level and loaded by stage 4 (`sizing/degeneration.sp`). R_S and C_S are the whole resistor and capacitor between the sources, so the half circuit sees R_S / 2 and 2 C_S. D must include g_mb and g_ds, because the body sits on VSS. With g_m alone D reads 4 % low.

| quantity, stage 3 | tt | ss_cold | ff_hot | tolerance | result |
| --- | --- | --- | --- | --- | --- |
| D, hand / ngspice | 1.410 / 1.405 | 1.386 / 1.382 | 1.427 / 1.421 | 3 % | pass |
| G_m at 1 MHz (mS) | 1.609 / 1.596 | 1.393 / 1.383 | 1.838 / 1.821 | 3 % | pass |
| sqrt(f_z f_p) (GHz) | 2.206 / 2.014 | 1.697 / 1.542 | 2.894 / 2.623 | 15 % | pass |
| bandwidth gain with R_S C_S = R_D C_L | 1.318 / 1.196 | 1.312 / 1.193 | 1.316 / 1.181 | 10 % | pass, pass, miss |

The bandwidth gain falls 9 to 10 % short of the hand figure, inside the tolerance at tt and ss_cold and just outside at ff_hot. On the first table without junctions (run at 12c2ec6) ngspice gave 1.15 to 1.18 and the row missed at every corner. The low-frequency part of the model holds, and the degenerated stage's drain pole stays slower than the tied stage's pole predicts, for a cause that is not found. The hand sqrt(f_z f_p) takes the zero from C_S alone and reads 9 to 10 % high at every corner, inside its 15 %. The source node's own capacitance C_p is 0.10 to 0.13 of the node's total, C_p / (2 C_S + C_p).

The notes' slide (2/2) writes the extended bandwidth as (1 + g_m R_S / 2) 2 / (R_S C_S). The factor 2 disagrees with the pole on the slide before it and with "Three stages with & without capacitive degeneration". The bandwidth grows by D, not 2D.

### AM/PM conversion

"AM/PM conversion in a differential pair" has two slips in the converted text. The third harmonic of α3 V_m^3 sin^3 ωt is -(1/4) α3 V_m^3 sin 3ωt, not -(3/4), and the slide linearises about t = nπ/ω. With tan θ2 = 3 tan θ1 for one RC pole, that linearised root is exactly RC at every amplitude, so it predicts no AM/PM at all. `ampm::delay` solves the same model next to ωt = -θ1. To first order the shift is (A3 B3 / A1 B1) sin(θ2 - 3θ1) / ω, with B1 = α1 V_m + (3/4) α3 V_m^3 and B3 = (1/4) α3 V_m^3, and it is earlier for α3 < 0. The slide's small-V_m form drops a term of the same order and gets the sign wrong.

The comparison uses the slide's own circuit: stage 3 with its sources tied and without R_S, C_S and C_n, on its table loads, with a linear capacitor of 104 fF on each output that puts ωRC at 0.79 at 625 MHz, and α1 and α3 from the same pair's DC transfer over ±100 mV (`sizing/ampm.sp`, tt).

| quantity (ps) | hand | ngspice | tolerance | result |
| --- | --- | --- | --- | --- |
| delay atan(ωRC)/ω against the 10 mV delay, both edges | 169.7 | 172.7 | 5 % | pass |
| shift 60 mV against 10 mV, both edges | -0.402 | -0.324 | 30 % | pass |
| shift 100 mV against 10 mV, both edges | -1.155 | -0.975 | 30 % | pass |
| the same pair with its drains held, current into an ideal RC, 60 mV | -0.815 | -1.086 | 30 % | miss |
| the same, 100 mV | -2.379 | -3.072 | 30 % | pass |
| the slide's small-V_m form, 100 mV | +1.790 | -0.975 | 30 % | miss, as expected |

On its own loads the pair shifts by about 0.8 of the model, within the tolerance. The α3/α1 of the pair on its loads is half of that with the drains held (-4.88 against -9.81 per V^2), and the hand line takes each case's own. With the drains held and the current put through an ideal RC at the same pole, the pair shifts 1.3 times the model, a miss at 60 mV and just inside at 100 mV. On the first table without junctions (run at 12c2ec6) the tied pair shifted 0.59 to 0.63 of the model and the held pair agreed within 20 %. The cause of the change is not found. The design's own stage 3, degenerated, neutralised and loaded by stage 4, moves its crossings by +0.50 ps between 5 and 60 mV, about 0.06 %UI.

A run at 7e8f2bc left C_S and C_n in the slide's pair, and the degeneration deck's matched and bare variants kept both halves of C_S, because the lines that drop them still looked for the single array's names. Both are mended at 345b055. The two runs differ only in these two sections.

## Budget lines

### Headroom and tail margin (R1)

| corner | least output common mode (V) | least tail V_DS - V_DSAT (mV) | result |
| --- | --- | --- | --- |
| tt | 1.424 (stage 1) | 65.4 (stage 1) | pass |
| tt_cold | 1.464 (stage 1) | 50.2 (stage 1) | pass |
| tt_hot | 1.339 (stage 2) | 83.8 (stage 1) | pass |
| ss_cold | 1.465 (stage 1) | 47.2 (stage 1) | pass |
| ss_hot | 1.354 (stage 2) | 78.2 (stage 1) | pass |
| ff_cold | 1.461 (stage 1) | 55.1 (stage 1) | pass |
| ff_hot | 1.317 (stage 2) | 90.7 (stage 3) | pass |

Every tail keeps at least 47 mV at every corner. The plan holds every stage output at or above 1.35 V at ss_cold and ss_hot, and the other corners' outputs are reported only. The tight corner is ss_hot, because res_high_po reads about 19 % high there while the constant-g_m current stays near its tt value, and stage 1 also carries half the feedback tail. The stage-1 load segments are therefore 1.95 um long. At ss_hot the loads of stages 1 to 3 then drop 445 to 446 mV and those of stages 4 and 5 401 to 411 mV, so the least output is 1.354 V (stage 2), 4 mV above the bound. The tails keep 78 mV there.

With 2.05 um segments (run at commit 741af49) stage 1 sat at 1.341 V at ss_hot. The shorter segments take 3 % off the stage-1 R_D (1096 against 1130 Ohm at tt) and about 2 % off its gain in the cut (3.12 against 3.19 at tt). On the table of that time the change cost the block 0.20 to 0.22 dB at every corner (44.74 dB at ff_hot in the run at 12c2ec6 against 44.95 dB at 741af49).

Hand and cut agree on every stage's drop within 5 % and on its source voltage within 10 % at all seven corners, for example 380 mV by hand against 376 mV for stage 1 at tt, where the hand drop counts half the feedback tail.

### Five-stage cut (R2)

The cut is the whole block at transistor level with the loop closed, 200 fF on each output and the inputs at 1.4 V. Each corner sweeps it twice, the second time with the wiring budget of "Re-sizing on the junction view", and the report prints "bandwidth with the wiring budget" and "peaking with the wiring budget" beside the plain figures. The targets are 42 dB of gain at 100 MHz and 1,100 MHz of bandwidth, with the wiring budget as well as without it. At schematic level the cut meets them at every corner, and ff_hot has the least of each.

| line | value | corner | bound | result |
| --- | --- | --- | --- | --- |
| least gain | 43.83 dB | ff_hot | at least 42 dB | pass |
| least bandwidth | 1438 MHz | ff_hot | at least 1100 MHz | pass |
| least bandwidth with the wiring budget | 1162 MHz | ff_hot | at least 1100 MHz | pass |
| largest peaking above 100 MHz | 0.84 dB | ss_hot | reported | |
| largest peaking with the wiring budget | 0.28 dB | ss_hot | reported | |

| corner | peaking (dB) | bandwidth with the wiring budget (MHz) | peaking with the wiring budget (dB) |
| --- | --- | --- | --- |
| tt | 0.04 | 1187 | 0 |
| tt_cold | 0.02 | 1180 | 0 |
| tt_hot | 0.07 | 1164 | 0 |
| ss_cold | 0.58 | 1191 | 0.14 |
| ss_hot | 0.84 | 1191 | 0.28 |
| ff_cold | 0 | 1196 | 0 |
| ff_hot | 0 | 1162 | 0 |

The gain and the bandwidth without the budget are in the bias table. The budget takes 19 to 20 % off the bandwidth at every corner and leaves 62 MHz above the target at ff_hot. It also damps the peaking, which is largest at the slow corners.

The hand gain, the product of the five stage gains, reads 0.6 to 1.8 dB above the cut (45.66 against 43.83 dB at ff_hot, 5 % allowed). The cascade of single poles at each stage's own -3 dB point reads low at every corner, 17 to 18 % below the cut at ff_cold and ff_hot, 29 to 31 % at the three tt corners, and 39 to 41 % at the slow corners (870.7 against 1470 MHz at ss_hot), a miss at all seven. A stage whose degeneration zero sits near its drain pole stays flatter below its -3 dB point than a single pole, and with neutralisation the stages' own -3 dB points no longer cascade as single poles, so the single-pole formula is conservative here. It reads lowest where the stages peak most.

### Gain-bandwidth per stage

Each stage's gain-bandwidth product is set beside two ngspice figures at ss_hot, ss_cold and ff_hot (`sizing/gbw.tcl`). By hand, the gain is G_m R_out, with G_m = g_m / D and R_out the load in parallel with the pair's degenerated output resistance, as in the design table. The bandwidth is the stage's own -3 dB point above 100 MHz, from its output pole 1 / (2π R_out C_k) with its degeneration zero f_z = 1 / (2π R_S C_S) and pole D f_z, and GBW = gain x bandwidth.

C_k is the capacitance at the stage's output, with the operating point taken from ngspice. It counts the pair's drain junctions and gate-drain capacitance, the load segments' ends and the next stage's gate, whose gate-source part is divided by that stage's D and whose gate-drain part is multiplied by 1 + A_k+1. The neutralisation adds C_n,k (1 - 1/A_k) + C_n,k+1 (1 - A_k+1), with A the stages' gains by hand, so the next stage's C_n takes off A_k+1 - 1 times itself. Stage 5 sees the 200 fF load in place of a next stage, and stage 1 also carries the feedback pair's drains. The wiring budget is one more term of C_k, 8 fF at an inner output (4 fF to ground and the 2 fF from P to N, which the differential half circuit counts twice) and 15 fF at the block output.

"On the stage alone" is one deck with a copy of each stage, driven from an ideal source at the common mode that the cut gives its input and loaded by the stages after it, up to two, with 200 fF after every stage 5. Stage 1's copy carries the loop's feedback pair. The deck reads each copy's gain at 100 MHz and its -3 dB point above, plain and with the budget. "In the cut" takes each stage's own gain and -3 dB point from the cut. The stage alone and in the cut agree within 5 % on every stage, so the copies load each stage much as the block does.

| corner | stage | by hand (GHz) | alone (GHz) | in the cut (GHz) | by hand, budget (GHz) | alone, budget (GHz) | in the cut, budget (GHz) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot | 1 | 16.63 | 11.07 | 10.65 | 13.31 | 9.404 | 9.165 |
| ss_hot | 2 | 14.86 | 8.143 | 7.754 | 10.82 | 6.703 | 6.466 |
| ss_hot | 3 | 8.582 | 6.135 | 6.135 | 6.809 | 5.221 | 5.225 |
| ss_hot | 4 | 7.526 | 5.907 | 5.906 | 6.720 | 5.382 | 5.383 |
| ss_hot | 5 | 4.889 | 4.498 | 4.458 | 4.558 | 4.198 | 4.164 |
| ss_cold | 1 | 18.30 | 12.25 | 11.82 | 14.67 | 10.41 | 10.16 |
| ss_cold | 2 | 14.03 | 7.985 | 7.631 | 10.30 | 6.573 | 6.361 |
| ss_cold | 3 | 8.208 | 5.977 | 5.977 | 6.548 | 5.093 | 5.096 |
| ss_cold | 4 | 7.194 | 5.701 | 5.699 | 6.432 | 5.198 | 5.198 |
| ss_cold | 5 | 4.894 | 4.498 | 4.457 | 4.562 | 4.198 | 4.163 |
| ff_hot | 1 | 19.04 | 15.07 | 14.81 | 15.34 | 12.59 | 12.47 |
| ff_hot | 2 | 15.78 | 10.87 | 10.78 | 11.64 | 8.656 | 8.615 |
| ff_hot | 3 | 9.467 | 7.692 | 7.692 | 7.513 | 6.383 | 6.386 |
| ff_hot | 4 | 9.063 | 7.664 | 7.666 | 8.065 | 6.907 | 6.911 |
| ff_hot | 5 | 6.568 | 5.955 | 5.910 | 6.077 | 5.515 | 5.476 |

The comparison sets the hand figure against the stage alone, within 20 % of the hand figure, for stage 5 and for the inner stage with the least bandwidth alone, which is stage 3 at all three corners.

| row | corner | hand (GHz) | alone (GHz) | alone below hand | result |
| --- | --- | --- | --- | --- | --- |
| stage 3 | ss_hot | 8.582 | 6.135 | 28.5 % | miss |
| stage 3, wiring budget | ss_hot | 6.809 | 5.221 | 23.3 % | miss |
| stage 5 | ss_hot | 4.889 | 4.498 | 8.0 % | pass |
| stage 5, wiring budget | ss_hot | 4.558 | 4.198 | 7.9 % | pass |
| stage 3 | ss_cold | 8.208 | 5.977 | 27.2 % | miss |
| stage 3, wiring budget | ss_cold | 6.548 | 5.093 | 22.2 % | miss |
| stage 5 | ss_cold | 4.894 | 4.498 | 8.1 % | pass |
| stage 5, wiring budget | ss_cold | 4.562 | 4.198 | 8.0 % | pass |
| stage 3 | ff_hot | 9.467 | 7.692 | 18.7 % | pass |
| stage 3, wiring budget | ff_hot | 7.513 | 6.383 | 15.0 % | pass |
| stage 5 | ff_hot | 6.568 | 5.955 | 9.3 % | pass |
| stage 5, wiring budget | ff_hot | 6.077 | 5.515 | 9.2 % | pass |

Stage 3 misses at ss_hot and ss_cold, plain and with the budget. The hand line puts it at 8.582 and 8.208 GHz against 6.135 and 5.977 GHz on the stage alone, and at 6.809 and 6.548 GHz against 5.221 and 5.093 GHz with the budget. At ff_hot it passes, 19 % and 15 % under the hand figure. The likely cause is the neutralisation. The hand line credits each C_n with its full low-frequency Miller cancellation, taking the next stage's gain at low frequency in C_n,k+1 (1 - A_k+1), while the simulated stage gains less from the neutralisation. Stages 2 and 3 carry the same C_n as stage 4 on pairs of 8 fingers, about 2.4 times the pair's gate-drain capacitance at nominal (`doc/limiting_amp.md`). In the operating points that this run's gbw decks print it is 11.2 fF against 3.9 fF, 2.9 times, at ss_hot and ss_cold, and 7.5 fF against 4.2 fF, 1.8 times, at ff_hot, where stage 3 passes. The reported rows show the same over-credit on every inner stage, largest on stage 2, which drives stage 3 (14.86 against 8.143 GHz at ss_hot). With every C_n cut to 0.05 fF the hand line stayed within 13 % of the stage alone on every stage at the three corners, a check noted with the hand line in `sizing/gbw.tcl` (a664723) and not part of this run.

Stage 5, the slowest, agrees within the tolerance at all three corners, 8 to 9 % under the hand figure, plain and with the budget. It has no next stage, and its C_n is 1.2 times its pair's gate-drain capacitance at the slow corners. In the cut with the budget it has 4.164 GHz at ss_hot, against 5.225 GHz for stage 3 and 5.383 GHz for stage 4.

### Supply current

| line | value | corner | bound | result |
| --- | --- | --- | --- | --- |
| supply current, hand / cut | 5.12 / 4.96 mA | ff_hot | at most 6 mA | pass |
| constant-g_m core current, hand / cut | 45.8 / 44.4 uA | ff_hot | 10 % | pass |

By hand at tt the supply current is 3.44 mA. The tails take 3.01 mA, twice the half-tails of the design table, and the loop's tails 0.10 mA. The VBN line takes 0.25 mA, and the core, the feed and the VCASP stack take the core current each, 0.03 mA, as in the run at 12c2ec6, which had the same tails and bias.

### Stage-1 noise (R3)

The hand line takes g_m, g_mb, g_ds and γ from ngspice and sums the pair, the loads, R_S and the two half-tails, referred to the input (`sizing/noise.tcl`). It is compared with `.noise` on stage 1, loaded by stage 2, at 100 MHz. γ is not 2/3 here: a lone pair finger gives 1.05 to 1.29 and a tail finger 1.78 to 2.16.

| quantity | tt | ss_cold | ff_hot | tolerance | result |
| --- | --- | --- | --- | --- | --- |
| white input density, hand / ngspice (1e-17 V^2/Hz) | 1.362 / 1.384 | 1.062 / 1.076 | 1.782 / 1.816 | 10 % | pass |
| pair share | 0.6524 / 0.6567 | 0.6243 / 0.6293 | 0.6765 / 0.6807 | 15 % | pass |
| loads share | 0.1713 / 0.1718 | 0.1777 / 0.1783 | 0.1634 / 0.1637 | 15 % | pass |
| R_S share | 0.1341 / 0.1319 | 0.1508 / 0.1485 | 0.1206 / 0.1183 | 15 % | pass |
| half-tails share | 0.0422 / 0.0396 | 0.0473 / 0.0437 | 0.0395 / 0.0373 | 15 % | pass |

D = 1 + g_m R_S / 2 of stage 1 is 1.17 to 1.19. Over the cut's bandwidth times π/2, stage 1 gives at most 201 uVrms of white noise, and 230 uVrms with its flicker from 1 kHz (ff_hot), against 400 uVrms for the block. The half-tails carry 4 to 5 % of the noise power and R_S 12 to 15 %. These leave out the later stages and the feedback pair, and the flicker part reads high because the loop removes what lies below about 1 MHz.

### Offset loop (R10, L2, L5, L6)

The hand line takes its small-signal values from the loop deck's operating point and is compared with the closed-loop run at every corner in the hand-sizing report (`sizing/loop.tcl`). The test suite runs the loop deck only at ss_cold, ss_hot and ff_cold, where the bounds below bind. r = g_mf D1 / g_m1, A_s = g_ms / (1/R_L + g_ds), and the low corner f_low follows the plan's A A_s r / (2π R_F C_F (1 + A_s)), corrected for the loop's excess phase.

| quantity | hand against the closed loop, over 7 corners | tolerance | result |
| --- | --- | --- | --- |
| r | +0.7 to +1.2 % | 5 % | pass |
| A_s | within 0.05 % | 5 % | pass |
| f_low | +2 to +4 % | 10 % | pass |

| line | worst | corner | bound | result |
| --- | --- | --- | --- | --- |
| r = g_mf / G_m1 | 0.106 to 0.115 | ss_hot, ss_cold | 0.05 to 0.15 | pass |
| loop gain A A_s r | 116.7 (least) | ss_cold | at least 14 | pass |
| f_low | 0.41 MHz | ff_cold | at most 1 MHz | pass |
| least V_DS - V_DSAT in the loop | 40.1 mV | ss_cold | at least 0 | pass |
| extra stage-1 drop | 35 to 48 mV | ss_cold, ff_hot | reported | |
| loop range at the input | 17.05 to 25.14 mV | ss_cold, ff_hot | against 27 mV of the 80 % load fault | reported |
| gain peak below 100 MHz | 0.60 to 0.80 dB | ff_hot, ss_cold | reported | |
| RHP zero g_ms / (2π C_F) | 6.2 to 13.2 MHz | ss_cold, ff_hot | reported | |

The loop's range is the input offset that the feedback pair cancels when its whole tail current I_f flows into one stage-1 load, I_f D1 / g_m1. It is checked once against a simulation at ss_cold, where it is least (`loop-range-swept-ss_cold` in `tests/hand_loop.test`). A copy of the block's netlist holds the feedback pair fully to one side with 0.4 V across the sense drains, and the differential input ramps slowly through the point where the stage-1 outputs balance, then again with the pair held to the other side. Half the distance between the two crossings is the range. The bias cell's start-up makes every point of a DC sweep fall back to gmin stepping (about 1.4 s a point), so the test ramps the input in a transient. One DC sweep in 0.02 mV steps near the crossings, run once outside the suite, gave the same crossings within 0.001 %.

| figure at ss_cold | hand | simulated | tolerance | result |
| --- | --- | --- | --- | --- |
| loop range at the input (mV) | 17.05 | 17.25 (crossings at -17.254 and +17.254 mV) | 10 % | pass (+1.2 %) |

These figures come from `tclsh tests/all.tcl -file hand_loop.test` at ac2f956. The tolerance catches a range taken with I_f / 2 (8.5 mV) and one without D1 (14.0 mV, 19 % low), both worked from the same run's operating point.

R_F C_F (1 + A_s) is 63 us at tt, under the plan's 80 us, because the loop gain is lower than the plan's worst case (A up to 250, r up to 0.15). The low corner, which is what the rule protects, stays at 0.41 MHz or below. The loop's range is short of the 27 mV that the 80 % load fault puts at the input, so a nominal part should rail the loop on that fault. The gain peak comes from the loop's excess delay (83.5° of phase margin at ss_cold by the hand line's delay, run at 12c2ec6) and is for the eye bench to judge.

## Misses

The run lists 15 misses, in five groups. Each figure is hand against ngspice.

| row | figure | why | in `tests/misses.txt` |
| --- | --- | --- | --- |
| five-stage bandwidth from the stages' own -3 dB points, all seven corners | 1038 against 1480 MHz at tt, 1039 against 1468 at tt_cold, 1007 against 1453 at tt_hot, 896.3 against 1468 at ss_cold, 870.7 against 1470 at ss_hot, 1228 against 1474 at ff_cold, 1186 against 1438 at ff_hot (10 % allowed) | the stages' degeneration zeros, and with neutralisation their own -3 dB points no longer cascade as single poles | at tt, ss_cold and ff_hot |
| stage 3 GBW against the stage alone, ss_hot and ss_cold, plain and with the wiring budget | 8.582 against 6.135 GHz and 6.809 against 5.221 GHz at ss_hot, 8.208 against 5.977 GHz and 6.548 against 5.093 GHz at ss_cold (20 % allowed) | the hand line credits C_n with its full low-frequency Miller cancellation, at the next stage's low-frequency gain | at ss_hot, both rows |
| bandwidth gain of the degeneration rule, stage 3, ff_hot | 1.316 against 1.181 (10 % allowed) | the degenerated stage's drain pole, cause not found | yes |
| AM/PM shift of the held pair into an ideal RC, 60 mV, both edges | -0.815 against -1.086 ps (30 % allowed) | cause not found | yes |
| the slide's small-V_m form of the AM/PM shift, 100 mV | +1.790 against -0.975 ps | the slide's form, which gets the sign wrong | by design, its test expects the miss |

The five-stage rows are listed as failing tests at tt, ss_cold and ff_hot, because the suite sets hand against cut only at those corners. The suite's gain-bandwidth decks run at ss_hot only, where stage 5 passes and stage 3, the slowest inner stage, is a listed miss. The block entries in that list (single-pole bandwidth and planted PSRR) come from the ac bench's second calculations and are described in "Limiting amplifier".
