ac_noise: output noise of the limiting amplifier

* ngspice 45 refuses a noise analysis under KLU, so this deck keeps the
* sparse solver. Its circuit is the one of benches/ac.sp without the
* wiring budget.
*
* On the parts view the sparse solver's gmin and source stepping fail at
* ss_cold and ff_cold, and ngspice then takes a transient operating point
* about 0.25 % off the ac deck's. rshunt puts 1 TOhm from every node to
* ground, which lets the stepping converge to the ac deck's point, and its
* noise is far below that of any device here.

.options num_threads=1 sparse rshunt=1e12

.param vcm = 1.4

Vdd vdd 0 dc {vdd} ac 0
Vcm cm 0 {vcm}
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac 0.5 180
Xdut inp inn outp outn vdd 0 0 limiting_amp
Cloadp outp 0 200f
Cloadn outn 0 200f

.control
* source stepping at once, as in ac.sp
option gminsteps=0
op
let noise_idd_ma = -i(vdd) * 1e3
echo "noise_idd_ma $&noise_idd_ma"
noise v(outp, outn) vinp dec 10 1e3 2e9
echo "onoise_total_v $&onoise_total"
setplot previous
wrdata ac_noise.txt onoise_spectrum
.endc
.end
