v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @cell"
template="name=x1 cell=none"}
V {}
S {}
E {}
L 4 -70 -30 70 -30 {}
L 4 70 -30 70 30 {}
L 4 70 30 -70 30 {}
L 4 -70 30 -70 -30 {}
L 4 -90 -10 -70 -10 {}
L 4 90 -10 70 -10 {}
L 4 -90 10 -70 10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=TOP dir=inout}
B 5 87.5 -12.5 92.5 -7.5 {name=BOT dir=inout}
B 5 -92.5 7.5 -87.5 12.5 {name=B dir=inout}
T {TOP} -65 -16 0 0 0.2 0.2 {}
T {BOT} 65 -16 0 1 0.2 0.2 {}
T {B} -65 4 0 0 0.2 0.2 {}
T {@name} -70 -60 0 0 0.2 0.2 {}
T {@cell} -70 -46 0 0 0.2 0.2 {}
