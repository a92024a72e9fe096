Design review
=============

This table follows every finding of the plan's design review (R1 to R10), the
cases of the second review of the plan (S1 to S3), the findings of the
review of the loop change (L1 to L7), of the review of the layout and
start-up plan (P1 to P9) and of the review of the parasitics change (Q1 to
Q7), and two faults found by running the landed work as a new user would
(W1 and W2). Each row gives the case that fails, how serious it is, the fix,
and the test or run that covers it. The limiting amplifier's schematic with
its junctions, its parts view and its ac, margin and startup benches are
built. Its layout and the offset,
settling, ampm and eye benches are not, so a row whose test needs one of
them says so, and that part stands open in ``signoff/pending``.

The block's figures in the R, S and L rows come from ``signoff run
signoff/limiting_amp.toml`` in the CI run of 133a1cc on the schematic, and
those of the P and W rows from the runs that ``doc/limiting_amp.md`` names
under "Start-up". The hand-sizing figures come from ``tclsh
sizing/hand_sizing.tcl`` as ``doc/hand_sizing.md`` names it.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - R1
     - A 0.8 V load drop in stages 1 to 4 leaves the half-tails 0.07 V at
       ss_cold with high resistance, against the 0.4 V that a low-voltage
       cascode needs, so stage 2 runs at 141 uA per side instead of 200 uA.
     - serious
     - Every stage input stays at or above 1.35 V at the slow corners with
       high resistance, so the nominal drop is at most 0.4 V. Tails are
       low-voltage cascodes.
     - The hand-sizing headroom line (``tests/hand_sizing.test``, the cut at
       all seven corners): every tail keeps at least 41 mV of V_DS - V_DSAT,
       and every stage output stays at or above 1.35 V at ss_cold. At ss_hot
       the outputs sit at 1.32 to 1.35 V, a listed miss
       (``cut-headroom-ss_hot``), because res_high_po reads about 18 % high
       there while the constant-g_m current stays near its tt value.
       ``ac.tail_margin_mv`` is printed at every corner as a reported row:
       at least 40.1 mV on the schematic (ss_cold, the feedback tail's
       mirror). At the crossing of slow transistors with low resistance,
       hot, it falls to 2.6 mV on the same tail's cascode, still positive
       (``signoff/limiting_amp_crossings.toml``, outside CI). The stage-1
       load was shortened to 1.95 um a segment, so every stage output now
       stays at or above 1.35 V at ss_hot too (1.354 V in the cut).
   * - R2
     - With a fixed reference current the per-stage gain spreads 1.68 times
       between ss_cold and ff_hot, so a sweep gave 40.4 dB at ff_hot and
       721 MHz at ss_cold. Gain and bandwidth fail at opposite corners.
     - serious
     - Tails come from a constant-g_m bias on a res_high_po resistor, stages
       are sized at ff_hot first with D at most 1.5, and the nominal tail
       total is about 3.5 mA.
     - The gain, bandwidth and supply-current rows on the block's schematic
       at all seven corners, on the junction view with the re-sized table:
       at least 43.83 dB (ff_hot) and 1435 MHz (ff_hot), at most 4.96 mA
       (ff_hot). The gain spreads 1.7 dB over the corners. The rows stay open for the layout
       (``limiting_amp:spec:gain``, ``bandwidth``, ``supply_current``). Not
       built yet: the settling bench's start-up
       (``unbuilt:settling_bench``).
   * - R3
     - The tabled stage 1 alone gave 341 uV of noise at ff_hot for a 0.72 GHz
       cascade. Split half-tails carried 46 % of the noise power and R_S 21 %.
     - serious
     - Stage 1 keeps D at 1.2 or below and uses long-channel, low-g_m
       half-tails.
     - The stage-1 noise line against ``.noise`` on stage 1 at tt, ss_cold
       and ff_hot (``tests/hand_noise.test``): the total agrees within 2 %
       and every part's share within 15 %. Stage 1 gives at most 222 uVrms,
       flicker included, with D = 1.18 to 1.19 and the half-tails at 4 to
       5 % of the noise power. The noise row on the block's schematic reads
       at most 237 uVrms (ss_hot) at the seven corners, against 400, and
       ``tests/block_check.test`` sets it beside the stage-1 line at tt
       (200.0 against 177.0 uVrms, a power ratio of 1.28 inside its band of
       0.9 to 1.5, which allows for the later stages and the feedback pair).
       It stays open for the layout
       (``limiting_amp:spec:noise``).
   * - R4
     - A quarter tail width in stage 3, and one stage-1 load at 80 %, may
       leave every row met, and a missed fault had no pending row, so CI
       would turn red with no honest way to list the miss.
     - serious
     - The locked pending list holds a row for each of ``tail_width_gain``,
       ``tail_width_swing`` and ``load_80_psrr``. The design is not weakened.
       The ac bench prints the loop's filtered differential voltage.
     - The ``[[fault]]`` entries of ``signoff/limiting_amp.toml``.
       ``tail_width_gain`` runs in CI and is caught by ``spec:gain`` on the
       schematic at all seven corners (37.9 to 39.5 dB against 40 dB). Not
       built yet: ``tail_width_swing`` (``unbuilt:fault_tail_width``) and
       ``load_80_psrr`` (``unbuilt:fault_load_80``). The
       ``limiting_amp:faults:*`` rows are left out of the project's pending
       list while nothing fails under them, because ``signoff`` fails a row
       under which nothing fails.
   * - R5
     - Magic 8.3.629 in batch mode exits 0 after an uncaught Tcl error, and
       with a missing rc file it loads the ``minimum`` technology, so a
       generator that refuses ``nokit`` looked like a success.
     - serious
     - Every generator runs without an rc file, checks the kit before loading
       any technology, checks the loaded technology's name afterwards, runs
       its body inside ``catch`` (``hc::run`` in ``layout/common.tcl``) and
       leaves with ``exit 1`` on any error.
     - ``tests/kit.test``: ``nokit`` for the diff pair and res array
       generators, a missing kit, a finger width outside the table, a width
       that is not a number, an odd finger count, an unknown source mode, an
       unknown parameter, a res_high_po width the kit lacks and a garbled
       segment count all exit non-zero with the reason in the message.
       ``tests/cascode_mirror.test``, ``tests/mim_array.test`` and
       ``tests/guard_ring.test`` do the same for the other three generators,
       with their own garbled and out-of-range parameters. The ``nokit``
       fault of ``signoff/primitives.toml`` plants a loader that ignores the
       kit and must make ``tests/kit.test`` fail. Built.
   * - R6
     - Eight benches at seven corners, mismatch rows and faults were planned
       at about 137 minutes on two cores.
     - serious
     - Five benches, a DC-only offset bench for mismatch, settling once per
       corner, a 10 ps step from the closed-loop operating point.
     - A whole CI run timed on two cores at the first landing of the
       primitives and again at the first landing of the block's schematic
       and ac bench, recorded in ``doc/ci_time.md`` (799 s at 133a1cc), and
       at every landing that changes what CI runs (1,326 s at e94d876, with
       each item of ``make test``). The ampm, eye, offset and settling
       benches are not built yet.
   * - R7
     - If any local tap reaches VSS by its own metal, deleting the inner
       guard ring leaves the p-well on VSS and LVS stays clean.
     - moderate
     - Devices are drawn with ``guard 0``, local taps are wired only to the
       ring's metal, and the VSS label sits on the ring.
     - At the primitive level this is built. ``layout/guard_ring.tcl`` draws
       its devices with ``guard 0`` and straps every local tap to the ring
       metal only. The ``inner_ring_deleted`` fault of
       ``signoff/primitives.toml`` removes the inner ring and must fail LVS of
       the enclosure whose nfet needs a local tap, and
       ``inner_ring_deleted_drc`` must fail ``signoff``'s DRC of the
       enclosure without one (LU.2.1). The generators run no DRC of their
       own (P4). Both faults are caught, and the clean enclosures pass
       ``signoff``'s DRC. The block's
       ``guard_ring_deleted`` fault is not built yet
       (``unbuilt:fault_guard_ring``).
   * - R8
     - A PRBS7 source that holds +5 mV at t = 0 is stored by the loop as
       offset, which moves the crossings by about 140 ps in opposite
       directions.
     - moderate
     - Every data source starts at zero differential input and begins its
       pattern after the loop has settled.
     - The eye and ampm benches print the loop filter voltage at the start of
       the measured window. Not built yet (``unbuilt:eye_bench``,
       ``unbuilt:ampm_bench``).
   * - R9
     - The TIA's photocurrent offset I_avg R_F can be half its swing, while a
       feedback pair at r = 0.1 gives the LA loop only 13 to 20 mV of range.
     - moderate
     - The TIA removes the average photocurrent at its input with a
       DC-restore current driven by a low-pass of its outputs.
     - A receiver-bench case at the largest photocurrent that prints the LA's
       residual output offset. Not built yet (``unbuilt:tia``,
       ``unbuilt:receiver_bench``).
   * - R10
     - The feedback pair was compared with g_m1 instead of G_m1 = g_m1 / D, so
       its own 3.35 mV sigma gave 3.6 mV at 3 sigma and the loop needed a
       43 us filter.
     - moderate
     - r = g_mf / G_m1 stays between 0.05 and 0.15 at every corner, the loop
       gain is at least 14 at ff_hot, RC is about 9 us at the low-R, low-C
       corner, and the filters' 8,900 um2 is in the area budget.
     - The loop line of the hand-sizing report prints r and the loop gain at
       every corner against the closed-loop operating point: r = 0.106 to
       0.115, loop gain at least 116.7 (ss_cold). ``tests/hand_loop.test``
       holds r at ss_hot and ss_cold, where its two ends bind, and the loop
       gain at ss_cold. The offset and area rows
       are not built yet (``unbuilt:offset_bench``,
       ``limiting_amp:spec:*``).

