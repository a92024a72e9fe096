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

* Wiring budget between primitives, zero until its own sweep, as in the ac
* bench: 4 fF to ground on each side of every inner output and 2 fF from P
* to N, and 15 fF on each block output.
Cwire1p xcut.o1p 0 0
Cwire1n xcut.o1n 0 0
Cwire1d xcut.o1p xcut.o1n 0
Cwire2p xcut.o2p 0 0
Cwire2n xcut.o2n 0 0
Cwire2d xcut.o2p xcut.o2n 0
Cwire3p xcut.o3p 0 0
Cwire3n xcut.o3n 0 0
Cwire3d xcut.o3p xcut.o3n 0
Cwire4p xcut.o4p 0 0
Cwire4n xcut.o4n 0 0
Cwire4d xcut.o4p xcut.o4n 0
Cwire5p outp 0 0
Cwire5n outn 0 0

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

* the same with the wiring budget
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
ac dec 200 1e6 1e11
let gain = db(v(outp) - v(outn))
meas ac gain_budget_db find gain at=100e6
let down = gain_budget_db - 3
meas ac bw_budget_hz when gain=down fall=1 from=100e6
let bw_budget_mhz = bw_budget_hz / 1e6
echo "bw_budget_mhz = $&bw_budget_mhz"
meas ac peak_budget_db max gain from=100e6 to=2e10
let peaking_budget_db = peak_budget_db - gain_budget_db
echo "peaking_budget_db = $&peaking_budget_db"
{{budget_probes}}
.endc
.end
