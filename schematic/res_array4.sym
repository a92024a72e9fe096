v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @cell"
template="name=x1 cell=none"}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 90 -40 70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 90 -20 70 -20 {}
L 4 -90 0 -70 0 {}
L 4 90 0 70 0 {}
L 4 -90 20 -70 20 {}
L 4 90 20 70 20 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=P1 dir=inout}
B 5 87.5 -42.5 92.5 -37.5 {name=N1 dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=P2 dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=N2 dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=P3 dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=N3 dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=P4 dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=N4 dir=inout}
B 5 -92.5 37.5 -87.5 42.5 {name=B dir=inout}
T {P1} -65 -46 0 0 0.2 0.2 {}
T {N1} 65 -46 0 1 0.2 0.2 {}
T {P2} -65 -26 0 0 0.2 0.2 {}
T {N2} 65 -26 0 1 0.2 0.2 {}
T {P3} -65 -6 0 0 0.2 0.2 {}
T {N3} 65 -6 0 1 0.2 0.2 {}
T {P4} -65 14 0 0 0.2 0.2 {}
T {N4} 65 14 0 1 0.2 0.2 {}
T {B} -65 34 0 0 0.2 0.2 {}
T {@name} -70 -90 0 0 0.2 0.2 {}
T {@cell} -70 -76 0 0 0.2 0.2 {}