Cases of the second review
--------------------------

These cases were found by reading the plan, and nothing was simulated for
them. Each held for the plan as written. The parts they concern are not built
yet, so each rule is written into the description of the part's pending row,
where it will be built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - S1
     - With data running, the output limits and its mean moves only through
       pulse width, so the loop gain of 14 falls to about 1.2. A 3-sigma part
       with 16.5 mV of forward offset then settles near 7.5 mV, about 11 %UI
       of duty-cycle distortion. The eye and ampm benches run without
       mismatch and from the no-signal loop state, so they pass.
     - serious
     - The loop is now a Miller integrator: R_F into a sense pair of gain
       A_s with C_F from each drain to its own gate, ahead of the feedback
       pair, so the integrator's gain keeps the correction while the output
       limits. An eye case with 16.5 mV of planted input offset and the loop
       preset to its steady state under running data judges it.
     - The integrator is built in the schematic (``schematic/la_loop.sch``),
       and the ac bench runs with the loop closed at every corner. The eye
       case is not built yet, and the rule stands in the
       ``unbuilt:eye_bench`` row.
   * - S2
     - A start-up resistor that is too weak leaves the constant-g_m cell at
       zero current. Both outputs sit at 1.8 V, the output offset is 0 V
       throughout, and ``settling.settle_us`` reads as an immediate settle,
       while every other bench starts from a DC operating point in the
       running state.
     - serious
     - At the end of the ramp the supply current must match the
       operating-point value within a few per cent, or the bench fails. A
       10 mV input offset gives settling a non-zero final value.
     - The current rule is built in the startup bench, whose gating
       ``startup`` row holds the supply current 40 us after ramps of 1 us and
       100 us at 0.95 of the operating point or more at every corner (W1).
       The settling bench with its 10 mV input offset is not built yet, and
       its rules stand in the ``unbuilt:settling_bench`` row.
   * - S3
     - With the feedback pair's drains swapped the loop is positive, and its
       balanced state is still a DC solution. There +10 mV of input offset
       leaves -0.77 mV against +0.67 mV for a correct loop, so the output
       offset falls for both polarities and ``offset.loop_sign`` prints 1.
       On silicon the loop rails in about 0.7 us.
     - serious
     - The residual output offset must also have the sign of the applied
       input offset, and a transient of at least 10 us at +10 mV and -10 mV
       must not rail.
     - Not built yet. The rule stands in the ``unbuilt:offset_bench`` row.

