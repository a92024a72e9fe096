v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 70 40 -70 40 {}
L 4 -70 40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 90 -20 70 -20 {}
L 4 90 0 70 0 {}
L 4 90 20 70 20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VDD dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=VSS dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=VBN dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=VCASN dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=VCASP dir=inout}
T {VDD} -65 -26 0 0 0.2 0.2 {}
T {VSS} -65 -6 0 0 0.2 0.2 {}
T {VBN} 65 -26 0 1 0.2 0.2 {}
T {VCASN} 65 -6 0 1 0.2 0.2 {}
T {VCASP} 65 14 0 1 0.2 0.2 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
T {constant-gm bias} -70 -56 0 0 0.2 0.2 {}
