v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias: the stage and loop tails hang their reference stacks on VBN} -700 -500 0 0 0.4 0.4 {}
T {xcore and the tails form the cell with R_B (xrb); xpm feeds VBN, xpf feeds the VCASN stack, whose output draws the VCASP stack.} -700 -470 0 0 0.3 0.3 {}
T {Start-up: xstart keeps VBN off zero. With VCASN low, xkload pulls KICK up and the second device of xkick lifts VCASN; once the bias runs, the first device holds KICK near VSS.} -700 -440 0 0 0.3 0.3 {}
C {iopin.sym} -700 -400 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -700 -370 0 0 {name=p_vss lab=VSS}
C {iopin.sym} -700 -330 0 0 {name=p_vbn lab=VBN}
C {iopin.sym} -700 -300 0 0 {name=p_vcasn lab=VCASN}
C {iopin.sym} -700 -270 0 0 {name=p_vcasp lab=VCASP}
C {cascode_mirror.sym} 0 -300 0 0 {name=xpm cell="tcleval([la_cells::cell bias - mirror])"}
C {lab_pin.sym} -90 -320 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 90 -320 0 1 {name=l2 lab=VBN}
C {lab_pin.sym} -90 -300 0 0 {name=l3 lab=VCASP}
C {lab_pin.sym} 90 -300 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -90 -280 0 0 {name=l5 lab=VDD}
C {cascode_mirror.sym} 400 -300 0 0 {name=xpf cell="tcleval([la_cells::cell bias - feed])"}
C {lab_pin.sym} 310 -320 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 490 -320 0 1 {name=l7 lab=VCASN}
C {lab_pin.sym} 310 -300 0 0 {name=l8 lab=VCASP}
C {lab_pin.sym} 490 -300 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 310 -280 0 0 {name=l10 lab=VDD}
C {cascode_mirror.sym} 800 -300 0 0 {name=xcasp cell="tcleval([la_cells::cell bias - vcasp])"}
C {lab_pin.sym} 710 -320 0 0 {name=l11 lab=VCASP}
C {lab_pin.sym} 890 -320 0 1 {name=l12 lab=VCASP}
C {lab_pin.sym} 710 -300 0 0 {name=l13 lab=VCASP}
C {lab_pin.sym} 890 -300 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 710 -280 0 0 {name=l15 lab=VDD}
C {cascode_mirror_split.sym} 0 0 0 0 {name=xcore cell="tcleval([la_cells::cell bias - core])"}
C {lab_pin.sym} -90 -20 0 0 {name=l16 lab=VBN}
C {lab_pin.sym} 90 -20 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} -90 0 0 0 {name=l18 lab=VCASN}
C {lab_pin.sym} 90 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 90 20 0 1 {name=l20 lab=RB}
C {lab_pin.sym} -90 20 0 0 {name=l21 lab=VSS}
C {cascode_mirror.sym} 800 0 0 0 {name=xcasn cell="tcleval([la_cells::cell bias - vcasn])"}
C {lab_pin.sym} 710 -20 0 0 {name=l22 lab=VCASN}
C {lab_pin.sym} 890 -20 0 1 {name=l23 lab=VCASP}
C {lab_pin.sym} 710 0 0 0 {name=l24 lab=VCASN}
C {lab_pin.sym} 890 0 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 710 20 0 0 {name=l26 lab=VSS}
C {res_array.sym} 0 250 0 0 {name=xrb cell="tcleval([la_cells::cell bias - resistor])"}
C {lab_pin.sym} -90 230 0 0 {name=l27 lab=RB}
C {lab_pin.sym} 90 230 0 1 {name=l28 lab=RB_MID}
C {lab_pin.sym} -90 250 0 0 {name=l29 lab=RB_MID}
C {lab_pin.sym} 90 250 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -90 270 0 0 {name=l31 lab=VSS}
C {res_array.sym} 400 250 0 0 {name=xstart cell="tcleval([la_cells::cell bias - startup])"}
C {lab_pin.sym} 310 230 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 490 230 0 1 {name=l33 lab=START_MID}
C {lab_pin.sym} 310 250 0 0 {name=l34 lab=START_MID}
C {lab_pin.sym} 490 250 0 1 {name=l35 lab=VBN}
C {lab_pin.sym} 310 270 0 0 {name=l36 lab=VSS}
C {mim_array.sym} 800 250 0 0 {name=xdec cell="tcleval([la_cells::cell bias - decoupling])"}
C {lab_pin.sym} 710 240 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 890 240 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 710 260 0 0 {name=l39 lab=VSS}
C {diff_pair_split.sym} 0 500 0 0 {name=xkick cell="tcleval([la_cells::cell bias - kick])"}
C {lab_pin.sym} -90 470 0 0 {name=l40 lab=VCASN}
C {lab_pin.sym} -90 490 0 0 {name=l41 lab=KICK}
C {lab_pin.sym} -90 510 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 90 470 0 1 {name=l43 lab=KICK}
C {lab_pin.sym} 90 490 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 90 510 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 90 530 0 1 {name=l46 lab=VCASN}
C {res_array.sym} 400 500 0 0 {name=xkload cell="tcleval([la_cells::cell bias - kick_load])"}
C {lab_pin.sym} 310 480 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 490 480 0 1 {name=l48 lab=KICK_MID}
C {lab_pin.sym} 310 500 0 0 {name=l49 lab=KICK_MID}
C {lab_pin.sym} 490 500 0 1 {name=l50 lab=KICK}
C {lab_pin.sym} 310 520 0 0 {name=l51 lab=VSS}
