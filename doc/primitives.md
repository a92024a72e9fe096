# Primitives

The gain stages of the limiting amplifier are built from two cells: a common-centroid nfet_01v8 pair and an interdigitated res_high_po load array. Both are drawn by Magic generators in `layout/`, which place the kit's own device drawings and draw all wiring, dummies and the substrate ring themselves. Each generator writes the cell's netlist from its parameters in a separate procedure, so LVS compares two independent views.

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

## Matching benches

The `pair` bench biases every pair at the amplifier's current density (12.5 uA per um of width) with ideal loads that drop 0.4 V, at an input common mode of 1.4 V. A servo drives the differential input until the drains balance, and the input difference is the systematic offset. The split-source pair runs from two half-tails with 150 Ohm between its sources (D of about 1.2). The `res` bench forces a current through every leg and compares the legs of each size. Both run on the extracted netlists with wiring resistance (`parasitics = "rc"`), and their post scripts print the worst size.

The figures below come from `signoff run signoff/primitives.toml` in the CI run recorded in `doc/ci_time.md` (commit b1a16eb).

| corner | pair offset, worst size (uV) | res leg spread, worst size (%) |
| --- | --- | --- |
| tt | 0.00087 | 0.0081 |
| tt_cold | 0.00164 | 0.0082 |
| tt_hot | 0.00172 | 0.0078 |
| ss_cold | 0.00168 | 0.0073 |
| ss_hot | 0.00175 | 0.0069 |
| ff_cold | 0.00164 | 0.0095 |
| ff_hot | 0.00169 | 0.0089 |

The pair reads at the solver's resolution because its wiring is symmetric. The source wiring drops 0.3 to 3 mV, but equally on both sides. The worst res array is the four-leg one. The pair bench was checked once against a planted 1 % load imbalance on diff_pair_w2_f4 (`tests/pair_check.test`): the servo gave -774.36 uV, a DC sweep -774.38 uV and the estimate (dR/R) I_D / g_m -767.8 uV. The res bench was checked against the kit's sheet and head resistance with longer segments planted in one leg (`tests/res_check.test`), and agreed to the printed digits.

Each size's mismatch over the kit's models is reported as the sigma at tt (stretch rows, no limit). CI takes 30 samples, which leave a sigma uncertain by about 13 %, so the table also gives 300 samples from `make mc300` on commit aff8d00.

| cell | sigma, 30 samples (CI) | sigma, 300 samples |
| --- | --- | --- |
| diff_pair_w2_f4 | 10.84 mV | 8.58 mV |
| diff_pair_w2_f8_split | 5.60 mV | 5.70 mV |
| diff_pair_w2_f16 | 3.77 mV | 4.07 mV |
| res_array_w2p85_l2_s4_k2 | 1.01 % | 0.91 % |
| res_array_w2p85_l2_s4_k4 | 0.73 % | 0.92 % |
| res_array_w0p35_l8_s4_k2 | 0.66 % | 0.95 % |
| res_array_w5p73_l2_s4_k2 | 0.52 % | 0.63 % |

With 300 samples the pair sigma falls with the square root of the gate area (8.58 mV to 4.07 mV for four times the area), as it should. The 30-sample ratio of 2.9 was sampling noise.

## Crossing corners

`signoff/primitives_crossings.toml` runs both benches outside CI at ss with low resistance and capacitance, ff with high, ss_cold, ff_hot and tt, with the pair's input common mode at 1.3, 1.4 and 1.5 V:

```
signoff run signoff/primitives_crossings.toml --only spec
```

On commit b1a16eb the worst pair offset was 0.00176 uV (ff_cold with high RC, 1.3 V) and the worst res spread 0.0095 % (ss_cold with low RC). Nothing failed. The configuration has no locked limits of its own, so its lock check is not run.
