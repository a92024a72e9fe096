v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 -10 -70 -10 {}
L 4 90 -30 70 -30 {}
L 4 90 -10 70 -10 {}
L 4 90 10 70 10 {}
L 4 90 30 70 30 {}
L 4 -90 10 -70 10 {}
L 4 -90 30 -70 30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=OUTP dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=OUTN dir=in}
B 5 87.5 -32.5 92.5 -27.5 {name=FBP dir=inout}
B 5 87.5 -12.5 92.5 -7.5 {name=FBN dir=inout}
B 5 87.5 7.5 92.5 12.5 {name=VDD dir=inout}
B 5 87.5 27.5 92.5 32.5 {name=VSS dir=inout}
B 5 -92.5 7.5 -87.5 12.5 {name=VBN dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=VCASN dir=in}
T {OUTP} -65 -36 0 0 0.2 0.2 {}
T {OUTN} -65 -16 0 0 0.2 0.2 {}
T {FBP} 65 -36 0 1 0.2 0.2 {}
T {FBN} 65 -16 0 1 0.2 0.2 {}
T {VDD} 65 4 0 1 0.2 0.2 {}
T {VSS} 65 24 0 1 0.2 0.2 {}
T {VBN} -65 4 0 0 0.2 0.2 {}
T {VCASN} -65 24 0 0 0.2 0.2 {}
T {@name} -70 -80 0 0 0.2 0.2 {}
T {offset loop} -70 -66 0 0 0.2 0.2 {}
