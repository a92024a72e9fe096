# Limiting amplifier

The limiting amplifier is five capacitively degenerated nfet stages in cascade, a constant-g_m bias and a Miller-integrator offset loop, following the lecture notes "Limiting Amplifiers" ("Cascade Gain Stages", "Differential pair with capacitive degeneration"). Every device is one of our primitives at a size that its generator draws, and every size comes from `layout/sizes/limiting_amp.tcl`. This page describes the schematic as built and what the ac and startup benches measure on it. The hand sizing behind the sizes is in `doc/hand_sizing.md`.

## Ports

| port | direction | description |
| --- | --- | --- |
| INP, INN | input | differential input, common mode 1.3 V to 1.5 V |
| OUTP, OUTN | output | differential output, 200 fF per side |
| VDD | supply | 1.8 V |
| VSS | supply | ground of the isolated p-well, body of every nfet and res_high_po |
| VSUB | supply | substrate, outside the deep n-well |

VSUB has no device in the schematic. In the layout it will be the p+ ring outside the deep n-well, so that a missing deep n-well shorts it to VSS and fails LVS.

## Schematic

| file | contents |
| --- | --- |
| `schematic/limiting_amp.sch` | the top: bias, five stage instances, offset loop |
| `schematic/la_stage.sch` | one gain stage, netlisted once for each stage instance |
| `schematic/la_bias.sch` | the constant-g_m bias |
| `schematic/la_loop.sch` | the offset loop |
| `schematic/*.sym` | a symbol for each primitive, each subcircuit and the block |

Each primitive instance carries a `cell` attribute, the name of the generated cell (for example `diff_pair_w2_l0p15_f16_split`). The bias and loop schematics take it with `tcleval([la_cells::cell bias - core])`, and each stage instance of the top schematic takes its five cells the same way and passes them down as `@pair`, `@load` and so on, with `schematic=la_stageN.sch` so that xschem writes one subcircuit per stage. `layout/sizes/limiting_amp_cells.tcl` maps every table entry to its generator and parameters. `make` draws every cell with its generator and netlists the schematic:

```
make build/spice/limiting_amp.spice
```

`schematic/netlist.tcl` runs xschem in batch mode, checks its log, and walks the hierarchy from the top. It fails on a failed `tcleval()`, a missing symbol, a call with the wrong node count, an unknown cell, or any line that is not a subcircuit call, so no ideal source, resistor or capacitor can reach the block's netlist. It then appends the generators' own netlists of the cells it uses. `tests/schematic.test` covers these checks and shows that a patch of one table entry moves only that entry's cell.

### Gain stage

An nfet pair with split sources (INP drives OUTN, so the stage does not invert), a res_high_po load per side, R_S as two res_high_po legs in parallel between the sources, C_S as a split MiM array across them, and a cascoded nfet half-tail under each source. Both half-tails hang their reference stacks on the VBN line, with their cascodes on VCASN.

The two halves of C_S run in anti-parallel, half A with its top plate on S1 and half B with its top plate on S2, so both sources see the same plate capacitance (design review Q6). A single array put about 14 fF of bottom plate on one source and 4.7 fF on the other.

Each stage is neutralised by a MiM capacitor C_n from each gate to the drain that swings with it (INP to OUTP, INN to OUTN), one unsplit array a side. C_n takes the Miller charge of the pair's gate-drain capacitance off the stage's input node and adds about C_n (1 - 1/A) to its output node. The smallest MiM unit (2 um, 9.2 fF) is about 1.2 times the pair's C_gd in stage 1, 2.4 times in stages 2 and 3, 1.6 times in stage 4, and stage 5 takes a 2.25 um unit (11.5 fF, 1.0 times). Stages 2 and 3 are therefore over-neutralised, which lowers the capacitance at the outputs of stages 1 and 2 further and shows as peaking at the slow corners. C_S was cut to 0.6 to 0.9 of its earlier value to hold that peaking under 1 dB. The attempts that led here are in `doc/hand_sizing.md`.

| stage | pair (a side) | load | R_S | C_S | C_n (a side) | half-tail |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 16 x 2 / 0.15 | 3 x 2.85 x 1.95 | 2 legs of 5.73 x 1.6 | 2 x 4 of 5.64 um, 536 fF | 2 um, 9.2 fF | 28 fingers of 5 / 1 |
| 2, 3 | 8 x 2 / 0.15 | 4 x 2.85 x 3.57 | 2 legs of 2.85 x 4.2 | 2 x 4 of 4 um, 276 fF | 2 um, 9.2 fF | 12 fingers of 5 / 0.5 |
| 4 | 12 x 2 / 0.15 | 3 x 2.85 x 2.3 | 2 legs of 2.85 x 2.3 | 2 x 4 of 6.11 um, 627 fF | 2 um, 9.2 fF | 26 fingers of 4 / 0.5 |
| 5 | 24 x 2 / 0.15 | 2 x 5.73 x 3.7 | 2 legs of 5.73 x 3 | 2 x 4 of 9.35 um, 1444 fF | 2.25 um, 11.5 fF | 42 fingers of 5 / 0.5 |

Sizes are in um, a load is segments x width x length, and the capacitances are the kit's values at nominal, with C_S the two halves together. Each stage's output common mode and gain at 100 MHz, as the ac bench reports them with the loop closed:

