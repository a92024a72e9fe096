* AM/PM shift of one gain stage: the tied pair on RC loads, and the stage in place before the next one
{{header}}
{{netlist}}

Vdd vdd 0 {vdd}
Vbn vbn 0 {{vbn}}
Vcasn vcasn 0 {{vcasn}}
Vcm cm 0 {{cm}}

* transfer sweep of the tied pair on its own loads
Vsweep sweep 0 dc 0
Esweepp sweepp cm sweep 0 0.5
Esweepn sweepn cm sweep 0 -0.5
Xswept sweepp sweepn sweptp sweptn vdd 0 vbn vcasn {{tied}}

* the same pair with its outputs held, for its current alone
Xheld sweepp sweepn heldp heldn vdd 0 vbn vcasn {{tied}}
Vheldp heldp 0 {{held}}
Vheldn heldn 0 {{held}}

* one differential sine a stage: the tied pairs, their held twins with the
* current through an ideal RC, and the stage in place
{{drives}}
.options reltol=1e-5 vntol=1e-9

.control
op
let out_cm = (v(o1p) + v(o1n)) / 2
echo "out_cm = $&out_cm"
let load_ohm = (v(vdd) - v(o1p)) / ({{side_b}}[id] * {{fingers}})
echo "load_ohm = $&load_ohm"

* C on each tied output from the load resistor alone
let cload = {{wrc}} / (2 * pi * {{frequency}} * load_ohm)
echo "cload = $&cload"
{{alters}}

* odd cubic through the differential output, least squares
dc vsweep {{sweep_from}} {{sweep_to}} {{sweep_step}}
let vin = v(sweep)
let vout = v(sweptp) - v(sweptn)
let s2 = mean(vin^2)
let s4 = mean(vin^4)
let s6 = mean(vin^6)
let c1 = mean(vout * vin)
let c3 = mean(vout * vin^3)
let det = s2 * s6 - s4 * s4
let alpha1 = (c1 * s6 - c3 * s4) / det
let alpha3 = (s2 * c3 - s4 * c1) / det
echo "alpha1 = $&alpha1"
echo "alpha3 = $&alpha3"
let residual = sqrt(mean((vout - alpha1 * vin - alpha3 * vin^3)^2))
echo "fit_residual = $&residual"
let iout = i(vheldp) - i(vheldn)
let c1 = mean(iout * vin)
let c3 = mean(iout * vin^3)
let held_alpha1 = (c1 * s6 - c3 * s4) / det
let held_alpha3 = (s2 * c3 - s4 * c1) / det
echo "held_alpha1 = $&held_alpha1"
echo "held_alpha3 = $&held_alpha3"
let residual = sqrt(mean((iout - held_alpha1 * vin - held_alpha3 * vin^3)^2))
echo "held_residual = $&residual"

ac dec 400 1e7 2e10
let gain = db(v(o1p) - v(o1n))
meas ac gain_low find gain at=1e7
let down = gain_low - 3
meas ac f3db when gain=down fall=1

* the ideal RC of the held pairs at the tied stage's pole
let cideal = 1 / (2 * pi * f3db * {{ideal_ohm}})
{{ideal_alters}}

tran {{step}} {{stop}} {{start}} {{step}}
{{measures}}
.endc
.end
