v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Limiting amplifier: five stages, constant-gm bias and offset loop} -700 -500 0 0 0.4 0.4 {}
T {VSUB has no device in the schematic. In the layout it is the substrate ring outside the deep n-well.} -700 -470 0 0 0.3 0.3 {}
C {ipin.sym} -700 -400 0 0 {name=p_inp lab=INP}
C {ipin.sym} -700 -370 0 0 {name=p_inn lab=INN}
C {iopin.sym} -700 -330 0 0 {name=p_outp lab=OUTP}
C {iopin.sym} -700 -300 0 0 {name=p_outn lab=OUTN}
C {iopin.sym} -700 -260 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -700 -230 0 0 {name=p_vss lab=VSS}
C {iopin.sym} -700 -200 0 0 {name=p_vsub lab=VSUB}
C {la_bias.sym} -300 -300 0 0 {name=xbias}
C {lab_pin.sym} -390 -320 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -390 -300 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -210 -320 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} -210 -300 0 1 {name=l4 lab=VCASN}
C {lab_pin.sym} -210 -280 0 1 {name=l5 lab=VCASP}
C {la_stage.sym} -300 0 0 0 {name=xs1 stage=1 schematic=la_stage1.sch
pair="tcleval([la_cells::cell stage 1 pair])"
load="tcleval([la_cells::cell stage 1 load])"
rs="tcleval([la_cells::cell stage 1 rs])"
cs="tcleval([la_cells::cell stage 1 cs])"
cn="tcleval([la_cells::cell stage 1 cn])"
tail="tcleval([la_cells::cell stage 1 tail])"}
C {lab_pin.sym} -390 -30 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -390 -10 0 0 {name=l7 lab=INN}
C {lab_pin.sym} -210 -30 0 1 {name=l8 lab=O1P}
C {lab_pin.sym} -210 -10 0 1 {name=l9 lab=O1N}
C {lab_pin.sym} -210 10 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -210 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -390 10 0 0 {name=l12 lab=VBN}
C {lab_pin.sym} -390 30 0 0 {name=l13 lab=VCASN}
C {la_stage.sym} 0 0 0 0 {name=xs2 stage=2 schematic=la_stage2.sch
pair="tcleval([la_cells::cell stage 2 pair])"
load="tcleval([la_cells::cell stage 2 load])"
rs="tcleval([la_cells::cell stage 2 rs])"
cs="tcleval([la_cells::cell stage 2 cs])"
cn="tcleval([la_cells::cell stage 2 cn])"
tail="tcleval([la_cells::cell stage 2 tail])"}
C {lab_pin.sym} -90 -30 0 0 {name=l14 lab=O1P}
C {lab_pin.sym} -90 -10 0 0 {name=l15 lab=O1N}
C {lab_pin.sym} 90 -30 0 1 {name=l16 lab=O2P}
C {lab_pin.sym} 90 -10 0 1 {name=l17 lab=O2N}
C {lab_pin.sym} 90 10 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 90 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -90 10 0 0 {name=l20 lab=VBN}
C {lab_pin.sym} -90 30 0 0 {name=l21 lab=VCASN}
C {la_stage.sym} 300 0 0 0 {name=xs3 stage=3 schematic=la_stage3.sch
pair="tcleval([la_cells::cell stage 3 pair])"
load="tcleval([la_cells::cell stage 3 load])"
rs="tcleval([la_cells::cell stage 3 rs])"
cs="tcleval([la_cells::cell stage 3 cs])"
cn="tcleval([la_cells::cell stage 3 cn])"
tail="tcleval([la_cells::cell stage 3 tail])"}
C {lab_pin.sym} 210 -30 0 0 {name=l22 lab=O2P}
C {lab_pin.sym} 210 -10 0 0 {name=l23 lab=O2N}
C {lab_pin.sym} 390 -30 0 1 {name=l24 lab=O3P}
C {lab_pin.sym} 390 -10 0 1 {name=l25 lab=O3N}
C {lab_pin.sym} 390 10 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 390 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 210 10 0 0 {name=l28 lab=VBN}
C {lab_pin.sym} 210 30 0 0 {name=l29 lab=VCASN}
C {la_stage.sym} 600 0 0 0 {name=xs4 stage=4 schematic=la_stage4.sch
pair="tcleval([la_cells::cell stage 4 pair])"
load="tcleval([la_cells::cell stage 4 load])"
rs="tcleval([la_cells::cell stage 4 rs])"
cs="tcleval([la_cells::cell stage 4 cs])"
cn="tcleval([la_cells::cell stage 4 cn])"
tail="tcleval([la_cells::cell stage 4 tail])"}
C {lab_pin.sym} 510 -30 0 0 {name=l30 lab=O3P}
C {lab_pin.sym} 510 -10 0 0 {name=l31 lab=O3N}
C {lab_pin.sym} 690 -30 0 1 {name=l32 lab=O4P}
C {lab_pin.sym} 690 -10 0 1 {name=l33 lab=O4N}
C {lab_pin.sym} 690 10 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 690 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 510 10 0 0 {name=l36 lab=VBN}
C {lab_pin.sym} 510 30 0 0 {name=l37 lab=VCASN}
C {la_stage.sym} 900 0 0 0 {name=xs5 stage=5 schematic=la_stage5.sch
pair="tcleval([la_cells::cell stage 5 pair])"
load="tcleval([la_cells::cell stage 5 load])"
rs="tcleval([la_cells::cell stage 5 rs])"
cs="tcleval([la_cells::cell stage 5 cs])"
cn="tcleval([la_cells::cell stage 5 cn])"
tail="tcleval([la_cells::cell stage 5 tail])"}
C {lab_pin.sym} 810 -30 0 0 {name=l38 lab=O4P}
C {lab_pin.sym} 810 -10 0 0 {name=l39 lab=O4N}
C {lab_pin.sym} 990 -30 0 1 {name=l40 lab=OUTP}
C {lab_pin.sym} 990 -10 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 990 10 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 990 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 810 10 0 0 {name=l44 lab=VBN}
C {lab_pin.sym} 810 30 0 0 {name=l45 lab=VCASN}
C {la_loop.sym} 300 300 0 0 {name=xloop}
C {lab_pin.sym} 210 270 0 0 {name=l46 lab=OUTP}
C {lab_pin.sym} 210 290 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 390 270 0 1 {name=l48 lab=O1P}
C {lab_pin.sym} 390 290 0 1 {name=l49 lab=O1N}
C {lab_pin.sym} 390 310 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 390 330 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 210 310 0 0 {name=l52 lab=VBN}
C {lab_pin.sym} 210 330 0 0 {name=l53 lab=VCASN}
