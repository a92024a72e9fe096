startup: supply ramps of the limiting amplifier with no .nodeset

* VDD and the input common mode rise together from 0 V, once in 1 us and
* once in 100 us, and the supply current is read 40 us after each ramp.
* benches/startup_post.tcl compares it with the operating point at 1.8 V.
* The operating point takes the sources' dc values, the transients their
* ramps.

.options num_threads=1

.param vcm = 1.4
.param ramp = 1u

Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vcm cm 0 dc {vcm} pwl(0 0 {ramp} {vcm})
Vinp inp cm 0
Vinn inn cm 0
Xdut inp inn outp outn vdd 0 0 limiting_amp
Cloadp outp 0 200f
Cloadn outn 0 200f

.control
op
let idd_op_ma = -i(vdd) * 1e3
echo "idd_op_ma = $&idd_op_ma"
let vdd_op = v(vdd)
echo "vdd_op = $&vdd_op"

* 1 us ramp
tran 20n 41u
meas tran idd_1us find i(vdd) at=41u
meas tran vdd_1us find v(vdd) at=41u
meas tran vbn_1us find v(xdut.vbn) at=41u
meas tran vcasn_1us find v(xdut.vcasn) at=41u
let idd_1us_ma = -idd_1us * 1e3
echo "idd_1us_ma = $&idd_1us_ma"

* 100 us ramp
alterparam ramp = 100u
reset
tran 1u 140u
meas tran idd_100us find i(vdd) at=140u
meas tran vdd_100us find v(vdd) at=140u
meas tran vbn_100us find v(xdut.vbn) at=140u
meas tran vcasn_100us find v(xdut.vcasn) at=140u
let idd_100us_ma = -idd_100us * 1e3
echo "idd_100us_ma = $&idd_100us_ma"
.endc
.end
