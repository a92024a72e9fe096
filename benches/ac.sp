ac: small-signal bench of the limiting amplifier

* Operating point, the differential response with the offset loop closed,
* the same with the wiring budget between primitives added, the response
* to an AC source on VDD alone and the input admittance. The output noise
* runs in benches/ac_noise.sp, because ngspice 45 has no noise analysis
* under KLU. benches/ac_run.tcl runs both decks and benches/ac_post.tcl
* turns the sweeps into the ac figures.

.options num_threads=1 klu

.param vcm = 1.4

Vdd vdd 0 dc {vdd} ac 0
Vcm cm 0 {vcm}
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac 0.5 180
Xdut inp inn outp outn vdd 0 0 limiting_amp
Cloadp outp 0 200f
Cloadn outn 0 200f

* Wiring budget between primitives, zero until its own sweep. Each inner
* output gets 8 fF as a differential signal sees it, 4 fF to ground on
* each side and 2 fF from P to N, and each block output 15 fF.
Cwire1p xdut.o1p 0 0
Cwire1n xdut.o1n 0 0
Cwire1d xdut.o1p xdut.o1n 0
Cwire2p xdut.o2p 0 0
Cwire2n xdut.o2n 0 0
Cwire2d xdut.o2p xdut.o2n 0
Cwire3p xdut.o3p 0 0
Cwire3n xdut.o3n 0 0
Cwire3d xdut.o3p xdut.o3n 0
Cwire4p xdut.o4p 0 0
Cwire4n xdut.o4n 0 0
Cwire4d xdut.o4p xdut.o4n 0
Cwire5p outp 0 0
Cwire5n outn 0 0

.control
* On the parts view every form of gmin stepping fails before source
* stepping finds the operating point, and each analysis solves it again.
* gminsteps=0 goes to source stepping at once, which gives the same supply
* current on both views at all seven corners in about two thirds of the
* time. It is set here, not in .options, because the hand-sizing probe
* decks take this bench's circuit lines.
option gminsteps=0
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

* differential input
ac dec 20 1e3 1e10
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

* AC source on VDD alone, over the PSRR band
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 1e3 1e8
let out = v(outp) - v(outn)
wrdata ac_dd.txt out

* INP alone, INN held at AC ground
alter @vdd[acmag] = 0
alter @vinp[acmag] = 1
ac lin 1 625e6 625e6
let admittance = -i(vinp)
wrdata ac_cin.txt admittance

* differential input with the wiring budget, from 100 MHz up
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
foreach side p n
  alter cwire1$side = 4f
  alter cwire2$side = 4f
  alter cwire3$side = 4f
  alter cwire4$side = 4f
  alter cwire5$side = 15f
end
alter cwire1d = 2f
alter cwire2d = 2f
alter cwire3d = 2f
alter cwire4d = 2f
ac dec 20 1e8 1e10
let out = v(outp) - v(outn)
wrdata ac_dm_budget.txt out
.endc
.end
