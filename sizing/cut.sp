* five-stage cut of the limiting amplifier with its bias and offset loop
{{header}}
{{netlist}}

Vdd vdd 0 {vdd}
Vcm cm 0 {{cm}}
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac 0.5 180
Xcut inp inn outp outn vdd 0 la_amp
Cloadp outp 0 200f
Cloadn outn 0 200f

.control
op
let idd_ma = -i(vdd) * 1e3
echo "idd_ma = $&idd_ma"
{{op_probes}}
ac dec 200 1e6 1e11
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=100e6
let down = gain_db - 3
meas ac bw_hz when gain=down fall=1 from=100e6
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"
meas ac peak_db max gain from=100e6 to=2e10
let peaking_db = peak_db - gain_db
echo "peaking_db = $&peaking_db"
{{ac_probes}}
.endc
.end
