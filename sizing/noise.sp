* stage 1 of the limiting amplifier alone, loaded by stage 2, noise at its drains
* The run folders hold this deck as filled in by noise::deck (sizing/noise.tcl).
{{header}}
{{netlist}}

Vdd vdd 0 {vdd}
Vbn vbn 0 {{vbn}}
Vcasn vcasn 0 {{vcasn}}
Vcm cm 0 {{cm}}

* ideal balun, so the input-referred noise is that of the differential input
Vin in 0 dc 0 ac 1
Einp inp cm in 0 0.5
Einn inn cm in 0 -0.5
X1 inp inn o1p o1n vdd 0 vbn vcasn la_stage1
X2 o1p o1n o2p o2n vdd 0 vbn vcasn la_stage2

* copies of a load leg and of R_S on 1 uA, for their resistance at this temperature
Iload 0 rload 1u
{{load_copy}}
Irs 0 rrs 1u
{{rs_copy}}

* A lone pair finger and a lone half-tail finger held at the stage's node
* voltages by ideal copies. Their drain current noise, read through a 1 ohm
* transresistance, gives gamma. Only their own generators are read, because
* the copies also carry the stage's noise.
Epd probe_pair_supply 0 o1n 0 1
Vpd probe_pair_supply probe_pair_drain 0
Eps probe_pair_source 0 x1.s1 0 1
{{probe_pair}}
Hpd probe_pair_out 0 Vpd 1
Etd probe_tail_supply 0 x1.t1_out 0 1
Vtd probe_tail_supply probe_tail_drain 0
{{probe_tail}}
Htd probe_tail_out 0 Vtd 1

.control
op
{{op_probes}}

* A run at one frequency makes no summary plot, so the three density plots
* are noise1, noise2 and noise3, and the sweep's summary is noise5.
noise v(o1p,o1n) vin lin 1 {{frequency}} {{frequency}} 1
setplot noise1
let onoise_sq = onoise_spectrum^2
echo "onoise_sq = $&onoise_sq"
let gain_sq = (onoise_spectrum / inoise_spectrum)^2
echo "gain_sq = $&gain_sq"
{{groups}}

noise v(probe_pair_out) vin lin 1 {{frequency}} {{frequency}} 1
setplot noise2
{{probe_pair_noise}}

noise v(probe_tail_out) vin lin 1 {{frequency}} {{frequency}} 1
setplot noise3
{{probe_tail_noise}}

noise v(o1p,o1n) vin dec {{points}} {{start}} {{stop}} 1
setplot noise5
{{flicker}}
.endc
.end
