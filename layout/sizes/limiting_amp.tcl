# Sizes of the limiting amplifier, settled by sizing/hand_sizing.tcl. The
# hand-sizing decks, the schematic and the layout all read this table.
#
# Each entry is a primitive at a size that its generator draws:
#   pair    diff_pair, split sources      w l fingers (per side)
#   load    res_array, one leg per side   w l segments (in series)
#   rs      res_array legs in parallel    w l segments legs
#   cs      mim_array, split halves       unit rows columns (in all)
#           in anti-parallel, A from S1 to S2 and B from S2 to S1
#   cn      mim_array, unsplit, one a side unit rows columns
#           from each gate to the other side's drain (INP to OUTP)
#   tail    cascode_mirror nfet, one a side, reference stacks on the bias line
#           w l ref ratio cw cl

namespace eval limiting_amp {
    variable stages {
        1 {
            pair {w 2 l 0.15 fingers 16}
            load {w 2.85 l 1.95 segments 3}
            rs   {w 5.73 l 1.6 segments 1 legs 2}
            cs   {unit 5.64 rows 2 columns 4}
            cn   {unit 2 rows 1 columns 1}
            tail {w 5 l 1 ref 2 ratio 14 cw 5 cl 0.5}
        }
        2 {
            pair {w 2 l 0.15 fingers 8}
            load {w 2.85 l 3.57 segments 4}
            rs   {w 2.85 l 4.2 segments 1 legs 2}
            cs   {unit 4 rows 2 columns 4}
            cn   {unit 2 rows 1 columns 1}
            tail {w 5 l 0.5 ref 1 ratio 12 cw 5 cl 0.5}
        }
        3 {
            pair {w 2 l 0.15 fingers 8}
            load {w 2.85 l 3.57 segments 4}
            rs   {w 2.85 l 4.2 segments 1 legs 2}
            cs   {unit 4 rows 2 columns 4}
            cn   {unit 2 rows 1 columns 1}
            tail {w 5 l 0.5 ref 1 ratio 12 cw 5 cl 0.5}
        }
        4 {
            pair {w 2 l 0.15 fingers 12}
            load {w 2.85 l 2.3 segments 3}
            rs   {w 2.85 l 2.3 segments 1 legs 2}
            cs   {unit 6.11 rows 2 columns 4}
            cn   {unit 2 rows 1 columns 1}
            tail {w 4 l 0.5 ref 2 ratio 13 cw 4 cl 0.5}
        }
        5 {
            pair {w 2 l 0.15 fingers 24}
            load {w 5.73 l 3.7 segments 2}
            rs   {w 5.73 l 3 segments 1 legs 2}
            cs   {unit 9.35 rows 2 columns 4}
            cn   {unit 2.25 rows 1 columns 1}
            tail {w 5 l 0.5 ref 3 ratio 14 cw 5 cl 0.5}
        }
    }

    # Constant-gm cell, every part a primitive. The tails' reference stacks
    # on the VBN line and the core mirror's own reference are its diode side.
    # The core's output fingers sit on the resistor and run at about a
    # quarter of the diode side's density.
    #   core       cascode_mirror nfet, output sources apart      w l ref ratio cw cl
    #   resistor   res_array, legs in series                      w l segments legs
    #   mirror     cascode_mirror pfet, VBP to the VBN line        w l ref ratio cw cl
    #   feed       cascode_mirror pfet, VBP to the VCASN stack     w l ref ratio cw cl
    #   vcasn      cascode_mirror nfet with VCAS on IN: a diode   w l ref ratio cw cl
    #              (cw cl) over a triode device (w l); its output
    #              draws the VCASP stack's current
    #   vcasp      cascode_mirror pfet, likewise, output on IN    w l ref ratio cw cl
    #   startup    res_array, legs in series, VDD to VBN          w l segments legs
    #   decoupling mim_array, VBN line to VSS                      unit rows columns
    #   kick       diff_pair, sources apart: device 1 senses VCASN w l fingers
    #              and pulls KICK low, device 2 from VDD into VCASN
    #              with its gate on KICK
    #   kick_load  res_array, legs in series, VDD to KICK          w l segments legs
    # With the cell off, VCASN is low, so KICK rises and device 2 lifts
    # VCASN until the cascodes conduct. Once the bias runs, the sense device
    # holds KICK near VSS and device 2 is off with its gate below its source.
    variable bias {
        core       {w 5 l 0.5 ref 1 ratio 8 cw 5 cl 0.5}
        resistor   {w 2.85 l 3.2 segments 2 legs 2}
        mirror     {w 6 l 0.5 ref 2 ratio 12 cw 6 cl 0.5}
        feed       {w 6 l 0.5 ref 1 ratio 3 cw 6 cl 0.5}
        vcasn      {w 5 l 0.5 ref 1 ratio 1 cw 2 cl 0.5}
        vcasp      {w 6 l 1 ref 1 ratio 1 cw 6 cl 1}
        startup    {w 0.35 l 50 segments 8 legs 2}
        decoupling {unit 20 rows 2 columns 2}
        kick       {w 1 l 1 fingers 2}
        kick_load  {w 0.35 l 50 segments 8 legs 2}
    }

    # Offset loop, sized by sizing/loop.tcl. Every part is a primitive, each
    # split array gives one half a side, and both tails hang their reference
    # stacks on the VBN line like the stage tails.
    #   rf            res_array, legs in series, half of them a side      w l segments legs
    #   cf            mim_array split, sense drain to sense gate          unit rows columns
    #   sense         diff_pair, shared source                            w l fingers
    #   sense_load    res_array leg a side                                w l segments
    #   sense_tail    cascode_mirror nfet                                 w l ref ratio cw cl
    #   drain_cap     mim_array split, sense drain to VSS                 unit rows columns
    #   feedback      diff_pair, shared source, drains on stage-1 outputs w l fingers
    #   feedback_tail cascode_mirror nfet                                 w l ref ratio cw cl
    # The sense pair runs near weak inversion so that A_s needs little drop,
    # which keeps the feedback tail out of triode at the hot corners.
    variable loop {
        rf            {w 0.35 l 50 segments 16 legs 4}
        cf            {unit 24 rows 2 columns 4}
        sense         {w 4 l 1 fingers 32}
        sense_load    {w 1.41 l 40 segments 3}
        sense_tail    {w 1 l 1 ref 1 ratio 12 cw 2 cl 0.5}
        drain_cap     {unit 16 rows 2 columns 4}
        feedback      {w 1 l 0.15 fingers 2}
        feedback_tail {w 2.5 l 1 ref 1 ratio 14 cw 2.5 cl 0.5}
    }
}
