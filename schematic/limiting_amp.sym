v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 90 -40 70 -40 {}
L 4 90 -20 70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=INP dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=INN dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=OUTP dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=OUTN dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=VDD dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=VSS dir=inout}
B 5 -92.5 37.5 -87.5 42.5 {name=VSUB dir=inout}
T {INP} -65 -46 0 0 0.2 0.2 {}
T {INN} -65 -26 0 0 0.2 0.2 {}
T {OUTP} 65 -46 0 1 0.2 0.2 {}
T {OUTN} 65 -26 0 1 0.2 0.2 {}
T {VDD} -65 -6 0 0 0.2 0.2 {}
T {VSS} -65 14 0 0 0.2 0.2 {}
T {VSUB} -65 34 0 0 0.2 0.2 {}
T {@name} -70 -90 0 0 0.2 0.2 {}
T {limiting amplifier} -70 -76 0 0 0.2 0.2 {}
