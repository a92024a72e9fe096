v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset loop: R_F into a sense pair with C_F from drain to gate, drain capacitors to VSS, feedback pair into the stage-1 loads} -700 -500 0 0 0.4 0.4 {}
C {ipin.sym} -700 -400 0 0 {name=p_outp lab=OUTP}
C {ipin.sym} -700 -370 0 0 {name=p_outn lab=OUTN}
C {ipin.sym} -700 -340 0 0 {name=p_vbn lab=VBN}
C {ipin.sym} -700 -310 0 0 {name=p_vcasn lab=VCASN}
C {iopin.sym} -700 -270 0 0 {name=p_fbp lab=FBP}
C {iopin.sym} -700 -240 0 0 {name=p_fbn lab=FBN}
C {iopin.sym} -700 -200 0 0 {name=p_vdd lab=VDD}
C {iopin.sym} -700 -170 0 0 {name=p_vss lab=VSS}
C {res_array4.sym} 0 -300 0 0 {name=xrf cell="tcleval([la_cells::cell loop - rf])"}
C {lab_pin.sym} -90 -340 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 90 -340 0 1 {name=l2 lab=RFP}
C {lab_pin.sym} -90 -320 0 0 {name=l3 lab=RFP}
C {lab_pin.sym} 90 -320 0 1 {name=l4 lab=GP}
C {lab_pin.sym} -90 -300 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 90 -300 0 1 {name=l6 lab=RFN}
C {lab_pin.sym} -90 -280 0 0 {name=l7 lab=RFN}
C {lab_pin.sym} 90 -280 0 1 {name=l8 lab=GN}
C {lab_pin.sym} -90 -260 0 0 {name=l9 lab=VSS}
C {mim_array_split.sym} 400 -300 0 0 {name=xcf cell="tcleval([la_cells::cell loop - cf])"}
C {lab_pin.sym} 310 -320 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 490 -320 0 1 {name=l11 lab=DP}
C {lab_pin.sym} 310 -300 0 0 {name=l12 lab=GN}
C {lab_pin.sym} 490 -300 0 1 {name=l13 lab=DN}
C {lab_pin.sym} 310 -280 0 0 {name=l14 lab=VSS}
C {res_array.sym} 800 -300 0 0 {name=xsload cell="tcleval([la_cells::cell loop - sense_load])"}
C {lab_pin.sym} 710 -320 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 890 -320 0 1 {name=l16 lab=DP}
C {lab_pin.sym} 710 -300 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 890 -300 0 1 {name=l18 lab=DN}
C {lab_pin.sym} 710 -280 0 0 {name=l19 lab=VSS}
C {diff_pair.sym} 0 -50 0 0 {name=xsense cell="tcleval([la_cells::cell loop - sense])"}
C {lab_pin.sym} 90 -70 0 1 {name=l20 lab=DP}
C {lab_pin.sym} 90 -50 0 1 {name=l21 lab=DN}
C {lab_pin.sym} -90 -70 0 0 {name=l22 lab=GP}
C {lab_pin.sym} -90 -50 0 0 {name=l23 lab=GN}
C {lab_pin.sym} 90 -30 0 1 {name=l24 lab=SS}
C {lab_pin.sym} -90 -30 0 0 {name=l25 lab=VSS}
C {mim_array_split.sym} 400 -50 0 0 {name=xcd cell="tcleval([la_cells::cell loop - drain_cap])"}
C {lab_pin.sym} 310 -70 0 0 {name=l26 lab=DP}
C {lab_pin.sym} 490 -70 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 310 -50 0 0 {name=l28 lab=DN}
C {lab_pin.sym} 490 -50 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 310 -30 0 0 {name=l30 lab=VSS}
C {diff_pair.sym} 800 -50 0 0 {name=xfb cell="tcleval([la_cells::cell loop - feedback])"}
C {lab_pin.sym} 890 -70 0 1 {name=l31 lab=FBN}
C {lab_pin.sym} 890 -50 0 1 {name=l32 lab=FBP}
C {lab_pin.sym} 710 -70 0 0 {name=l33 lab=DP}
C {lab_pin.sym} 710 -50 0 0 {name=l34 lab=DN}
C {lab_pin.sym} 890 -30 0 1 {name=l35 lab=FS}
C {lab_pin.sym} 710 -30 0 0 {name=l36 lab=VSS}
C {cascode_mirror.sym} 0 200 0 0 {name=xstail cell="tcleval([la_cells::cell loop - sense_tail])"}
C {lab_pin.sym} -90 180 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 90 180 0 1 {name=l38 lab=SS}
C {lab_pin.sym} -90 200 0 0 {name=l39 lab=VCASN}
C {lab_pin.sym} 90 200 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -90 220 0 0 {name=l41 lab=VSS}
C {cascode_mirror.sym} 800 200 0 0 {name=xftail cell="tcleval([la_cells::cell loop - feedback_tail])"}
C {lab_pin.sym} 710 180 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 890 180 0 1 {name=l43 lab=FS}
C {lab_pin.sym} 710 200 0 0 {name=l44 lab=VCASN}
C {lab_pin.sym} 890 200 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 710 220 0 0 {name=l46 lab=VSS}
