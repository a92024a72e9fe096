# CI time

A whole `.ci/run` is timed on two cores at each landing that changes what CI runs (design review R6). The run is made in a fresh clone of main with a copy of the shared folder beside it, as `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run`, on a machine with 8 cores of which the run may use two.

| landing | commit | wall time | CPU time (user + sys) | result |
| --- | --- | --- | --- | --- |
| diff pair and res array signed off | b1a16eb | 56 s | 87 s | exit 0, primitives and limiting_amp both SIGNOFF OPEN |
| the same, last commit of the landing, run with HOME empty and no standard input | 4bf8fdf | 53 s | 81 s | exit 0, primitives and limiting_amp both SIGNOFF OPEN |
| the same after the test helpers were shared | 16b032c | 50 s | 77 s | exit 0, primitives and limiting_amp both SIGNOFF OPEN |
| all five primitive families, before the mirror margin test | b945d44 | 205 s | 300 s | exit 0, primitives SIGNOFF PASS, limiting_amp SIGNOFF OPEN |
| all five primitive families, shared folder read-only | bb9d48c | 231 s | 344 s | exit 0, primitives SIGNOFF PASS, limiting_amp SIGNOFF OPEN |
| the same after comment and wording changes | 2698ef6 | 249 s | 351 s | exit 0, primitives SIGNOFF PASS, limiting_amp SIGNOFF OPEN |
| the MiM outline in one procedure, last code commit of the landing | 39d2efc | 222 s | 317 s | exit 0, primitives SIGNOFF PASS, limiting_amp SIGNOFF OPEN |
| hand sizing of the amplifier | e2a6340 | 343 s | 427 s | exit 0, primitives SIGNOFF PASS, limiting_amp SIGNOFF OPEN |
| the same with one run of the cut a corner, last code commit of the landing | 49af011 | 346 s | 432 s | exit 0, primitives SIGNOFF PASS, limiting_amp SIGNOFF OPEN |
| the amplifier's schematic and ac bench, first run | 3923cfa | 698 s | 1011 s | exit 0, primitives SIGNOFF PASS, limiting_amp SIGNOFF OPEN |
| the same with the stage-1 load at 1.95 um | 133a1cc | 798 s | 1141 s | exit 0, primitives SIGNOFF PASS, limiting_amp SIGNOFF OPEN |
| the same with the loop-leak test | f289382 | 754 s | 1092 s | exit 0, primitives SIGNOFF PASS, limiting_amp SIGNOFF OPEN |
| one reader of the size table and of the sweep files, last code commit of the landing | 3ed0df8 | 767 s | 1090 s | exit 0, primitives SIGNOFF PASS, limiting_amp SIGNOFF OPEN |
| bias start-up, startup bench, generators without DRC, `make` then `make test` | aa167d9 | 1033 s | 1516 s | exit 0, primitives SIGNOFF PASS, limiting_amp SIGNOFF OPEN |
| the same with the second calculation's sources trimmed, last code commit of the landing | a752edd | 784 s | 1114 s | exit 0, primitives SIGNOFF PASS, limiting_amp SIGNOFF OPEN |
| junction areas, the parts view, the ac bench in two decks with KLU, last code commit of the landing | ff1d6c4 | 1673 s | 2823 s | exit 0, primitives SIGNOFF PASS, limiting_amp_cells SIGNOFF PARTIAL (drc, lvs and pex only, all passed), limiting_amp and limiting_amp_parts SIGNOFF OPEN |
| the stage table re-sized on the junction view, gain-bandwidth per stage, the noise deck on the ac deck's operating point, last code commit of the landing | 4a2690a | 2230 s | 3659 s | exit 0, primitives SIGNOFF PASS, limiting_amp_cells SIGNOFF PARTIAL (drc, lvs and pex only, all passed), limiting_amp and limiting_amp_parts SIGNOFF OPEN |
| the misses list with figures, the parts view as a forecast without mismatch samples, second calculations at one corner each, `make test` two items at a time, on a machine shared with other runs | c15f498 | 1643 s | not taken | exit 0, primitives SIGNOFF PASS, limiting_amp_cells SIGNOFF PARTIAL (drc, lvs and pex only, all passed), limiting_amp and limiting_amp_parts SIGNOFF OPEN |
| the same with the ac decks going to source stepping at once and the loop decks at three corners | 10d109a | 1419 s | 2745 s | the same |
| the same with one reader of the sizing scripts' options; 99f12b5 is the last code commit of the landing and e94d876 adds only these notes | e94d876 | 1326 s | 2577 s | the same |
| the pending list's bandwidth and PSRR reasons with the parts view's figures (documents and one row's `about` text only, no code change since 99f12b5), on another machine of the same kind | 84e05b6 | 2444 s | not taken | the same |
| the same again on the same machine; cdf9c38 adds only the row above to these notes | cdf9c38 | 2496 s | 4780 s | the same |

In the run on 16b032c the tcltest suite took 19 s and `signoff run signoff/primitives.toml` about 30 s, of which the 30 mismatch samples of the pair and res benches and the two planted faults were the largest parts. In the run on bb9d48c the 24 primitive cells were built first, and the tcltest suite then took 103 s, because the mirror and mim second calculations run 30 mismatch samples each and the mirror check runs five corners. In `signoff run signoff/primitives.toml` the spec rows took 76 s and the five planted faults 35 s. The budget is 60 minutes on two cores.

With the amplifier's schematic (run on 133a1cc) the 35 primitive cells of the amplifier are drawn as well, and the tcltest suite takes about 5 minutes of it, of which `tests/block_check.test` runs the ac deck on the block five times. `signoff run signoff/limiting_amp.toml` runs the ac bench at seven corners and 30 mismatch samples (174 s of its spec check) and the `tail_width_gain` fault at seven corners (54 s).

From aa167d9 on, `.ci/run` runs `make` and `make test` as the README gives them, so the cells are drawn one at a time, which took about 30 s of the run. The tcltest suite took 448 s, of which `tests/startup_check.test` runs the startup bench and its own ramp deck on the block and on a copy without the kick. `signoff run signoff/primitives.toml` took about 215 s. In `signoff run signoff/limiting_amp.toml` the spec check took 314 s, with the startup bench at seven corners beside the ac bench's seven corners and 30 mismatch samples, and the two faults (`tail_width_gain` and `startup_removed`, each at seven corners) took 121 s.

From ff1d6c4 on, `make` also extracts the amplifier's 36 cells and writes the parts view, and `make test` runs four configurations. In that run the tcltest suite took 428 s (`tests/parts_check.test` runs the ac deck once on each view), `signoff run signoff/limiting_amp.toml` took 174 s for its spec check and 143 s for its two faults, and `signoff run signoff/limiting_amp_parts.toml` took 749 s for its spec check, the ac bench at seven corners and the PSRR deck at 30 mismatch samples on the RC netlist. The run on 59b4f10 before it failed in the tcltest suite, because the hand-sizing probe decks took `gminsteps=10` with the bench's circuit lines and read ngspice's "spice3 gmin stepping failed" warning as a failed run, so the option moved into the decks' control sections.

In the run on 4a2690a the amplifier has 39 cells, three more than before because C_S is now a split array and every stage has neutralising arrays. The tcltest suite took 701 s, with `tests/hand_gbw.test` running the cut and its one-stage deck at ss_hot. `signoff run signoff/limiting_amp.toml` took 200 s for its spec check and 125 s for its two faults, and `signoff run signoff/limiting_amp_parts.toml` took 974 s for its spec check, against 749 s at ff1d6c4. The parts netlist now carries ten more MiM arrays with their dummy rings, and the noise deck solves one more operating point. The run does not split the 225 s between the two. A run on 5871a99, made while other jobs used the machine's other cores, took 2369 s and failed three tcltest cases that 345b055 mends.

From c15f498 on, `make test` runs its five items two at a time, each in its own run folders, and prints each item's exit status and wall time. The items share the two cores, so an item's time is longer than it would be alone, and the run ends with the last item.

| item of `make test` | c15f498, shared machine (s) | 10d109a (s) | e94d876 (s) | 84e05b6, another machine (s) | cdf9c38, the same machine (s) |
| --- | --- | --- | --- | --- | --- |
| `signoff run signoff/limiting_amp_parts.toml` | 927 | 731 | 617 | 1067 | 1120 |
| `tclsh tests/all.tcl` | 1027 | 864 | 904 | 1721 | 1628 |
| `signoff run signoff/limiting_amp.toml` | 646 | 615 | 650 | 1251 | 1268 |
| `signoff run signoff/primitives.toml` | 235 | 244 | 230 | 307 | 354 |
| `signoff run signoff/limiting_amp_cells.toml --only drc,lvs,pex` | 92 | 78 | 85 | 129 | 144 |
| `make` and `tests/built.tcl` before them | about 70 | about 73 | about 75 | not taken | not taken |

Make started the parts view and the tcltest suite first, then the block's configuration when the parts view ended and the primitives when the suite ended, so at e94d876 the parts view and the block ran one after the other on one slot (1,267 s) and the other three items on the other (1,219 s). In the parts view's run the spec check took 616 s, the ac bench at seven corners on the RC netlist, now without the 30 PSRR samples. In the block's run the spec check took 396 s and its two faults 253 s, and in the primitives' run the spec rows took 134 s and the five faults 94 s, each beside the other item on the second core. The whole run takes 1,326 s, 22 minutes, which leaves 38 minutes of the hour for the block's layout and its extracted benches.

The run on 84e05b6 runs the same code as e94d876 on another machine of the same kind, and every item took 1.3 to 1.9 times as long (2,444 s in all, 41 minutes). No other job of this project ran on the machine during it, and vmstat showed no stolen time after it. The run on cdf9c38 repeated it on the same machine in 2,496 s with 4,780 s of CPU time against 2,577 s at e94d876, so the same work took nearly twice the CPU seconds, not only twice the wall time. The code did not change, so the machine's speed moves a whole run by nearly a factor of 2, and the 60-minute budget holds 19 minutes on such a machine, not 38.

The cuts against 4a2690a were these. The parts view is a forecast of stretch rows at seven corners and no longer runs the 30 PSRR samples. `tests/block_check.test` and `tests/parts_check.test` run the block at one corner per comparison and take only the bench's differential sweep where a comparison reads the gain, bandwidth or peaking alone (102 s to 55 s and 93 s to 28 s, alone on a loaded machine). `tests/hand_loop.test` runs the loop deck at the three corners where its bounds bind. The ac decks set `gminsteps=0`, so each operating point goes to source stepping at once. On the parts view every form of gmin stepping failed before source stepping found the point, and one operating point at tt took 4.7 s in place of 9.4 s, with the same supply current at all seven corners on both views and at every crossing.

### Bench times per run

Each time is one ngspice run of a deck, one thread, read from the run folders' file times of `signoff run signoff/limiting_amp.toml` and `signoff run signoff/limiting_amp_parts.toml` at 6e7ca48, on a machine shared by other runs, so they are upper figures. The junction view is the schematic with its junctions, and the parts view the RC netlist of `make`.

| deck | what it runs | junction view | parts view |
| --- | --- | --- | --- |
| `benches/ac.sp` | KLU: operating point, four AC analyses (284 points) | 6 to 8 s | 36 to 54 s |
| `benches/ac_noise.sp` | sparse solver: `.noise` at 10 points a decade | 2 to 4 s | 27 to 100 s (the cold corners are slowest) |
| `benches/ac_psrr.sp` | KLU: two AC analyses of 101 points, at a mismatch sample | 3.9 s mean | 18 to 27 s, 22.9 s mean |
| `benches/margin.sp` | operating point | 3 s | not run |
| `benches/startup.sp` | operating point and two ramps | 17.7 s mean, 19 s most | not run |

Every AC analysis solves its own operating point, and on the parts view that dominates. With ngspice's default dynamic gmin stepping the parts view's operating point took about 2,250 iterations and 22 s at tt, and with `gminsteps=10` in the decks 645 iterations and 5 s, to the same supply current at all seven corners. Before that change the ac deck took 148 to 267 s a corner on the parts view, the noise deck 98 to 242 s and the PSRR deck 65 s on the mean.

A transient costs about 3.4 s per simulated ns on the parts view and 0.57 s on the junction view, after the operating point (7.0 s and 0.9 s). This is one run at tt of `tran 10p 3n` with a 10 mVpp differential sine at 625 MHz, KLU and `gminsteps=10`, outside `signoff`. The ns between 1 ns and 3 ns cost 2.8 s and 0.48 s.
