# Primitives

The limiting amplifier is built from five families of cells: a common-centroid nfet_01v8 pair, an interdigitated res_high_po load array, a low-voltage cascoded current mirror, a cap_mim_m3_1 unit array, and guard rings with the deep n-well enclosure. Each is drawn by a Magic generator in `layout/`, which places the kit's own device drawings and draws all wiring, dummies and rings itself. Each generator writes the cell's netlist from its parameters in a separate procedure, so LVS compares two independent views. Every size below is signed off in `signoff/primitives.toml`.

## Differential pair

Every finger is a single-gate nfet_01v8 on its own diffusion, drawn by the kit's generator with its tap ring off (`guard 0`). The fingers sit in two rows. Row one runs A B B A and repeats, row two holds the complement, and one or more dummy fingers close each row end. With a finger count that is a multiple of four the whole cell, wiring included, maps onto itself under a half turn with A and B swapped, so both sides see the same drain and source wiring.

Source and drain strips run on metal1 into a channel between the rows, where each row has its own metal2 buses. Gates leave each row on the far side to their own buses. Metal3 columns at the left join the A nets of both rows and carry the side-1 ports, and their mirror images at the right carry side 2. A p+ ring ties the substrate, and it is the body port. The dummies are tied to the ring on every terminal.

| port | shared source | split source |
| --- | --- | --- |
| D1, D2 | drains, metal3 | drains, metal3 |
| G1, G2 | gates, metal3 | gates, metal3 |
| S | common source, metal3 at the centre | |
| S1, S2 | | sources brought out apart for degeneration, metal3 |
| B | substrate ring, metal1 | substrate ring, metal1 |

| cell | finger | fingers per side | dummies per row end | source | area (um2) |
| --- | --- | --- | --- | --- | --- |
| diff_pair_w2_f4 | 2 um x 0.15 um | 4 | 1 | shared | 195.95 |
| diff_pair_w2_f8_split | 2 um x 0.15 um | 8 | 1 | split | 316.37 |
| diff_pair_w2_f16 | 2 um x 0.15 um | 16 | 2 | shared | 428.50 |

Finger widths come from `layout/finger_widths.tcl`, which `sizing/finger_sweep.tcl` writes from an ngspice sweep (see `doc/finger_widths.md`). The generator refuses other widths, an odd finger count, and anything it cannot read.

## Load array

Each leg is a chain of res_high_po bars joined in series by our own metal. Bars of all legs share one row in an interleaved order, and the middle groups are mirrored, so every leg has the same centroid for an even segment count of four or more. A dummy bar closes each end of the row. Joins and head tracks are laid out so that every leg sees the same length of metal, which is what holds the leg-to-leg error far below the limit. Leg k runs from port Pk (metal2, left edge) to Nk (metal2, right edge), and B is the substrate ring.

| cell | width (um) | segment length (um) | segments per leg | legs | leg at tt (schematic) |
| --- | --- | --- | --- | --- | --- |
| res_array_w2p85_l2_s4_k2 | 2.85 | 2 | 4 | 2 | 1.486 kOhm |
| res_array_w2p85_l2_s4_k4 | 2.85 | 2 | 4 | 4 | 1.486 kOhm |
| res_array_w0p35_l8_s4_k2 | 0.35 | 8 | 4 | 2 | 35.74 kOhm |
| res_array_w5p73_l2_s4_k2 | 5.73 | 2 | 4 | 2 | 745 Ohm |

Magic's resistance extraction reads a metal stub that is shorter than it is wide as nearly independent of its length. On the wide bars this leaves a fraction of an ohm between legs after extraction, for example 0.12 Ohm on the four-leg w2p85 array.

## Cascoded mirror

The mirror is a low-voltage (wide-swing) cascode in nfet_01v8 or pfet_01v8. The mirror fingers sit in one row and the cascode fingers in a second row, each cascode finger in the same column as the mirror finger it stacks on. Reference (R) and output (O) fingers share both rows in a palindromic order, for example O O R O O O O R O O for two reference fingers at a ratio of 4, so both branches have their centroid at the row centre. When the reference and output counts are both odd no palindrome exists, and the centroids then sit 1/(2 ref) + 1/(2 out) pitches apart. Every row ends in dummy fingers tied to the ring.

Drain and source strips run on metal1 into metal2 buses between the rows (S, the two inner nodes, IN and OUT), and the gate buses lie outside the rows. Metal3 columns at both ends join the mirror gates to IN, as a low-voltage cascode needs. The body is the p+ ring for nfet and, for pfet, an n+ ring on one n-well that holds the whole cell.