Review of the loop change
-------------------------

The Miller-integrator loop that answers S1 changed the architecture, and the
plan's design review ("Review of the loop change") lists seven more findings
for it, worked there with a behavioural model and SKY130 device runs. Each
row below names the test or run that covers it on the block's schematic, or
the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - L1
     - The kit's ``.lib`` sections ss and ff keep nominal resistance and
       capacitance, so an own deck that loads ``.lib ss`` sizes headroom and
       bandwidth against nominal resistors (a 0.35 x 35 um res_high_po reads
       34.63 kOhm under ss against 35.79 kOhm at tt).
     - serious for own decks
     - Every own deck that runs a corner loads the files of the header of a
       ``run.sp`` that ``signoff`` writes. ``signoff`` itself loads the
       res and cap files in its corner runs.
     - ``sizing/spice.tcl`` writes the header of signoff's ``run.sp``.
       ``tests/hand_sizing.test`` compares its include lines with a fresh
       ``signoff sim`` run at ss_cold and ff_hot, and prints one stage-1 load
       from our own deck beside the value from ``signoff sim`` (1251.8 Ohm at
       ss_cold, 1016.1 Ohm at ff_hot, equal to the printed digit), and fails
       above 1 %. The ac bench's own decks in ``tests/block_check.test`` use
       the same header.
   * - L2
     - The sense drains must sit near 1.2 to 1.28 V for the feedback pair
       and its tail, so with resistor loads A_s is at most 11.8 at ff_hot,
       not 20.
     - moderate
     - A_s is budgeted at about 10.
     - The hand-sizing loop line prints A_s at every corner, and
       ``tests/hand_loop.test`` compares it with the closed loop at ss_cold,
       ss_hot and ff_cold. With the feedback tail's headroom kept
       positive A_s is 6.2 (ss_cold) to 8.6 (ff_hot), below the plan's 10, so
       r A_s is 0.71 to 0.97.
   * - L3
     - The limited PRBS7 output has a mean of V_L / 127, which the loop
       removes by shifting each edge by about T_bit / 128, and the
       sense-pair offset adds to it. With -16.5 mV of forward offset and
       10 mV of sense offset the model gave 5.9 %UI.
     - moderate
     - The full crossing-shift formula, and a sense pair sized for 3 to 4 mV
       at 3 sigma.
     - The eye bench's 16.5 mV case with a sense offset of the sign that
       adds to the pattern term. Not built yet (``unbuilt:eye_bench``).
   * - L4
     - Above g_ms / (2 pi C_F) each sense device is diode-connected through
       C_F, and the leak through R_F reaches the feedback pair with positive
       sign. At A = 250 and r = 0.15 the bandwidth fell to 761 MHz.
     - moderate
     - About 2 pF of MiM from each sense drain to VSS.
     - The ac bench's bandwidth and peaking with the loop closed, at every
       corner: at least 1145 MHz (ss_hot) and at most 0.32 dB of peaking
       on the schematic. ``tests/block_check.test`` holds both sense gates
       to ground in a copy of the netlist at ss_hot, where the gain is
       largest, and the 100 MHz gain moves by 0.001 dB, against the 0.5 dB
       target.
   * - L5
     - The low corner was sized from the tt loop gain. At low R and C, cold,
       with r up to 0.15 and A up to 250, it reaches 2 to 3.6 MHz, which
       raised the jitter from 11.7 to 19.9 ps peak to peak at 10 mVpp.
     - moderate
     - R_F C_F (1 + A_s) of about 80 us at nominal, sized where the low
       corner is highest.
     - The hand-sizing low-corner line at every corner, against the closed
       loop's own low corner: at most 0.49 MHz (ff_cold), the corner that
       ``tests/hand_loop.test`` holds. ``tests/block_check.test`` sets the
       ac bench's ``low_corner_mhz`` beside the hand line at tt (0.3074
       against 0.3152 MHz, 10 % allowed). The ac bench prints ``low_corner_mhz`` at every corner as a
       reported row bounded at 1 MHz: at most 0.441 MHz (ff_cold) on the
       schematic, and 0.437 MHz at the crossings.
   * - L6
     - The feedback pair's 70 uA drops 45 to 58 mV more across the stage-1
       loads, 11 % of the 0.4 V budget, and was missing from the headroom.
     - moderate
     - The feedback current is counted in the stage-1 drop and gain lines.
     - The hand-sizing headroom and gain lines include the feedback pair
       (``sizing/budget.tcl``, and the cut with the loop closed). It adds 36
       to 52 mV to the stage-1 drop. The schematic carries it too, and the ac
       bench reports the stage-1 output common mode at every corner.
   * - L7
     - The 80 % load fault's offset was doubled. It is 80 mV at the stage-1
       output and about 27 mV at the input, against a loop range of about
       19 mV.
     - moderate
     - The numbers are corrected, and the range is recorded against 27 mV.
     - The ``load_80_psrr`` fault with ``ac.loop_vdiff_mv`` printed. Not
       built yet (``unbuilt:fault_load_80``).