| stage | output CM at tt (V) | gain at tt (dB) | output CM at ss_cold (V) | gain at ss_cold (dB) | output CM at ff_hot (V) | gain at ff_hot (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 1.424 | 9.89 | 1.465 | 10.38 | 1.342 | 9.36 |
| 2 | 1.439 | 9.32 | 1.519 | 9.23 | 1.317 | 9.24 |
| 3 | 1.439 | 9.29 | 1.519 | 9.16 | 1.317 | 9.26 |
| 4 | 1.469 | 8.37 | 1.547 | 8.18 | 1.348 | 8.43 |
| 5 | 1.476 | 7.53 | 1.547 | 7.43 | 1.367 | 7.55 |

These are the `out_cm_N` and `stage_db_N` lines of the ac bench's run logs in `signoff run signoff/limiting_amp.toml --only spec` at 531e0d4, run outside CI on the stage table of f0d0d09, the same run as the startup table. The stage-1 output carries the feedback pair's current as well. The outputs sit lowest at ff_hot, where the constant-g_m current is highest, and the plan's 1.35 V floor applies at the slow corners, where every output is at or above 1.35 V (1.354 V at ss_hot, stage 2, in the same run).

### Bias

The tails' reference stacks and the core mirror's own reference stack, all on VBN, are the diode side of the constant-g_m cell. The core is a cascoded nfet mirror whose eight output fingers have their sources brought out apart onto R_B (two legs of 2 x 2.85 x 3.2 um in series, about 2.2 kOhm). They run at about a quarter of the diode side's density, so g_m R_B, and with it every stage's g_m R_D, holds over process and temperature. Their current feeds the reference stacks of two pfet mirrors on VBP. The main one (2 to 24 fingers) feeds the VBN line at eight times the core current, and the other (1 to 3 fingers) feeds the VCASN stack at the core current.

VCASN and VCASP each come from a mirror whose cascode gate is tied to its input, which makes a diode standing on a device in triode. The VCASN stack's output draws the VCASP stack's current, so both lines need only the one feed. A start-up resistor of 16 x 0.35 x 50 um (about 0.8 MOhm at tt) keeps VBN off zero, and a 2 x 2 MiM array of 20 um units decouples VBN.

### Start-up

The cell has a second state, with no current, in which VBN sits near VDD on the start-up resistor while VCASN is starved near 0.2 V. Every nfet cascode then stays off, so the core mirror cannot pull VBP down and the pfet side never feeds VCASN. The resistor into VBN cannot leave this state by itself. After a supply ramp the block stayed there at every corner (3 nA to 1.3 uA from VDD), while an operating point without `.nodeset` finds the running state anyway, so only a ramp shows the fault.

The kick lifts VCASN out of it and then turns itself off.

| instance | cell | wiring |
| --- | --- | --- |
| `xkick` device 1 (sense) | `diff_pair_w1_l1_f2_split`, 2 x 1 / 1 um a side | gate VCASN, drain KICK, source VSS |
| `xkick` device 2 (kick) | the same pair's other side | gate KICK, drain VDD, source VCASN |
| `xkload` | `res_array_w0p35_l50_s8_k2`, the start-up resistor's array | VDD to KICK, both legs in series |

With the cell dead, VCASN is below the sense device's threshold, so `xkload` pulls KICK to VDD and the kick device drives VCASN up as a source follower until the cascodes conduct. The core then pulls VBP down, the pfet mirrors feed VBN and VCASN, and the cell runs. Once VCASN reaches its running value (0.87 to 1.04 V) the sense device holds KICK at 13 to 18 mV, and the kick device sits with its gate about 0.9 V below its source, so it adds nothing to the VCASN line and cannot move a tail margin. What the start-up costs when the cell runs is the pull-up current, which flows from VDD through the sense device to VSS and touches no bias line.

These figures come from operating points of the block's netlist at commit 4d3fcd0 with the corner header of `signoff`'s `run.sp` (the kick device's current read from `@m...[id]`). The 1.3 V and 1.5 V ends of the common mode give the same figures within 0.1 %.

| corner | VCASN (V) | KICK (mV) | pull-up and sense current (uA) | kick device current |
| --- | --- | --- | --- | --- |
| tt | 0.928 | 15.2 | 2.20 | under 1 fA |
| tt_cold | 0.910 | 14.4 | 2.26 | under 1 fA |
| tt_hot | 0.965 | 15.8 | 2.07 | under 1 fA |
| ss_cold | 0.914 | 15.1 | 2.06 | under 1 fA |
| ss_hot | 0.959 | 16.2 | 1.88 | under 1 fA |
| ff_cold | 0.911 | 14.0 | 2.57 | under 1 fA |
| ff_hot | 0.981 | 15.5 | 2.35 | under 1 fA |
| ss, low R and C, cold | 0.959 | 16.7 | 2.74 | under 1 fA |
| ss, low R and C, hot | 1.041 | 18.0 | 2.51 | under 1 fA |
| ff, high R and C, cold | 0.869 | 12.6 | 1.92 | under 1 fA |
| ff, high R and C, hot | 0.905 | 13.9 | 1.76 | under 1 fA |

The supply current at tt rises from 3.3899 to 3.3921 mA with the kick, which is the pull-up's 2.2 uA.

### Offset loop

Each output of stage 5 drives R_F (two legs of 16 x 0.35 x 50 um in series, about 1.6 MOhm) into one gate of the sense pair (32 x 4 / 1 um a side), whose res_high_po loads (3 x 1.41 x 40 um) sit on VDD. C_F (half of a split 2 x 4 MiM array of 24 um units, about 4.7 pF) runs from each sense drain back to its own gate, so each side is a Miller integrator. A second split array (16 um units, about 2.1 pF a side) holds each sense drain to VSS, which shorts the high-frequency leak through R_F. The sense drains drive the feedback pair (2 x 1 / 0.15 um a side), whose drains sum into the stage-1 loads. Both loop tails are cascoded nfet mirrors on the VBN line.

## The ac bench

The ac bench drives the block from a 1.4 V common mode with 200 fF on each output, as every bench does. It is a command of `signoff` (`benches/ac_run.tcl`) that runs two decks in the run folder, each with the corner's header and the netlist. `benches/ac.sp` runs with KLU: the operating point, the differential response from 1 kHz to 10 GHz, the response to 1 V of AC on VDD alone from 1 kHz to 100 MHz, the input admittance at 625 MHz with INN at AC ground, and the differential response again from 100 MHz up with the wiring budget added. `benches/ac_noise.sp` runs `.noise` from 1 kHz to 2 GHz with the sparse solver, because ngspice 45 refuses a noise analysis under KLU ("Noise simulation is not (yet) supported with 'option KLU'"). At a mismatch sample only `benches/ac_psrr.sp` runs, the two sweeps that the PSRR figure reads, because PSRR is the only row that the samples hold. `benches/ac_post.tcl` turns the sweeps into the figures.

| figure | how it is taken |
| --- | --- |
| `gain_db` | 20 log of the differential gain at 100 MHz, loop closed |
| `bw_mhz` | first frequency above 100 MHz that is 3 dB below the 100 MHz gain |
| `peaking_db` | largest gain above 100 MHz over the 100 MHz gain |
| `low_corner_mhz` | highest frequency below 100 MHz that is 3 dB below the 100 MHz gain |
| `bw_budget_mhz` | the bandwidth with the wiring budget, beside `gain_budget_db` and `peaking_budget_db` |
| `noise_uvrms` | output noise integrated from 1 kHz to 2 GHz, over the 100 MHz gain |
| `psrr_db` | least 20 log(A_dm / A_dd) from 1 kHz to 100 MHz, with `psrr_mhz` where it falls |
| `idd_ma` | DC current from VDD |
| `cin_ff` | Im(Y) / omega at INP at 625 MHz |
| `loop_vdiff_mv` | differential voltage of the sense drains, the integrator's output |

The wiring budget is the forecast that the stage table is sized against. Each output of stages 1 to 4 gets 8 fF as a differential signal sees it, 4 fF to ground on each side and 2 fF from P to N, and each block output gets 15 fF. The capacitors sit in the bench at zero, and `alter` sets them before the last sweep, so the operating point and the other figures are those without them.

The sweeps are only as dense as their figures need, and the post script fails a run whose sweep is sparser: 20 points a decade for the bandwidth search and the PSRR band, 10 for the noise integral. The noise integral takes the density as a power of frequency between points, as ngspice integrates it, and fails the run when it and ngspice's own total differ by more than 3 %. The noise sweep's last point is 1.995 GHz, the last point of its grid below 2 GHz. Dense sweeps (50 points a decade everywhere) moved the figures by little:

| figure | view, corner | bench sweeps | 50 a decade |
| --- | --- | --- | --- |
| bandwidth (MHz) | junction, tt | 1114.22 | 1114.46 |
| bandwidth (MHz) | junction, ss_hot | 998.16 | 998.27 |
| bandwidth with the budget (MHz) | junction, ss_hot | 844.32 | 846.42 |
| low corner (MHz) | junction, tt | 0.3390 | 0.3386 |
| noise (uVrms) | junction, ss_hot | 224.17 | 224.72 |
| bandwidth (MHz) | parts, tt | 481.80 | 482.75 |
| noise (uVrms) | parts, tt | 162.34 | 162.58 |

These come from one run at 1540f4b of the decks and of copies at 50 points a decade, through `ac_run::run` with `sizing::header`, on the junction view and on the parts view.

The tail margins are a bench of their own (`benches/margin.sp`, `benches/margin_post.tcl`), an operating point that reads V_DS - V_DSAT of the first finger of every tail mirror and cascode device from `@m...[vdsat]`. Those names are the schematic's, and an extracted netlist renumbers its devices, so the margin bench runs on the schematic only.

A run without mismatch on the schematic is exactly symmetric, so A_dd there is solver noise and `psrr_db` reads about 250 dB. On the parts view the extracted cells are not exactly symmetric, and PSRR without mismatch is a real figure. The PSRR that matters on the schematic is the mismatch row.

The ac bench carries no `.nodeset`. Its operating point finds the running state by itself, and the figures at tt are the same with and without one, because the kick leaves the running state alone. The runs behind this table are `signoff sim signoff/limiting_amp.toml ac --corner tt` at 27c3ac6 (with the `.nodeset`, without the kick) and `signoff run signoff/limiting_amp.toml` at c83fa35 (without the `.nodeset`, with the kick).

| figure at tt | with `.nodeset`, no kick | without `.nodeset`, with kick |
| --- | --- | --- |
| gain (dB) | 45.349 | 45.349 |
| bandwidth (MHz) | 1257.8 | 1257.8 |
| peaking (dB) | 0.012 | 0.012 |
| low corner (MHz) | 0.339 | 0.339 |
| noise (uVrms) | 199.95 | 199.95 |
| supply current (mA) | 3.3899 | 3.3921 |
| input capacitance (fF) | 38.720 | 38.718 |
| least tail margin (mV) | 55.542 | 55.542 |
| PSRR without mismatch (dB) | 242.9 | 239.4 |

PSRR without mismatch is the solver's floor in both, as noted above.

## The startup bench

`benches/startup.sp` drives the block as the ac bench does, with VDD and the input common mode both rising from 0 V together. It takes the operating point at 1.8 V first, then ramps the supplies in 1 us, and after `alterparam` and `reset` in 100 us, with no `.nodeset`. Each transient reads the supply current and VDD 40 us after the end of its ramp, and `benches/startup_post.tcl` prints the ratios.

| figure | how it is taken |
| --- | --- |
| `current_ratio` | the smaller of the two ratios below, held at 0.95 or more by the gating `startup` row |
| `ratio_1us` | supply current 40 us after the 1 us ramp over the operating-point current |
| `ratio_100us` | the same after the 100 us ramp |

The post script fails the run when VDD is more than 1 mV off its final value at either reading, when the operating point draws no current, or when a value is missing, repeated or garbled. The 1 us transient runs at a 20 ns step and the 100 us one at 1 us, and the adaptive step takes the fast edges of the start-up itself.

| corner | operating point (mA) | after 1 us ramp (mA) | after 100 us ramp (mA) | `current_ratio` |
| --- | --- | --- | --- | --- |
| tt | 3.39219 | 3.39261 | 3.39220 | 1.00000 |
| tt_cold | 2.85574 | 2.85590 | 2.85569 | 0.99998 |
| tt_hot | 4.09515 | 4.09534 | 4.09515 | 1.00000 |
| ss_cold | 2.45376 | 2.45399 | 2.45376 | 1.00000 |
| ss_hot | 3.51350 | 3.51317 | 3.51351 | 0.99991 |
| ff_cold | 3.44612 | 3.44615 | 3.44610 | 0.99999 |
| ff_hot | 4.96037 | 4.96006 | 4.96034 | 0.99994 |

These come from `signoff run signoff/limiting_amp.toml --only spec` at 531e0d4 (95 s, outside CI), on the schematic with its junctions and the stage table of f0d0d09. The currents are the `idd_op_ma`, `idd_1us_ma` and `idd_100us_ma` lines of each corner's run log. The block reaches its operating point at every corner after both ramps, and the least ratio is 0.99991, at ss_hot after the 1 us ramp. On the first table (the same bench at c83fa35) the current at tt_hot was still 1 % high 40 us after the fast ramp. On this table it is within 0.005 %.

The `startup_removed` fault takes the kick out of the schematic. `signoff run signoff/limiting_amp.toml --only faults` at 531e0d4 (140 s) catches it at all seven corners, with ratios from 1.0e-6 (ff_cold) to 2.8e-4 (ff_hot).

## Results

The block is judged on two views while it has no layout. The junction view is the schematic, whose primitive netlists carry every finger's drawn junctions (ad, as, pd and ps as the kit's device generator draws a single-gate finger, 0.29 um of contacted diffusion on each side, as the kit's xschem symbols split it). The parts view is the same schematic with every primitive replaced by its own RC extraction from `signoff extract` (`build/spice/limiting_amp_parts.spice`, from `make`). No wire between primitives is drawn in either, so the ac bench adds the wiring budget as a forecast. `signoff` judges the rows on the junction view as the schematic of its configuration, so every binding row stays open in `signoff/pending` for the layout. The parts view is a forecast. Its configuration runs the ac bench at every corner without mismatch samples and holds the block's ac figures as stretch rows of its own, with the bounds of the block's rows, so it gates nothing. `signoff` fails a configuration whose rows are all stretch rows ("no binding row is measured by a bench"), so that run stays open on one `tool:` row of `signoff/pending`. The PSRR samples run on the junction view, and will run on the block's own extraction.

### Junction view

The figures come from `signoff run signoff/limiting_amp.toml` at f0d0d09, the re-sized table.

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | limit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gain (dB) | 44.40 | 44.17 | 44.82 | 44.39 | 45.52 | 44.02 | 43.83 | at least 40 |
| bandwidth (MHz) | 1474 | 1463 | 1449 | 1462 | 1464 | 1470 | 1435 | at least 800 |
| bandwidth with the wiring budget (MHz) | 1182 | 1176 | 1160 | 1186 | 1186 | 1192 | 1159 | 1,100 targeted on this view |
| peaking (dB) | 0.04 | 0.02 | 0.07 | 0.57 | 0.84 | 0.00 | 0.00 | reported |
| low corner (MHz) | 0.307 | 0.313 | 0.304 | 0.256 | 0.254 | 0.400 | 0.365 | at most 1 (design) |
| noise (uVrms) | 211.0 | 189.6 | 243.3 | 202.2 | 267.5 | 179.8 | 226.4 | at most 400 |
| supply current (mA) | 3.39 | 2.86 | 4.10 | 2.45 | 3.51 | 3.45 | 4.96 | at most 6 |
| input capacitance (fF) | 35.2 | 35.3 | 35.4 | 34.2 | 34.5 | 36.4 | 36.4 | at most 50 (stretch) |
| least tail margin (mV) | 55.5 | 41.6 | 74.2 | 40.1 | 69.7 | 44.7 | 60.3 | reported |

Every binding row of the ac bench is met at every corner on this view, and this view with the wiring budget holds the 1,100 MHz that the re-sizing aimed for at every corner, least at ff_hot. It is not the block's forecast: the parts view below misses the bandwidth row at every corner. Over the 30 mismatch samples at tt the least PSRR is 56.91 dB (sample 16) and the largest 76.31 dB, against the 30 dB row. Without mismatch the schematic is exactly symmetric, and PSRR reads 255 to 260 dB, the solver's floor. The noise rose from at most 224.2 to 267.5 uVrms, because more of the output noise now lies below 2 GHz, and the neutralisation lowered the input capacitance by about 4 fF. The first table's figures on this view (at 6e7ca48) are those "with junctions" below.

The first table gave these figures without junctions (`signoff run signoff/limiting_amp.toml` at c83fa35, and the forecast from one run of the decks at 1540f4b on the netlist of a752edd) and with them (the same command at 6e7ca48):

| figure | view | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| bandwidth (MHz) | without junctions | 1258 | 1256 | 1226 | 1172 | 1145 | 1356 | 1325 |
| | with junctions | 1114 | 1117 | 1080 | 1028 | 998 | 1226 | 1189 |
| bandwidth with the budget (MHz) | without junctions | 1041 | | | | 959 | | |
| | with junctions | 933 | 935 | 907 | 872 | 844 | 1023 | 994 |
| gain (dB) | without junctions | 45.35 | 45.12 | 45.78 | 45.36 | 46.51 | 44.92 | 44.74 |
| | with junctions | 45.34 | 45.11 | 45.77 | 45.35 | 46.49 | 44.92 | 44.74 |
| noise (uVrms) | without junctions | 200.0 | 181.2 | 228.4 | 185.9 | 236.8 | 175.9 | 220.1 |
| | with junctions | 192.9 | 175.9 | 218.9 | 178.7 | 224.2 | 172.2 | 213.6 |
| input capacitance (fF) | without junctions | 38.7 | 39.4 | 38.3 | 39.1 | 38.0 | 39.9 | 38.7 |
| | with junctions | 39.2 | 39.8 | 38.9 | 39.6 | 38.7 | 40.1 | 39.1 |
| peaking (dB) | without junctions | 0.01 | 0.00 | 0.03 | 0.22 | 0.32 | 0.00 | 0.00 |
| | with junctions | 0.00 | 0.00 | 0.00 | 0.07 | 0.13 | 0.00 | 0.00 |

The noise falls with the bandwidth, because less of the output noise reaches 2 GHz. The junction figures of one cell were checked against its extraction: on `diff_pair_w2_f8_split` the schematic's and the extraction's drain and source areas and perimeters agree exactly on D1, D2, S1 and S2 (4.64 um2 and 36.64 um each, `tests/netlist.test`, case netlist-4.4).

### Parts view

The figures come from `signoff run signoff/limiting_amp_parts.toml` at 70eba79, outside CI, and equal those of the same command at dabfa4a to the digits shown (the first is the forecast configuration with the ac decks going to source stepping at once, the second the configuration with binding rows and mismatch samples).

| figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | limit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gain (dB) | 43.27 | 43.04 | 43.69 | 43.34 | 44.48 | 42.75 | 42.57 | at least 40 (stretch here) |
| bandwidth (MHz) | 517 | 520 | 505 | 501 | 489 | 566 | 545 | at least 800 (stretch here) |
| bandwidth with the wiring budget (MHz) | 470 | 473 | 458 | 452 | 440 | 518 | 500 | forecast |
| peaking (dB) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | reported |
| low corner (MHz) | 0.261 | 0.267 | 0.257 | 0.220 | 0.218 | 0.336 | 0.304 | at most 1 (design) |
| noise (uVrms) | 164.5 | 154.4 | 181.0 | 155.1 | 183.6 | 154.1 | 180.4 | at most 400 |
| supply current (mA) | 3.32 | 2.80 | 4.01 | 2.41 | 3.45 | 3.36 | 4.84 | at most 6 |
| input capacitance (fF) | 56.2 | 56.2 | 56.6 | 56.4 | 57.1 | 56.3 | 56.5 | at most 50 (stretch) |
| PSRR without mismatch (dB) | 75.5 | 75.8 | 75.2 | 74.7 | 74.2 | 75.4 | 75.5 | at least 30 (stretch here) |

The bandwidth misses the bound of its row at every corner, by 489 MHz at ss_hot against 800 MHz. The re-sizing took it up from 434 MHz, by 13 %, against 47 % on the junction view (998 to 1,464 MHz), because the pairs' own wiring, which the neutralisation does not reach, now carries more of each node. The gain, noise, PSRR and supply current are within their rows' bounds. Over 30 mismatch samples the least PSRR was 50.87 dB (sample 4) in the run at dabfa4a, the last run of the samples on this view. The extracted cells are not exactly symmetric, so PSRR without mismatch is a real figure here, 74 to 76 dB, falling at 100 MHz. The input capacitance misses its stretch row by about 7 fF, because the pairs' gate wiring adds about 21 fF to the junction view's 35 fF, more than the 10 fF that the wiring budget gives the input. The supply current is about 2 % lower than on the junction view, because the extracted resistor arrays carry their own wiring.

The noise deck runs the sparse solver, because ngspice 45 has no noise analysis under KLU. On this view its gmin and source stepping failed at ss_cold and ff_cold, and ngspice fell back to a transient operating point about 0.25 % off the ac deck's. The deck now sets `rshunt=1e12` (1 TOhm from every node to ground), which converges to the ac deck's point at every corner (2.41028 mA at ss_cold in both), and the post script fails a run whose noise deck draws more than 0.1 % off the ac deck's current. At ss_cold the total output noise moved by 0.015 %.

The second calculation of this view (`tests/parts_check.test`, `sizing/parts_check.tcl`) scales the junction view's simulated bandwidth at tt by the hand cascade's ratio with and without the capacitance that the extraction adds on each stage output. A capacitor counts by the swings at its two ends, so one from P to N counts twice, and a load leg's inner nets count by their position along the leg (a third of a uniform line's capacitance lands on the driven end).

| node | added, P side (fF) | added, N side (fF) | largest parts |
| --- | --- | --- | --- |
| O1 | 67.52 | 68.06 | stage-1 pair 30.95, stage-2 pair 14.60, load 8.34, feedback pair 7.21, C_n plates 6.70 |
| O2 | 48.61 | 49.04 | stage-2 pair 18.53, stage-3 pair 14.60, load 9.00, C_n plates 6.70 |
| O3 | 52.66 | 53.09 | stage-3 pair 18.53, stage-4 pair 18.65, load 9.00, C_n plates 6.70 |
| O4 | 70.48 | 71.05 | stage-5 pair 30.80, stage-4 pair 24.74, load 8.36, C_n plates 6.86 |
| OUT | 59.80 | 59.23 | stage-5 pair 43.38, load 9.30, C_n plates 4.78, loop input 2.05 |

These are from `tests/parts_check.test` in the fresh-clone `.ci/run` at c15f498, whose figures equal those at 7e8f2bc. The test runs only the bench's differential sweep on each view (`block_check::run_dm`), because every analysis of the bench solves its operating point again, about 15 s each on this view. The hand ratio is 0.346 (1543 to 534 MHz), which puts the parts view at 509.9 MHz against 517.4 MHz simulated, within the 30 % that catches a factor of two. The hand line leaves out the Miller share of the wiring between each pair's gates and drains and the wiring resistance, which the first table's run showed to be worth about 3 %. The neutralising arrays add 2.26 fF from their bottom plate (on the stage's output) and 1.09 fF from their top plate (on the stage's input) per side, as a differential signal sees them, about 6.7 fF per inner node, which is most of an inner node's 8 fF wiring budget. The f8 pair's 18.5 fF per drain and 14.6 fF per gate agree with the plan's 15 fF and 3.5 fF drain to drain, and 10 fF and 4.1 fF gate to gate, each P-N part counted twice. The P and N sides differ by 0.43 to 0.57 fF, just over the 0.5 fF that the wiring section allows between the two sides on O1, O4 and OUT, before any wire between primitives is drawn.

### Crossings

The crossings were run on the junction view with the re-sized table at f0d0d09 (`signoff run signoff/limiting_amp_crossings.toml --only spec`, outside CI, 170 s), with the ac, margin and startup benches. Every figure stays within its limit. The same command at 70eba79, where the ac decks go to source stepping at once, converged at every crossing and common mode and gave the same worst figures to the digits below.

| figure | worst on the junction view | where |
| --- | --- | --- |
| startup | 0.99963 | ss with low R and C, cold, 1.4 V |
| gain | 43.66 dB | ss with low R and C, cold, 1.5 V |
| bandwidth | 1406 MHz | ss with low R and C, cold, 1.3 V |
| noise | 264.5 uVrms | ff with high R and C, hot, 1.5 V |
| supply current | 5.076 mA | ss with low R and C, hot, 1.5 V |
| low corner | 0.395 MHz | ss with low R and C, cold, 1.3 V |
| least tail margin | 2.453 mV | ss with low R and C, hot, 1.5 V |

The run before the re-sizing, at 6e7ca48, gave these.

| figure | worst on the junction view | where |
| --- | --- | --- |
| startup | 0.99986 | ff_hot, 1.3 V |
| gain | 44.61 dB | ff_hot, 1.5 V |
| bandwidth | 1028 MHz | ss_cold, 1.3 V |
| noise | 225.6 uVrms | ff with high R and C, hot, 1.5 V |
| supply current | 5.075 mA | ss with low R and C, hot, 1.5 V |
| low corner | 0.437 MHz | ss with low R and C, cold, 1.3 V |
| least tail margin | 2.482 mV | ss with low R and C, hot, 1.5 V |

At 6e7ca48 the least tail margin was 0.1 mV under that of the schematic without junctions (2.587 mV). The cause was not looked into, and the junctions' leakage at 125 C is a likely one. The runs before the junctions are below.

`signoff run signoff/limiting_amp_crossings.toml --only spec` ran the ac bench outside CI at commit 133a1cc, and the ac and startup benches at 4d3fcd0, at ss with low resistance and capacitance, ff with high, ss_cold, ff_hot and tt, each with the input common mode at 1.3, 1.4 and 1.5 V. Every figure stays within its limit, and the figures of the ac bench at 4d3fcd0 are those of 133a1cc to the digits shown, with 2 uA more supply current. The table gives the run at 4d3fcd0.

| figure | worst | where |
| --- | --- | --- |
| startup | 0.9997 | ss with low R and C, cold, 1.4 V |
| gain | 44.61 dB | ff_hot, 1.5 V |
| bandwidth | 1163 MHz | ff with high R and C, hot, 1.3 V |
| noise | 234.4 uVrms | ff with high R and C, hot, 1.5 V |
| supply current | 5.075 mA | ss with low R and C, hot, 1.5 V |
| low corner | 0.437 MHz | ss with low R and C, cold, 1.3 V |
| least tail margin | 2.587 mV | ss with low R and C, hot, 1.5 V |

The start-up holds at every crossing and at both ends of the common mode, so nothing failed there.

The kick must not lower any tail margin, because a start-up path that stays on lifted VCASN by about 5 mV and put the feedback tail's cascode in triode at ss with low R and C, hot, at 1.5 V. The same crossings run of the ac bench on a copy with the `startup_removed` patch applied (without the kick) gives every least tail margin within 0.1 uV of the run with it.

| corner | least tail margin at 1.3 V (mV) | at 1.4 V | at 1.5 V | without the kick, at 1.5 V |
| --- | --- | --- | --- | --- |
| tt | 55.542 | 55.542 | 55.542 | 55.542 |
| ss_cold | 40.095 | 40.095 | 40.095 | 40.095 |
| ff_hot | 60.470 | 60.457 | 60.449 | 60.449 |
| ss, low R and C, cold | 50.185 | 50.184 | 50.184 | 50.184 |
| ss, low R and C, hot | 2.619 | 2.596 | 2.587 | 2.587 |
| ff, high R and C, cold | 35.700 | 35.699 | 35.699 | 35.699 |
| ff, high R and C, hot | 63.394 | 63.394 | 63.393 | 63.393 |

At the seven corners of the specification the least margins without the kick (`signoff sim signoff/limiting_amp.toml ac --samples 0` on the same copy) equal those with it to the digits of the Results table.

The thin tail margin at ss with low resistance, hot, is the feedback tail's cascode. There the constant-g_m current is high while the loads are low, the stage outputs sit near 1.31 V, and the cascodes under the next stages' sources are squeezed while their mirror devices keep about 90 mV. The gain and bandwidth hold there, so it is listed and not mended.

## Second calculations

`tests/block_check.test` sets each kind of ac figure once beside a hand value or a second simulation, on its own runs of the ac deck (`sizing/block_check.tcl`, the same header as `signoff`'s runs). Each comparison runs at the one corner it needs, tt for all but the peaking, which is read at ss_hot, where the block peaks most. Each tolerance is tight enough to catch a factor of two or a swapped sign, and each has cases just inside and just past it on both sides in the same test file (`tests/parts_check.test` for the parts view's 30 % and its 5 % balance of the P and N sides).

These figures come from the tcltest suite of a fresh-clone `.ci/run` at c15f498, on the junction view.

| comparison | hand or second value | ngspice | tolerance | result |
| --- | --- | --- | --- | --- |
| gain, sum of the hand stage gains g_m (R_D parallel r_out) / D, tt | 45.41 dB | 44.40 dB | 3 dB | pass |
| bandwidth, cascade of single poles R C from the operating point, tt | 808 MHz | 1474 MHz | 25 % | miss (listed) |
| bandwidth, the same poles with each stage's degeneration zero and pole, tt | 1543 MHz | 1474 MHz | 25 % | pass |
| noise, stage-1 line on the block's own response, tt | power 3.40e-8 V^2 | 4.45e-8 V^2 | power ratio 0.9 to 1.5 | pass (1.31) |
| PSRR, one stage-1 load leg 1 % low, 1 MHz | 92.7 dB | 89.6 dB | 3 dB | miss (listed) |
| PSRR, the same, 100 MHz | 69.6 dB | 81.2 dB | 3 dB | miss (listed) |
| cin_ff, pair gate capacitances with source bootstrapping, Miller factor and C_n, tt | 32.98 fF | 35.21 fF | 20 % | pass |
| bw_budget_mhz, the five-stage cut's sweep with the same wiring budget, tt | 1187.0 MHz | 1182.3 MHz | 5 % | pass |
| low_corner_mhz, the loop's hand line from the loop deck's operating point, tt | 0.3152 MHz | 0.3074 MHz | 10 % | pass |
| peaking_db, the five-stage cut's peaking, ss_hot | 0.840 dB | 0.840 dB | 20 % | pass |
| the loop's leak, 100 MHz gain with the sense gates held against the loop closed, ss_hot | 45.522 dB | 45.522 dB (+0.0005 dB) | under 0.5 dB | pass |

The budget bandwidth and the peaking have no hand line, so each is set beside the five-stage cut of hand sizing (`sizing/cut.tcl`), the same circuit written from the size table on a grid ten times denser. That comparison catches a wrong reading of the sweep (a factor of two, or an edge or a sense swapped) and a schematic that has drifted from the table, not an error of the device models. The peaking of both falls on a frequency that both grids share (707.9 MHz), so the two agree to five digits. The gain at ff_hot, where the gain row is closest, is no longer compared here, because `tests/hand_sizing.test` already sets the hand five-stage gain beside the cut at ff_hot (within 5 %).

The node capacitance of the hand poles now carries the neutralisation, C_n,k (1 - 1/A_k) from the stage's own capacitor and C_n,k+1 (1 - A_k+1) from the next stage's, with each A at its low-frequency value, and the input capacitance takes C_n (1 + Re a_d) from stage 1's. The first table's figures, at 8801f2c, were 676 and 1163 MHz against 1114 MHz for the two bandwidth lines and 38.57 against 39.15 fF for the input capacitance.

The test integrates the stage-1 line over the block's own response, and its ngspice figure equals the bench's at tt (211.0 uVrms). The noise band allows for the feedback pair, which the plan puts at 12 to 18 % of stage 1's power, and for the later stages.

The same test holds both sense gates to ground in a copy of the netlist at ss_hot, where the gain is largest, which takes the loop and its high-frequency leak out while keeping the operating point. The 100 MHz gain moves by 0.0005 dB (the table above; 46.495 against 46.494 dB with the first table), against the 0.5 dB that the plan allows the leak, so the drain capacitors do their job. The closed-loop run is the same one that gives the peaking, and both runs take only the bench's differential sweep (`block_check::run_dm`), because every analysis of the bench solves its operating point again.

`tests/startup_check.test` sets the startup figure beside a second simulation (`sizing/startup_check.tcl`). Its own deck ramps the supplies in 1 us at half the bench's step, takes the operating point from a one-point DC sweep and averages the current over the last microsecond. It runs on the block and on a copy of its netlist without the kick. The two readings of the running block must agree within 1 %, and the dead copy must read below 0.05 in both, so a factor of two or a dead cell read as running is caught. At tt at c83fa35 the running block reads 1.00019 by the bench and 1.00000 by the own deck, and the dead copy 1.71e-5 and 1.73e-5.

The single-pole cascade of "Cascade Gain Stages" reads far low, because each stage's degeneration zero lifts its response near its own pole. With each stage's zero and pole added, the same poles land within 5 %. The planted PSRR case misses both ways. The hand line takes the planted leg as the only path from VDD to the differential output, while VCASN moves about 0.12 V per volt on VDD at 100 MHz and modulates every tail, and the loop's DC correction rebalances the two stage-1 drops. A line that holds needs the feedback pair's correction current in it.

## Faults

| entry | patch | must fail | result |
| --- | --- | --- | --- |
| `tail_width_gain` | stage-three half-tails cut from 12 to 3 output fingers | spec:gain | caught at all seven corners, 37.03 (ff_hot) to 38.58 dB against 40 dB (`signoff run signoff/limiting_amp.toml` at dabfa4a) |
| `startup_removed` | the bias cell's kick and its pull-up removed | spec:startup | caught at all seven corners, ratios from 1.0e-6 (ff_cold) to 2.8e-4 against 0.95 (the same run) |

The plan expected the quarter tail to cost 2 to 4 dB. In the cut at tt it costs 6.7 dB. With a quarter of the current the stage-3 pair's g_m falls to 0.34 of its value (2.27 to 0.78 mS), and with D at 1.39 the degeneration gives little of that back, because D itself only falls to about 1.14. The other faults of the plan need the ampm bench, the offset bench or the layout, and are listed in `signoff/pending`.

## Open items

- Stages 2 and 3 are over-neutralised, because the smallest MiM unit is about 2.4 times their pair's gate-drain capacitance. The peaking reaches 0.84 dB at ss_hot on the junction view, and MiM and C_gd do not track, so the peaking is a figure to watch in every later view.

- The tail margins are thinnest at ss_hot with low resistance (a crossing, outside CI), where the stage outputs sit near 1.31 V and the cascodes are squeezed. This is the headroom miss of `doc/hand_sizing.md` at ss_hot, at a harder corner.
- VCASN has no decoupling. At 100 MHz it is the largest path from VDD into the tails. The PSRR row is met with a wide margin, so it is left as it is.
- The startup row is met on the schematic and stays open in `signoff/pending` for the layout.
- The parts view misses the bandwidth row at every corner (489 MHz at ss_hot) and its forecast with the wiring budget gives 440 MHz there, against the 880 MHz that the second step of the sizing aims for. The pair and the load array are redrawn for speed next, and the neutralising arrays' plate capacitance (about 6.7 fF per inner node on the parts view) is part of that budget.
- On the parts view the input capacitance reads 56 to 57 fF against its 50 fF stretch row, and the P and N sides of O1, O4 and OUT differ by 0.54 to 0.57 fF, over the 0.5 fF that the wiring budget allows. Both are listed under `unbuilt:wiring_budget`.
- The parts view runs the ac bench alone, at every corner without mismatch samples. The startup and margin benches and the two planted faults run on the junction view only, because the margin bench reads the schematic's device names and a fault's seven RC runs would cost about 11 core-minutes each.
- Swing, the offset and settling benches, the eye and ampm benches, the remaining faults and the layout are open in `signoff/pending`.
