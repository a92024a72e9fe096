ac: small-signal bench of the limiting amplifier

* Operating point, the differential response with the offset loop closed,
* the response to an AC source on VDD alone, the input admittance and the
* output noise, in one run. The sweeps go to files in the run folder, and
* benches/ac_post.tcl turns them into the ac figures.

.options num_threads=1

.param vcm = 1.4

Vdd vdd 0 dc {vdd} ac 0
Vcm cm 0 {vcm}
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac 0.5 180
Xdut inp inn outp outn vdd 0 0 limiting_amp
Cloadp outp 0 200f
Cloadn outn 0 200f

.control
op
let idd_ma = -i(vdd) * 1e3
echo "idd_ma = $&idd_ma"
let loop_vdiff_mv = (v(xdut.xloop.dp) - v(xdut.xloop.dn)) * 1e3
echo "loop_vdiff_mv = $&loop_vdiff_mv"

* each stage's output common mode, reported
let out_cm_1 = (v(xdut.o1p) + v(xdut.o1n)) / 2
echo "out_cm_1 = $&out_cm_1"
let out_cm_2 = (v(xdut.o2p) + v(xdut.o2n)) / 2
echo "out_cm_2 = $&out_cm_2"
let out_cm_3 = (v(xdut.o3p) + v(xdut.o3n)) / 2
echo "out_cm_3 = $&out_cm_3"
let out_cm_4 = (v(xdut.o4p) + v(xdut.o4n)) / 2
echo "out_cm_4 = $&out_cm_4"
let out_cm_5 = (v(outp) + v(outn)) / 2
echo "out_cm_5 = $&out_cm_5"

* V_DS - V_DSAT of the first finger of every tail mirror and cascode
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

* differential input
ac dec 50 1e3 1e10
let out = v(outp) - v(outn)
wrdata ac_dm.txt out

* each stage's gain at 100 MHz, reported
let stage = db(v(xdut.o1p) - v(xdut.o1n)) - db(v(inp) - v(inn))
meas ac stage_db_1 find stage at=100e6
let stage = db(v(xdut.o2p) - v(xdut.o2n)) - db(v(xdut.o1p) - v(xdut.o1n))
meas ac stage_db_2 find stage at=100e6
let stage = db(v(xdut.o3p) - v(xdut.o3n)) - db(v(xdut.o2p) - v(xdut.o2n))
meas ac stage_db_3 find stage at=100e6
let stage = db(v(xdut.o4p) - v(xdut.o4n)) - db(v(xdut.o3p) - v(xdut.o3n))
meas ac stage_db_4 find stage at=100e6
let stage = db(v(outp) - v(outn)) - db(v(xdut.o4p) - v(xdut.o4n))
meas ac stage_db_5 find stage at=100e6

* AC source on VDD alone
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 50 1e3 1e10
let out = v(outp) - v(outn)
wrdata ac_dd.txt out

* INP alone, INN held at AC ground
alter @vdd[acmag] = 0
alter @vinp[acmag] = 1
ac lin 1 625e6 625e6
let admittance = -i(vinp)
wrdata ac_cin.txt admittance

* output noise, integrated by ngspice and as a spectrum
noise v(outp, outn) vinp dec 50 1e3 2e9
echo "onoise_total_v $&onoise_total"
setplot previous
wrdata ac_noise.txt onoise_spectrum
.endc
.end