Review of the layout and start-up plan
--------------------------------------

The plan's layout section and its second start-up path were reviewed once
more ("Review of the layout and start-up plan (P1 to P9)" of the plan's
design review). P3 to P5 are repairs of landed work and are built here. The
rest belong to the parasitics work, the re-sizing of the stage table and the
block's layout, and each row names the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - P1
     - The plan's wiring budget of 30 fF per inner output and 50 fF per
       block output, added to the schematic, gave 629 MHz at ss_hot and 647
       to 739 MHz elsewhere. 30 fF on O2 alone cost about 200 MHz.
     - serious
     - The budget is 8 fF per inner output, 15 fF per block output and 10 fF
       per input, counted as a differential signal sees it, and the stage
       table is re-balanced where the drawn nets exceed it.
     - Open. The forecast with the wiring budget on the junction and parts
       views belongs to the parasitics work, the re-balanced table to the
       re-sizing that follows it, and the per-net check of the drawn wiring
       to the layout (``unbuilt:limiting_amp_layout``).
   * - P2
     - The built half-tail mirrors are 27 to 74 um wide, so two side by side
       per stage make a row at least 491 um wide and a block of about
       65,000 um2 against the 40,000 um2 row.
     - serious
     - An interleaved two-output tail mirror folded into two or more rows,
       stages about 40 um wide, cells under an array with pins on metal2, and
       a placement estimate in hand sizing before the block is drawn.
     - Open. The folded mirror, the placement estimate and
       ``limiting_amp.area_um2`` come with the layout
       (``unbuilt:limiting_amp_layout``).
   * - P3
     - An operating point without ``.nodeset`` lands in the running state at
       all seven corners, even from a ``.nodeset`` at the dead state, while a
       1 us supply ramp leaves the bias dead. A bench that only drops its
       ``.nodeset`` shows nothing.
     - serious
     - The startup bench ramps VDD in 1 us and 100 us with no ``.nodeset``
       and is judged by a gating row. No deck holds a ``.nodeset``.
     - ``benches/startup.sp`` and the ``startup`` row, met on the schematic
       at all seven corners (least 0.9998, tt_cold). The crossings and both
       common-mode ends give at least 0.9997. The ``startup_removed`` fault
       must fail the row. ``tests/startup_post.test`` fails on a
       ``.nodeset`` or ``.ic`` in any deck of the benches or the hand
       sizing.
   * - P4
     - ``guard_ring_dnw_w20_h20_nfet`` with its inner ring deleted gave two
       LU.2.1 errors in the generator's own DRC step, which refused to write
       the cell, so the fault ended as a failed build, which ``signoff``
       counts as no catch.
     - serious
     - No generator runs a DRC, and each primitive fault rebuilds only the
       library's cells that its patch touches (``make lib-diff_pair``,
       ``make lib-guard_ring_dnw``). Local taps within 15 um of every
       n-diffusion are a rule of the block's layout.
     - ``inner_ring_deleted_drc`` fails ``drc:guard_ring_dnw_w20_h20_nfet``
       (LU.2.1), ``dummy_spacing`` fails drc and the two LVS faults fail
       lvs, in ``signoff run signoff/primitives.toml --only faults``.
       ``tests/guard_ring.test`` shows that the patched enclosure is still
       written. The block's taps come with its layout.
   * - P5
     - A second start-up resistor into VCASN that stays on lifted VCASN by
       about 5 mV and put the feedback tail's cascode in triode at ss with
       low R and C, 125 C and 1.5 V of common mode (+2.3 to -1.8 mV).
     - moderate
     - The start-up switches itself off. A sense device on VCASN pulls the
       kick node to VSS once the bias runs, so the kick device sits with its
       gate about 0.9 V below its source.
     - The ac bench at the crossings with and without the kick: the least
       tail margin is 2.587 mV in both at that crossing, and every margin
       agrees within 0.1 uV (``doc/limiting_amp.md``, "Start-up").
   * - P6
     - The constant-g_m current rises as R_B falls, so ss with low R and C
       at 125 C draws 5.07 mA against 4.96 mA at ff_hot.
     - moderate
     - The 6 mA row is also checked at that crossing.
     - ``signoff/limiting_amp_crossings.toml``, outside CI: at most
       5.075 mA (ss with low R and C, hot, 1.5 V), with the kick's 2 uA.
   * - P7
     - The plan's CI table summed the benches only, while the recorded run
       of the primitives and the ac bench took 693 s, mostly the tcltest
       suite.
     - minor
     - The table counts builds, tests and the library's run, and
       ``doc/ci_time.md`` is renewed at every landing.
     - ``doc/ci_time.md`` records this landing's run on two cores, and from
       c15f498 on the time of each item of ``make test``, whose items share
       the two cores.
   * - P8
     - The kit's fet subcircuits default ad, as, pd and ps to 0 and our
       netlists give none, so the schematic has no junctions. With every
       primitive replaced by its extraction the bandwidth fell to 443 MHz at
       ss_hot (435 MHz with R and C) against 1,145 MHz.
     - serious
     - Junction areas in every netlist, the parts view in CI, a signal path
       drawn for speed and a re-balanced stage table.
     - Junction areas are in every netlist (``layout/junctions.tcl``), and
       one cell's match its extraction exactly (``tests/netlist.test``). The
       schematic is the junction view, at 1,435 MHz or more with the
       re-sized table (998 MHz at ss_hot before it), and
       ``signoff/limiting_amp_parts.toml`` runs the parts view in CI, at 489
       to 566 MHz. The bandwidth row of the parts view stands open in
       ``signoff/pending``. The table is re-balanced (Q1), and the pair and
       load drawn for speed are open.
   * - P9
     - An RC netlist simulates about 45 times slower than the schematic (66 s
       with KLU for one operating point and a 301-point sweep), which the CI
       budget did not count.
     - serious
     - KLU except for noise, sweeps only as dense as their figures need,
       PSRR-only mismatch samples, and each RC bench timed before it lands.
     - KLU in the ac and PSRR decks, noise in a deck of its own, sweeps of
       20 and 10 points a decade checked once against 50, PSRR alone at the
       mismatch samples, and ``gminsteps=10``, which takes the RC operating
       point in a quarter of the iterations. ``doc/ci_time.md`` gives each
       bench's time on both views.