With `source split` the output mirror fingers stand on a second source bus, SO, which lies just above S at the same width, while the reference fingers stay on S. This is the core of the constant-g_m bias, where SO goes to the bias resistor. Every output finger's source strip is 1.3 um longer than a reference finger's, and the SO bus carries the whole output current to its port, so the extracted cell reads 0.06 to 0.09 % lower than its netlist in the mirror bench.

| port | function |
| --- | --- |
| IN | reference input, the reference cascode's drain and every mirror gate |
| OUT | output, the output cascode's drain |
| VCAS | cascode gate bias, driven by the bias cell |
| S | source rail of the mirror fingers, or of the reference fingers only with `source split` |
| SO | source rail of the output mirror fingers, with `source split` only |
| B | body: the substrate ring (nfet) or the n-well ring (pfet) |

| cell | type | mirror finger | cascode finger | ref fingers | ratio | current out | area (um2) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| cascode_mirror_n_w5_l0p5_x1 | nfet | 5 um x 0.5 um | 5 um x 0.5 um | 4 | 1 | 0.2 mA | 379.27 |
| cascode_mirror_n_w5_l0p5_x4 | nfet | 5 um x 0.5 um | 5 um x 0.5 um | 2 | 4 | 0.4 mA | 436.69 |
| cascode_mirror_n_w5_l1_x4 | nfet | 5 um x 1 um | 5 um x 1 um | 4 | 4 | 0.6 mA | 937.21 |
| cascode_mirror_p_w4_l1_x2 | pfet | 4 um x 1 um | 4 um x 0.5 um | 2 | 2 | 40 uA | 373.57 |
| cascode_mirror_n_w5_l0p5_x8_split | nfet, split | 5 um x 0.5 um | 5 um x 0.5 um | 1 | 8 | 0.2 mA | 435.32 |

The first three nfet sizes cover two finger sizes of the gain stages' half-tails (5 um x 0.5 um and 5 um x 1 um), and the pfet size stands for the bias cell's pfet mirrors. The block draws its own mirrors at the ratios of its size table. The split nfet size is exactly the constant-g_m cell's core, with its eight output fingers on the bias resistor.

## MiM array

The array is a grid of square cap_mim_m3_1 units with a ring of dummy units around the active ones. With `split halves` the active units form two capacitors of equal value. Half B is half A turned through a half turn about the array centre, and every row and column holds as many A units as B units, so the whole cell, wiring included, maps A onto B under that turn. This needs an even row count and a column count that is a multiple of four, or the reverse.

Top plates are joined on metal4 in the channels between rows and bottom plates on metal3 in the gaps between columns, so no top-plate wire runs over a plate of the other half. The top-plate tracks of one half do cross the bottom-plate tracks of the other at the channel crossings, by the same amount for both halves. Every dummy has its top plate bridged to its bottom plate and tied to the p+ ring (B).

| port | split none | split halves |
| --- | --- | --- |
| TOP, BOT | top and bottom plate | |
| TOPA, BOTA, TOPB, BOTB | | top and bottom plates of the two halves |
| B | substrate ring, and both plates of every dummy | substrate ring, and both plates of every dummy |

| cell | unit (um) | active units | split | use | area (um2) |
| --- | --- | --- | --- | --- | --- |
| mim_array_u14_r4_c4_split | 14 | 4 x 4 | halves | offset loop C_F | 13634 |
| mim_array_u11_r4_c4_split | 11 | 4 x 4 | halves | sense-pair drain capacitors | 9744.8 |
| mim_array_u6_r2_c2 | 6 | 2 x 2 | none | degeneration C_S | 2256.8 |
| mim_array_u20_r2_c2 | 20 | 2 x 2 | none | bias decoupling | 10743 |

The dummy ring costs area. The 4 x 4 arrays carry 20 dummies for 16 active units, which the block's area budget must take into account.

## Guard rings and the deep n-well enclosure

`guard_ring.tcl` draws three kinds of ring around a clear inner box. A `psub` ring is a p+ tap ring on the substrate. An `nwell` ring is an n+ tap ring on an n-well. The `dnw` enclosure draws, from the box outward, an inner p+ ring on the isolated p-well (VSS), an n-well ring over the deep n-well's edge with its n+ tap (VDD), and outside the deep n-well a p+ ring that taps the substrate (VSUB). VSS and VSUB are separate ports, so a missing deep n-well shorts them and fails LVS.

