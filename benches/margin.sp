margin: tail headroom of the limiting amplifier at its operating point

* V_DS - V_DSAT of the first finger of every tail mirror and cascode, read
* by benches/margin_post.tcl. The device names are the schematic's, so the
* bench runs on the schematic only.

.options num_threads=1

.param vcm = 1.4

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vinp inp cm 0
Vinn inn cm 0
Xdut inp inn outp outn vdd 0 0 limiting_amp
Cloadp outp 0 200f
Cloadn outn 0 200f

.control
op
let margin = v(xdut.xs1.xt1.inner_out) - @m.xdut.xs1.xt1.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs1.xt1.mo $&margin"
let margin = v(xdut.xs1.s1) - v(xdut.xs1.xt1.inner_out) - @m.xdut.xs1.xt1.xco1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs1.xt1.co $&margin"
let margin = v(xdut.xs1.xt2.inner_out) - @m.xdut.xs1.xt2.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs1.xt2.mo $&margin"
let margin = v(xdut.xs1.s2) - v(xdut.xs1.xt2.inner_out) - @m.xdut.xs1.xt2.xco1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs1.xt2.co $&margin"
let margin = v(xdut.xs2.xt1.inner_out) - @m.xdut.xs2.xt1.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs2.xt1.mo $&margin"
let margin = v(xdut.xs2.s1) - v(xdut.xs2.xt1.inner_out) - @m.xdut.xs2.xt1.xco1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs2.xt1.co $&margin"
let margin = v(xdut.xs2.xt2.inner_out) - @m.xdut.xs2.xt2.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs2.xt2.mo $&margin"
let margin = v(xdut.xs2.s2) - v(xdut.xs2.xt2.inner_out) - @m.xdut.xs2.xt2.xco1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs2.xt2.co $&margin"
let margin = v(xdut.xs3.xt1.inner_out) - @m.xdut.xs3.xt1.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs3.xt1.mo $&margin"
let margin = v(xdut.xs3.s1) - v(xdut.xs3.xt1.inner_out) - @m.xdut.xs3.xt1.xco1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs3.xt1.co $&margin"
let margin = v(xdut.xs3.xt2.inner_out) - @m.xdut.xs3.xt2.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs3.xt2.mo $&margin"
let margin = v(xdut.xs3.s2) - v(xdut.xs3.xt2.inner_out) - @m.xdut.xs3.xt2.xco1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs3.xt2.co $&margin"
let margin = v(xdut.xs4.xt1.inner_out) - @m.xdut.xs4.xt1.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs4.xt1.mo $&margin"
let margin = v(xdut.xs4.s1) - v(xdut.xs4.xt1.inner_out) - @m.xdut.xs4.xt1.xco1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs4.xt1.co $&margin"
let margin = v(xdut.xs4.xt2.inner_out) - @m.xdut.xs4.xt2.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs4.xt2.mo $&margin"
let margin = v(xdut.xs4.s2) - v(xdut.xs4.xt2.inner_out) - @m.xdut.xs4.xt2.xco1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs4.xt2.co $&margin"
let margin = v(xdut.xs5.xt1.inner_out) - @m.xdut.xs5.xt1.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs5.xt1.mo $&margin"
let margin = v(xdut.xs5.s1) - v(xdut.xs5.xt1.inner_out) - @m.xdut.xs5.xt1.xco1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs5.xt1.co $&margin"
let margin = v(xdut.xs5.xt2.inner_out) - @m.xdut.xs5.xt2.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs5.xt2.mo $&margin"
let margin = v(xdut.xs5.s2) - v(xdut.xs5.xt2.inner_out) - @m.xdut.xs5.xt2.xco1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xs5.xt2.co $&margin"
let margin = v(xdut.xloop.xstail.inner_out) - @m.xdut.xloop.xstail.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xloop.xstail.mo $&margin"
let margin = v(xdut.xloop.ss) - v(xdut.xloop.xstail.inner_out) - @m.xdut.xloop.xstail.xco1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xloop.xstail.co $&margin"
let margin = v(xdut.xloop.xftail.inner_out) - @m.xdut.xloop.xftail.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xloop.xftail.mo $&margin"
let margin = v(xdut.xloop.fs) - v(xdut.xloop.xftail.inner_out) - @m.xdut.xloop.xftail.xco1.msky130_fd_pr__nfet_01v8[vdsat]
echo "margin xloop.xftail.co $&margin"
.endc
.end
