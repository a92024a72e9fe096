v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @cell"
template="name=x1 cell=none"}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 90 -30 70 -30 {}
L 4 90 -10 70 -10 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 -10 -70 -10 {}
L 4 90 10 70 10 {}
L 4 90 30 70 30 {}
L 4 -90 10 -70 10 {}
B 5 87.5 -32.5 92.5 -27.5 {name=D1 dir=inout}
B 5 87.5 -12.5 92.5 -7.5 {name=D2 dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=G1 dir=inout}
B 5 -92.5 -12.5 -87.5 -7.5 {name=G2 dir=inout}
B 5 87.5 7.5 92.5 12.5 {name=S1 dir=inout}
B 5 87.5 27.5 92.5 32.5 {name=S2 dir=inout}
B 5 -92.5 7.5 -87.5 12.5 {name=B dir=inout}
T {D1} 65 -36 0 1 0.2 0.2 {}
T {D2} 65 -16 0 1 0.2 0.2 {}
T {G1} -65 -36 0 0 0.2 0.2 {}
T {G2} -65 -16 0 0 0.2 0.2 {}
T {S1} 65 4 0 1 0.2 0.2 {}
T {S2} 65 24 0 1 0.2 0.2 {}
T {B} -65 4 0 0 0.2 0.2 {}
T {@name} -70 -80 0 0 0.2 0.2 {}
T {@cell} -70 -66 0 0 0.2 0.2 {}