Every signed-off size holds one small device whose body is the ring, so LVS shows that the ring is the body tie. The devices are drawn by the kit's generators with their own tap ring off (`guard 0`). A `psub` ring holds an nfet on the substrate, an `nwell` ring holds a pfet on an n-well that fills the ring, and a `dnw` enclosure holds an nfet on the isolated p-well. Where Magic's latch-up rules want a tap nearer the device than the ring (LU.2, LU.3 and LU.2.1, 15 um), a local tap is placed beside it and strapped in metal1 to the ring's metal only. The inner ring's metal is therefore the only path from the isolated p-well to the VSS label, and a deleted inner ring leaves the p-well off VSS (design review R7). The ring procedures can also be called by a block generator, which sets `guard_ring::library` before sourcing the file.

| cell | kind | inner box (um) | ring (um) | device | local tap | ports | area (um2) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| guard_ring_psub_w5_h5_nfet | psub | 5 x 5 | 0.5 | nfet | no | D G S B | 39.06 |
| guard_ring_psub_w20_h10_nfet | psub | 20 x 10 | 0.5 | nfet | no | D G S B | 239.06 |
| guard_ring_psub_w40_h40_r1_nfet | psub | 40 x 40 | 1 | nfet | p-tap | D G S B | 1785.1 |
| guard_ring_nwell_w5_h5_pfet | nwell | 5 x 5 | 0.5 | pfet | no | D G S VDD | 51.84 |
| guard_ring_nwell_w20_h10_pfet | nwell | 20 x 10 | 0.5 | pfet | no | D G S VDD | 270.84 |
| guard_ring_nwell_w40_h40_r1_pfet | nwell | 40 x 40 | 1 | pfet | n-tap | D G S VDD | 1866.2 |
| guard_ring_dnw_w10_h10_nfet | dnw | 10 x 10 | 0.5 | nfet | no | D G S VDD VSS VSUB | 318.62 |
| guard_ring_dnw_w20_h20_nfet | dnw | 20 x 20 | 0.5 | nfet | no | D G S VDD VSS VSUB | 775.62 |
| guard_ring_dnw_w40_h40_nfet | dnw | 40 x 40 | 0.5 | nfet | p-tap | D G S VDD VSS VSUB | 2289.6 |

The generator also draws every kind without a device. `signoff`'s analog LVS refuses a schematic with no device, so those variants are not among the signed-off sizes, and `tests/guard_ring.test` matches them with `signoff extract` instead.

Three planted faults of `signoff/primitives.toml` check the enclosure. `inner_ring_deleted` removes the inner ring's diffusion, contacts and metal, and LVS of guard_ring_dnw_w40_h40_nfet must fail, because its local tap then reaches no VSS. `inner_ring_deleted_drc` applies the same patch, and signoff's DRC of guard_ring_dnw_w20_h20_nfet must fail under LU.2.1, because that size has no local tap. The generators run no DRC of their own and write the cell even then, since DRC is judged by `signoff` alone. `enclosure_deep_nwell_deleted` removes the deep n-well, and LVS must find VSS and VSUB shorted. The block gets its own entries when it is laid out.

## Matching benches

The `pair` bench biases every pair at the amplifier's current density (12.5 uA per um of width) with ideal loads that drop 0.4 V, at an input common mode of 1.4 V. A servo drives the differential input until the drains balance, and the input difference is the systematic offset. The split-source pair runs from two half-tails with 150 Ohm between its sources (D of about 1.2). The `res` bench forces a current through every leg and compares the legs of each size.

The `mirror` bench feeds each mirror its design reference current and holds OUT at mid-rail (0.9 V) with a voltage source, whose current is the output. VCAS comes from a replica in the bench: a diode-connected cascode finger at the reference finger current, standing on a kit device in triode whose gate is also VCAS, so the bias moves with process and temperature. The figure is the output current against the ratio times the reference current.

The `mim` bench measures each half of a split array as a floating capacitor. An AC source drives its top plate while every other port is held at AC ground, and the current in the source on its bottom plate gives the top-to-bottom capacitance alone, so the plates' capacitance to the substrate does not enter. The figure is half A against half B. The bench also prints the capacitance of the unsplit arrays.