Review of the parasitics change
-------------------------------

P8 and P9 changed the plan again, and one more review ("Review of the
parasitics change (Q1 to Q7)" of the plan's design review) worked cases
through the change. The parasitics work built the fixes of Q2, Q3 and Q4 as
far as the benches that exist go. Each other row names the work that will
carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - Q1
     - With no wiring in any primitive the parts view gave 998 MHz at ss_hot,
       and 847 MHz with the wiring budget, so 1,000 MHz on the parts view is
       out of reach with this stage table. The stages' own gain-bandwidth
       products are 11.3, 8.7, 6.0, 6.0 and 4.75 GHz.
     - serious
     - Two-step sizing: the junction view with the budget to 1,100 MHz at
       ss_hot first, then the pair and load redrawn until the parts view with
       the budget reaches 880 MHz.
     - The first step is done. The re-sized table (neutralisation on every
       stage, C_S cut to 0.6 to 0.9, shorter loads in stages 4 and 5) gives
       1,159 to 1,192 MHz with the budget on the junction view over the
       seven corners (1,186 MHz at ss_hot), with 43.83 dB of gain at ff_hot.
       The parts view with the budget gives 440 MHz at ss_hot, so the second
       step (the pair and load drawn for speed) is open. Every attempt is in
       the hand-sizing notes, and ``cut-bandwidth`` in
       ``tests/hand_sizing.test`` holds the cut to 1.1 GHz with the budget.
   * - Q2
     - 8 fF on each inner output all to ground gave 847 MHz, and the same as
       4 fF to ground and 4 fF from P to N gave 792 MHz.
     - serious
     - The budget is the capacitance to ground plus twice the P-N
       capacitance plus gain-weighted coupling to other stages' nets.
     - The ac bench's forecast adds 4 fF to ground on each side and 2 fF
       from P to N on each inner output, 8 fF as a differential signal sees
       it, and 15 fF on each block output (``bw_budget_mhz``): 1,186 MHz at
       ss_hot on the junction view, 440 MHz on the parts view. The per-net
       table of the extracted stage cells is open with the layout
       (``unbuilt:wiring_budget``).
   * - Q3
     - ngspice 45 stops ``.noise`` under ``.options klu`` ("Noise simulation
       is not (yet) supported"), so the noise row would have no figure.
     - serious
     - The noise analysis runs in a deck of its own without KLU at 10 points
       per decade.
     - ``benches/ac_noise.sp`` runs the noise without KLU at 10 points a
       decade, and the noise row has a figure at every corner on both views
       (at most 267.5 uVrms on the junction view, 183.6 uVrms on the parts
       view). ``tests/ac_run.test`` checks that the noise deck asks for the
       sparse solver. The sparse solver's stepping failed at ss_cold and
       ff_cold on the parts view and ngspice fell back to a transient
       operating point 0.25 % off. The deck now sets ``rshunt=1e12``, which
       converges to the ac deck's point, and the post script fails a run
       whose noise deck draws more than 0.1 % off the ac deck's current.
   * - Q4
     - With measured RC times the ac, mismatch, eye and ampm lines alone
       need about 207 core-minutes against 120.
     - serious
     - The plan's cuts in order, the reduced RC netlist of our own last,
       and every RC bench timed before it lands.
     - Every RC bench is timed in ``doc/ci_time.md``. The eye and ampm
       benches, and the reduced RC netlist, are not built yet.
   * - Q5
     - With junctions the schematic gives 998 MHz at ss_hot, under the first
       schematic's own 1.1 GHz target.
     - minor
     - The targets come from the junction and parts views.
     - Done with the re-sizing. The junction view gives 1,435 MHz or more
       without the budget and 1,159 MHz or more with it, and the five-stage
       cut's ``cut-bandwidth`` case passes.
   * - Q6
     - ``mim_array_u15_r1_c1`` as C_S puts 14.0 fF of bottom plate on one
       source and 4.7 fF on the other.
     - moderate
     - Each C_S is two capacitors in anti-parallel.
     - Each C_S is a split MiM array (2 x 4 units) whose halves run in
       anti-parallel, checked in every stage by ``schematic-built-1.4`` in
       ``tests/schematic.test``. On the parts view the least PSRR over the
       corners rose from 72.1 to 74.2 dB with the new table. The mismatch
       samples give 50.87 dB at least (sample 4), against 54.55 dB
       (sample 12) before. These runs do not tell the share of C_S from that
       of the other changes of the table.
   * - Q7
     - A cross-coupled capacitor C_n adds about 0.65 C_n and its plate
       parasitics to the output it ties to, and gave 1.0 dB of peaking at
       0.4 fF per um at ss_hot.
     - minor
     - A design that uses neutralisation checks the peaking at every corner.
     - The re-sizing uses it on every stage. The ac bench prints
       ``peaking_db`` at every corner: at most 0.84 dB on the junction view
       (ss_hot) and 0 dB on the parts view. The MiM's plate parasitics are in
       the parts view only.

Found on the landed work
------------------------

Both were found on a fresh clone of main at 27c3ac6.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - W1
     - The block's netlist with the bench's drive and VDD and the input
       common mode ramped from 0 V in 1 us and in 100 us stayed at 3 nA to
       1.3 uA from VDD at all seven corners, against 2.45 to 4.96 mA at the
       operating point, with VBN at 1.71 to 1.79 V and VCASN near 0.2 V. The
       start-up resistor feeds VBN only, and every nfet cascode stays off
       while VCASN is starved. The ac bench's ``.nodeset`` hid it.
     - serious
     - A kick into VCASN from the primitives (``xkick``, a 2 x 1 / 1 um pair
       with its sources apart, and ``xkload``, the start-up resistor's
       array), which turns itself off once the bias runs. The ac bench and
       the hand-sizing decks lost their ``.nodeset``.
     - The gating ``startup`` row at all seven corners, the
       ``startup_removed`` fault (``spec:startup``), the crossings run, and
       ``tests/startup_check.test``, which sets the bench's figure beside an
       own ramp deck on the running block and on a copy without the kick.
   * - W2
     - ``make`` on a fresh clone printed ``'build/limiting_amp_cells.mk' is
       up to date.`` and built nothing, because the generated include's rule
       was the Makefile's first target. CI called ``make -j2 test``, which
       builds everything as a dependency, so it stayed green.
     - moderate
     - ``all`` is the default goal, and ``.ci/run`` runs ``make`` and then
       ``make test`` as the README gives them.
     - ``.ci/run`` fails after ``make`` unless the amplifier's netlist and
       the GDS of every cell of both configurations exist
       (``tests/built.tcl``, with ``tests/built.test``).

Review of the drawing for speed and the layout steps
-----------------------------------------------------

The plan's "Review of the drawing for speed and the layout steps (T1 to
T4)" was taken before the signal path is redrawn. T2 bears on CI now, and
the other rows wait for the drawing and the stage cells.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its state
   * - T1
     - One 2 um finger boundary of the kit's nfet_01v8 extracts 0.31 fF
       from drain to source with li1 and metal1 straps, so metal1 straps
       alone put about 2.8 fF on an f8 drain, over the 2.5 fF target.
     - serious
     - Finger straps in li1 with one via at each exit, each size's floor in
       the primitives' table, the li1 source resistance in the degeneration
       line.
     - The redrawn pair and its wiring table. Not built yet.
   * - T2
     - With every listed cut, the extracted block's CI still needs about
       151 core-minutes against 120.
     - serious
     - CI held at 30 minutes on two cores until the block's extraction
       lands: the parts view a forecast without mismatch samples, each
       second calculation of the test suite at the one corner it needs, and
       the suite sharing the two cores with ``signoff``. The reduced RC
       netlist is timed on the parts view, and the top cell waits for an
       estimate under about 100 core-minutes.
     - A fresh-clone ``.ci/run`` with an empty HOME on two cores, each item
       of ``make test`` timed in ``doc/ci_time.md`` (1,326 s at e94d876,
       1,643 s at c15f498 on a machine shared with other runs). The ac decks go to source stepping
       at once (70eba79), about a third less per operating point. The
       reduced RC netlist is not built yet.
   * - T3
     - A 2 kOhm load of four 3.26 um segments moves 15.8 % at the resistor
       corners and one of two 7.66 um segments 13.9 %, so a load that loses
       segments while R_B keeps its own takes about 11 mV from every tail at
       the low-R crossings.
     - moderate
     - The loads and R_B keep one segment length, and the headroom and
       margin lines are re-run at the low-R crossings with any change of the
       loads.
     - The crossings run of ``signoff/limiting_amp_crossings.toml`` with the
       redrawn loads. No load has changed yet.
   * - T4
     - A net between stages is split over two stage cells, and each cell's
       extraction holds the primitives' own wiring, so a per-cell check
       cannot hold the between-primitive budget.
     - moderate
     - The wiring of a net between stages is the whole net's capacitance in
       the stage view less the primitives' per-terminal figures, and its P-N
       figure comes from the same subtraction.
     - The stage view and its wiring check. Not built yet
       (``unbuilt:wiring_budget``).
