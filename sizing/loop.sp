* limiting amplifier with its offset loop closed, transistor level
{{header}}
{{netlist}}

Vdd vdd 0 {vdd}
Vcm cm 0 {{cm}}
Vinp inp cm dc 0 ac 0.5
Vinn inn cm dc 0 ac 0.5 180
Xamp inp inn outp outn vdd 0 la_amp
Cloadp outp 0 200f
Cloadn outn 0 200f

* test current into the outputs, off until the second small-signal run
Itestp 0 outp dc 0 ac 0
Itestn 0 outn dc 0 ac 0 180

* copies of R_F a side, R_S and one half of C_F and of the drain capacitor,
* on their own sources, to read them at the corner. Both ends of the R_F copy
* carry the same AC source, so its AC current is its own capacitance.
Vrf_a rf_a 0 dc {{rf_high}} ac 1
Vrf_b rf_b 0 dc {{rf_low}} ac 1
Xrf rf_a rf_b 0 la_probe_rf
Vrs_a rs_a 0 {{rs_high}}
Vrs_b rs_b 0 {{rs_low}}
Xrs rs_a rs_b 0 la_probe_rs
Vcf cf_a 0 dc {{cm}} ac 1
Xcf cf_a 0 la_probe_cf
Vcd cd_a 0 dc {{cm}} ac 1
Xcd cd_a 0 la_probe_cd

.control
op
let idd_ma = -i(vdd) * 1e3
echo "idd_ma = $&idd_ma"
let r_f = ({{rf_high}} - {{rf_low}}) / -i(vrf_a)
echo "r_f = $&r_f"
let r_s = ({{rs_high}} - {{rs_low}}) / -i(vrs_a)
echo "r_s = $&r_s"
{{op_probes}}

* closed-loop response
ac dec {{points}} 10 2e10
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=100e6
let down = gain_db - 3
meas ac low_hz when gain=down cross=last from=10 to=100e6
meas ac bw_hz when gain=down fall=1 from=100e6
let bw_mhz = bw_hz / 1e6
echo "bw_mhz = $&bw_mhz"
meas ac peak_db max gain from=1e3 to=100e6
let low_peaking_db = peak_db - gain_db
echo "low_peaking_db = $&low_peaking_db"

* Two runs at one low frequency, the input driven in the first and the
* outputs in the second. Stage 1's output is k (G_m1 v_in + g_mf v_fb) in
* both, so the pair of runs gives r = g_mf / G_m1 with the loop closed.
ac lin 1 {{probe_hz}} {{probe_hz}}
let cf_f = -imag(i(vcf)) / (2 * pi * {{probe_hz}})
echo "cf_f = $&cf_f"
let cd_f = -imag(i(vcd)) / (2 * pi * {{probe_hz}})
echo "cd_f = $&cd_f"
let crf_f = -imag(i(vrf_a) + i(vrf_b)) / (2 * pi * {{probe_hz}})
echo "crf_f = $&crf_f"
let in_1 = v(inp) - v(inn)
let out1_1 = v(xamp.o1p) - v(xamp.o1n)
let fb_1 = v(xamp.xloop.dp) - v(xamp.xloop.dn)
let gate_1 = v(xamp.xloop.gp) - v(xamp.xloop.gn)
let sense_gain_sim = real(-fb_1 / gate_1)
echo "sense_gain_sim = $&sense_gain_sim"
set probe_plot = $curplot

alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @itestp[acmag] = 1e-6
alter @itestn[acmag] = 1e-6
ac lin 1 {{probe_hz}} {{probe_hz}}
let out1_2 = v(xamp.o1p) - v(xamp.o1n)
let fb_2 = v(xamp.xloop.dp) - v(xamp.xloop.dn)
let k_gmf = out1_2 / fb_2
let k_gm1 = ({$probe_plot}.out1_1 - k_gmf * {$probe_plot}.fb_1) / {$probe_plot}.in_1
let ratio_sim = real(k_gmf / k_gm1)
echo "ratio_sim = $&ratio_sim"
.endc
.end
