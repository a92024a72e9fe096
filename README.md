# hackle-cells

hackle-cells is a set of SKY130 analog layout primitives for designers who need matched devices next to noisy digital logic, and a five-stage limiting amplifier (LA) built only from them, which follows the transimpedance amplifier of an optical receiver. Every primitive is drawn by a Magic Tcl generator that also writes the cell's SPICE netlist from the same parameters, so LVS compares two independent views. The cells are signed off on their extracted netlists at every corner of the specification.

Today the library holds all five primitive families: the common-centroid differential pair, the interdigitated res_high_po load array, the low-voltage cascoded current mirror, the cap_mim_m3_1 array, and the guard rings with the deep n-well enclosure, each at three sizes or more (`doc/primitives.md`). The amplifier was sized by hand first (`sizing/hand_sizing.tcl`, `doc/hand_sizing.md`), and its xschem schematic is drawn from the primitives at the sizes of `layout/sizes/limiting_amp.tcl` (`doc/limiting_amp.md`). Every primitive netlist carries its fingers' drawn junction areas, so the schematic simulates the junctions. The ac bench measures the schematic at every corner and at 30 mismatch samples, and the parts view (the same block with every primitive replaced by its own RC extraction) at every corner as a forecast. The startup bench ramps the supply at every corner and checks that the block reaches its operating point. Its layout follows. Everything that is not built or not met yet is listed in `signoff/pending`.

## Getting started

On a fresh machine of the project's kind, two commands do all of the set-up:

```
make          # every layout and netlist into build/
make test     # the tcltest suite and signoff run on the configurations, two at a time
```

`make -j2` builds cells in parallel, each in its own run folder under `build/run/`. It also draws every primitive cell that the amplifier's size table names, netlists the amplifier's schematic with xschem into `build/spice/limiting_amp.spice`, and writes the parts view into `build/spice/limiting_amp_parts.spice` from `signoff extract` of those cells. CI runs `.ci/run`, which installs what a fresh machine may lack and then runs the two commands above. Between them, `tclsh tests/built.tcl` must find both netlists of the amplifier and a GDS for every cell of `signoff/primitives.toml` and of the amplifier's size table, and the cells of `signoff/limiting_amp_cells.toml` must be exactly those of the size table, or CI fails.

`make test` runs five items, two at a time (`TEST_JOBS=2`), each in its own run folders: the tcltest suite (`tclsh tests/all.tcl`) and `signoff run` on four configurations. Make prints each item's output whole when the item ends, then one line per item with its exit status and time, and fails if any item failed.

| configuration | what it judges |
| --- | --- |
| `signoff/primitives.toml` | every primitive at three sizes or more: DRC, LVS, extraction, the matching rows and the primitive faults |
| `signoff/limiting_amp_cells.toml` | DRC, LVS and extraction of the amplifier's own cells (`--only drc,lvs,pex`, because its rows are judged on the block) |
| `signoff/limiting_amp.toml` | the amplifier's rows on its schematic, the junction view, and its faults |
| `signoff/limiting_amp_parts.toml` | a forecast on the parts view: the ac bench at every corner without mismatch samples, with the block's ac figures as stretch rows, until the block's own extraction replaces it |

`signoff` fails a configuration whose rows are all stretch rows ("no binding row is measured by a bench"), so the parts view's run ends `SIGNOFF OPEN` on a `tool:` row of `signoff/pending`. Its stretch rows are still run at every corner and printed as notes of the spec check.

## Tools

| tool | version on this machine | used for |
| --- | --- | --- |
| Magic | 8.3.629 | layout generators, extraction, DRC |
| Netgen | 1.5.321 | LVS |
| xschem | 3.4.7 | schematics and testbenches |
| ngspice | 45 | benches, with `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` |
| KLayout | 0.30.8 | the kit's DRC deck |
| Tcl | 8.6.16 | generators, post scripts and the tcltest suite |
| signoff | 1.6c | sign-off of DRC, LVS, extraction and the specification |

The kit is sky130A under `$PDK_ROOT`. `signoff` is required. It judges DRC, LVS, extraction, the specification rows and the planted faults, and its last line is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`, and anything else is a failure.

## Layout of the repository

| folder | contents |
| --- | --- |
| `layout/` | one Magic Tcl generator per primitive, `common.tcl`, the finger-width table, the size lists and the amplifier's size table |
| `schematic/` | xschem schematics and symbols of the amplifier, its xschemrc and the netlisting script |
| `benches/` | ngspice decks and their Tcl post scripts |
| `sizing/` | the finger-width sweep, and the hand sizing of the amplifier with its comparison decks |
| `signoff/` | configurations, the limits copied from the locked specification, the pending list |
| `doc/` | design notes, the design review table and short reports |
| `tests/` | the tcltest suite, `cases/`, `fixtures/` and `faults/` |

## Running a generator

Each generator runs in Magic's batch mode and takes its parameters after `--`:

```
magic -dnull -noconsole -norcfile layout/diff_pair.tcl -- kit sky130A cell diff_pair_w2_f4 \
    out build w 2 l 0.15 fingers 4 dummies 1 source shared
```

It writes `build/gds/CELL.gds` and `build/spice/CELL.spice`. The kit name is checked before any technology is loaded, and a generator exits 1 on any error, including a kit other than sky130A or a parameter that is out of range or not in the finger-width table. Magic's batch mode would otherwise exit 0 after a Tcl error.

## Hand sizing

The amplifier's sizes live once, in `layout/sizes/limiting_amp.tcl`. The hand-sizing script reads them, runs its comparison decks and the five-stage cut at every corner, and prints Markdown tables:

```
tclsh sizing/hand_sizing.tcl -report build/hand/report.md
```

It takes about four minutes and exits non-zero only when a check cannot run. Besides the five-stage cut with and without the wiring budget, it prints each stage's gain-bandwidth product by hand, on the stage alone and in the cut. A hand value that disagrees with ngspice, or a line past its bound, is printed as a miss. The same comparisons run as tests in `make test`, and the misses that stand are listed in `tests/misses.txt`, one a line with the figure and the bound that each failed by. The runner prints each listed case's figure of the current run beside the listed one, and it fails on a listed case that passes, a listed name without a test, a test name used twice and a garbled list.

## The amplifier's schematic

Each instance of the schematic takes its primitive cell from the size table through `tcleval()`, so a patch of `layout/sizes/limiting_amp.tcl` moves the schematic and, later, the layout together. The stage sizes are passed down from each stage instance of the top schematic.

```
make build/spice/limiting_amp.spice     # draws the cells, runs xschem, appends the cells' netlists
signoff sim signoff/limiting_amp.toml ac --corner tt
```

`schematic/netlist.tcl` fails when xschem reports an error, a symbol is missing, a `tcleval()` failed, a call has the wrong node count, or the block holds anything but subcircuit calls, so no ideal element can stay in it. `signoff/limiting_amp_crossings.toml` runs the ac bench at the crossing corners and at both ends of the input common mode, outside CI (`signoff run signoff/limiting_amp_crossings.toml --only spec`).

