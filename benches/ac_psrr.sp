ac_psrr: the PSRR sweeps of the limiting amplifier alone

* A mismatch sample is judged on PSRR only, so this deck runs just the
* two sweeps of benches/ac.sp that the PSRR figure reads, over its band.

.options num_threads=1 klu

.param vcm = 1.4

Vdd vdd 0 dc {vdd} ac 0
Vcm cm 0 {vcm}
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac 0.5 180
Xdut inp inn outp outn vdd 0 0 limiting_amp
Cloadp outp 0 200f
Cloadn outn 0 200f

.control
* On the parts view every form of gmin stepping fails before source
* stepping finds the operating point, and each analysis solves it again.
* gminsteps=0 goes to source stepping at once, which gives the same supply
* current on both views at all seven corners in about two thirds of the
* time. It is set here, not in .options, because the hand-sizing probe
* decks take this bench's circuit lines.
option gminsteps=0
ac dec 20 1e3 1e8
let out = v(outp) - v(outn)
wrdata ac_dm.txt out

alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 1e3 1e8
let out = v(outp) - v(outn)
wrdata ac_dd.txt out
.endc
.end