All four benches run on the extracted netlists with wiring resistance (`parasitics = "rc"`), and their post scripts print the worst size. The first four columns come from `signoff run signoff/primitives.toml` in the CI run on commit b945d44 recorded in `doc/ci_time.md`, before the split mirror existed. The last column is the split mirror alone, from `signoff sim signoff/primitives.toml mirror --corner tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot` on commit 3923cfa. In that run the other four mirror sizes read exactly as in CI.

| corner | pair offset, worst size (uV) | res leg spread, worst size (%) | mirror ratio error, worst size (%) | MiM half error, worst size (%) | cascode_mirror_n_w5_l0p5_x8_split ratio error (%) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.00087 | 0.0081 | 0.039 | 4.0e-8 | -0.037 |
| tt_cold | 0.00164 | 0.0082 | 0.044 | 4.0e-8 | -0.056 |
| tt_hot | 0.00172 | 0.0078 | 0.059 | 4.0e-8 | -0.0069 |
| ss_cold | 0.00168 | 0.0073 | 0.047 | 4.5e-8 | -0.064 |
| ss_hot | 0.00175 | 0.0069 | 0.046 | 4.5e-8 | -0.018 |
| ff_cold | 0.00164 | 0.0095 | 0.043 | 3.5e-8 | -0.045 |
| ff_hot | 0.00169 | 0.0089 | 0.076 | 3.5e-8 | +0.0079 |
| limit | 200 | 0.1 | 1 | 0.5 | 1 |

The pair reads at the solver's resolution because its wiring is symmetric. The source wiring drops 0.3 to 3 mV, but equally on both sides. The worst res array is the four-leg one. The worst mirror is cascode_mirror_n_w5_l0p5_x4, except at tt_cold and ss_cold, where the pfet mirror reads about -0.045 %. With the split mirror counted, the worst size at tt_cold, ss_cold and ff_cold becomes the split one, at -0.056, -0.064 and -0.045 %, and the worst over all corners stays 0.076 % (x4 at ff_hot). The MiM halves read alike to the solver's resolution, because the cell maps onto itself under the half turn.

Each half of the split arrays reads about 4.6 % above its device value after extraction (3352.5 fF against 3203.6 fF for u14 at tt). The extra is top-to-bottom coupling of the plate wiring, mostly the metal4 top plate over the metal3 plate. It matters for sizing the amplifier, not for the ratio. The capacitances follow the kit's cap corners, from the same CI run:

| cell | tt (fF) | ss, high C (fF) | ff, low C (fF) |
| --- | --- | --- | --- |
| mim_array_u14_r4_c4_split, each half | 3352.5 | 3769.0 | 2962.0 |
| mim_array_u11_r4_c4_split, each half | 2084.4 | 2351.1 | 1835.5 |
| mim_array_u6_r2_c2 | 318.7 | 364.0 | 277.1 |
| mim_array_u20_r2_c2 | 3394.6 | 3802.4 | 3010.1 |

The mirror bench's bias keeps every mirror and cascode finger in saturation. On the written netlists the least V_DS - V_DSAT over ss and ff at -40 and 125 C and tt at 125 C is 0.101 V, on a reference finger of cascode_mirror_n_w5_l1_x4 at ff_cold (`tests/mirror_check.test`, which fails below 50 mV).

## Second calculations

Each bench figure was compared once with a hand calculation or a second simulation, tight enough to catch a factor of two or a swapped sign.

