v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain stage: nfet pair on res_high_po loads, R_S in parallel with C_S between the sources, two half-tails, neutralisation from each gate to the other side} -700 -500 0 0 0.4 0.4 {}
T {C_S is a split MiM array whose halves run in anti-parallel. Each cell is passed down from the stage instance, which takes it from layout/sizes/limiting_amp.tcl.} -700 -470 0 0 0.3 0.3 {}
C {ipin.sym} -700 -400 0 0 {name=p_inp lab=INP}
C {ipin.sym} -700 -370 0 0 {name=p_inn lab=INN}
C {ipin.sym} -700 -340 0 0 {name=p_vbn lab=VBN}
C {ipin.sym} -700 -310 0 0 {name=p_vcasn lab=VCASN}
C {iopin.sym} -700 -270 0 0 {name=p_outp lab=OUTP}
C {iopin.sym} -700 -240 0 0 {name=p_outn lab=OUTN}
C {iopin.sym} -700 -200 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -700 -170 0 0 {name=p_vss lab=VSS}
C {res_array.sym} 0 -300 0 0 {name=xload cell=@load}
C {lab_pin.sym} -90 -320 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 90 -320 0 1 {name=l2 lab=OUTP}
C {lab_pin.sym} -90 -300 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 90 -300 0 1 {name=l4 lab=OUTN}
C {lab_pin.sym} -90 -280 0 0 {name=l5 lab=VSS}
C {diff_pair_split.sym} 0 -100 0 0 {name=xpair cell=@pair}
C {lab_pin.sym} 90 -130 0 1 {name=l6 lab=OUTN}
C {lab_pin.sym} 90 -110 0 1 {name=l7 lab=OUTP}
C {lab_pin.sym} -90 -130 0 0 {name=l8 lab=INP}
C {lab_pin.sym} -90 -110 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 90 -90 0 1 {name=l10 lab=S1}
C {lab_pin.sym} 90 -70 0 1 {name=l11 lab=S2}
C {lab_pin.sym} -90 -90 0 0 {name=l12 lab=VSS}
C {res_array.sym} 400 -100 0 0 {name=xrs cell=@rs}
C {lab_pin.sym} 310 -120 0 0 {name=l13 lab=S1}
C {lab_pin.sym} 490 -120 0 1 {name=l14 lab=S2}
C {lab_pin.sym} 310 -100 0 0 {name=l15 lab=S2}
C {lab_pin.sym} 490 -100 0 1 {name=l16 lab=S1}
C {lab_pin.sym} 310 -80 0 0 {name=l17 lab=VSS}
C {mim_array_split.sym} 700 -100 0 0 {name=xcs cell=@cs}
C {lab_pin.sym} 610 -120 0 0 {name=l18 lab=S1}
C {lab_pin.sym} 790 -120 0 1 {name=l19 lab=S2}
C {lab_pin.sym} 610 -100 0 0 {name=l31 lab=S2}
C {lab_pin.sym} 790 -100 0 1 {name=l32 lab=S1}
C {lab_pin.sym} 610 -80 0 0 {name=l20 lab=VSS}
C {mim_array.sym} 1000 -300 0 0 {name=xcnp cell=@cn}
C {lab_pin.sym} 910 -310 0 0 {name=l33 lab=INP}
C {lab_pin.sym} 1090 -310 0 1 {name=l34 lab=OUTP}
C {lab_pin.sym} 910 -290 0 0 {name=l35 lab=VSS}
C {mim_array.sym} 1000 -200 0 0 {name=xcnn cell=@cn}
C {lab_pin.sym} 910 -210 0 0 {name=l36 lab=INN}
C {lab_pin.sym} 1090 -210 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} 910 -190 0 0 {name=l38 lab=VSS}
C {cascode_mirror.sym} 0 150 0 0 {name=xt1 cell=@tail}
C {lab_pin.sym} -90 130 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 90 130 0 1 {name=l22 lab=S1}
C {lab_pin.sym} -90 150 0 0 {name=l23 lab=VCASN}
C {lab_pin.sym} 90 150 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -90 170 0 0 {name=l25 lab=VSS}
C {cascode_mirror.sym} 400 150 0 0 {name=xt2 cell=@tail}
C {lab_pin.sym} 310 130 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 490 130 0 1 {name=l27 lab=S2}
C {lab_pin.sym} 310 150 0 0 {name=l28 lab=VCASN}
C {lab_pin.sym} 490 150 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 310 170 0 0 {name=l30 lab=VSS}
