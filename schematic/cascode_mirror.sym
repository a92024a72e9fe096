v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @cell"
template="name=x1 cell=none"}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 70 40 -70 40 {}
L 4 -70 40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 90 -20 70 -20 {}
L 4 -90 0 -70 0 {}
L 4 90 0 70 0 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=IN dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=OUT dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=VCAS dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=S dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=B dir=inout}
T {IN} -65 -26 0 0 0.2 0.2 {}
T {OUT} 65 -26 0 1 0.2 0.2 {}
T {VCAS} -65 -6 0 0 0.2 0.2 {}
T {S} 65 -6 0 1 0.2 0.2 {}
T {B} -65 14 0 0 0.2 0.2 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
T {@cell} -70 -56 0 0 0.2 0.2 {}