| bench | planted change or quantity | bench | hand or second simulation | test |
| --- | --- | --- | --- | --- |
| pair | 1 % more load on side 1 of diff_pair_w2_f4 | -774.36 uV | -774.38 uV (DC sweep), -767.8 uV ((dR/R) I_D / g_m) | `tests/pair_check.test` |
| res | longer segments planted in one leg | to the printed digits | the kit's sheet and head resistance | `tests/res_check.test` |
| mirror | one of eight output fingers of cascode_mirror_n_w5_l0p5_x4 left out | -12.475 % | -12.5 % | `tests/mirror_check.test` |
| mirror | one of four reference fingers of cascode_mirror_n_w5_l0p5_x1 left out | +33.363 % | +33.333 % | `tests/mirror_check.test` |
| mirror | 30-sample sigma of cascode_mirror_n_w5_l0p5_x1, written netlist | 1.67 % | 1.58 % (Pelgrom, from the kit's nfet_01v8 matching terms and g_m/I_D) | `tests/mirror_check.test` |
| mim | each half of both split arrays | agrees to 1e-6 | sw_cap_mim_ca (w + dw)(l + dw) per unit, from the kit's files | `tests/mim_check.test` |
| mim | one unit of half A of u14 at 15 um | +1.829215 % | +1.8292 % | `tests/mim_check.test` |
| mim | one unit of half A of u11 left out | -12.5 % | -12.5 % | `tests/mim_check.test` |
| mim | 30-sample sigma of u14 and u11, written netlists | 0.0154 % and 0.0207 % | 0.0166 % and 0.0211 % (sw_mm_cmim / (u + dw) times sqrt(2 / n)) | `tests/mim_check.test` |

The planted tests run at tt on the written netlists, where the kit's `.lib tt` and `signoff`'s tt header agree.

## Mismatch

Each size's mismatch over the kit's models is reported as the sigma at tt (stretch rows, no limit). CI takes 30 samples, which leave a sigma uncertain by about 13 %, so the table also gives 300 samples from `make mc300` on commit b945d44. The split mirror's row comes from `signoff sim signoff/primitives.toml mirror` on commit 3923cfa, with 30 samples and with `--corner tt --samples 300`. Its 30 samples use the same fixed seeds as CI, and both runs give the other four mirror rows exactly as the table has them.

| cell | sigma, 30 samples (CI) | sigma, 300 samples |
| --- | --- | --- |
| diff_pair_w2_f4 | 10.84 mV | 8.58 mV |
| diff_pair_w2_f8_split | 5.60 mV | 5.70 mV |
| diff_pair_w2_f16 | 3.77 mV | 4.07 mV |
| res_array_w2p85_l2_s4_k2 | 1.01 % | 0.91 % |
| res_array_w2p85_l2_s4_k4 | 0.73 % | 0.92 % |
| res_array_w0p35_l8_s4_k2 | 0.66 % | 0.95 % |
| res_array_w5p73_l2_s4_k2 | 0.52 % | 0.63 % |
| cascode_mirror_n_w5_l0p5_x1 | 1.44 % | 1.45 % |
| cascode_mirror_n_w5_l0p5_x4 | 1.78 % | 1.71 % |
| cascode_mirror_n_w5_l1_x4 | 0.56 % | 0.64 % |
| cascode_mirror_p_w4_l1_x2 | 1.44 % | 1.85 % |
| cascode_mirror_n_w5_l0p5_x8_split | 2.54 % | 2.86 % |
| mim_array_u14_r4_c4_split | 0.0091 % | 0.0156 % |
| mim_array_u11_r4_c4_split | 0.0166 % | 0.0198 % |

With 300 samples the pair sigma falls with the square root of the gate area (8.58 mV to 4.07 mV for four times the area), as it should. The 30-sample ratio of 2.9 was sampling noise. The 30-sample figure of mim_array_u14_r4_c4_split in CI, 0.0091 %, is 0.55 of the hand value of 0.0166 %, which a sample of 30 gives by chance only rarely. Its 300-sample figure and our own 30-sample runs with other seeds lie within 20 % of the hand value, so we take the CI figure as an unlucky draw, but the second calculation above was made on the written netlists and not on `signoff`'s samples.

The split mirror has the largest sigma, because its reference is a single finger and its fingers run at 25 uA against 50 uA in the other 5 um x 0.5 um sizes. Scaled from cascode_mirror_n_w5_l0p5_x4 by the finger counts alone, sqrt(1/1 + 1/8) against sqrt(1/2 + 1/8), it would read 2.30 % with 300 samples. If the threshold term were all of the mismatch, the higher g_m / I_D at 25 uA (11.8 against 8.1 per V, from the hand-sizing run's finger curve at tt) would raise that to 3.3 %. The 2.86 % it reads lies between the two. This is a hand estimate, not a test.

## Crossing corners

`signoff/primitives_crossings.toml` runs the four matching benches outside CI at ss with low resistance and capacitance, ff with high, ss_cold, ff_hot and tt, with the pair's input common mode at 1.3, 1.4 and 1.5 V:

```
signoff run signoff/primitives_crossings.toml --only spec
```

On commit b1a16eb the worst pair offset was 0.00176 uV (ff_cold with high RC, 1.3 V) and the worst res spread 0.0095 % (ss_cold with low RC). On commit 4b50529 the worst mirror ratio error was 0.076 % (ff_hot with high RC) and the worst MiM half error 4.5e-8 % (ff_cold with high RC). Nothing failed. The mirror holds no passive device, so its crossing corners read as their plain ones. The configuration has no locked limits of its own, so its lock check is not run.
