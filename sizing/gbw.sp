* each gain stage alone on its next stages, beside the five-stage cut for the operating point
{{header}}
{{netlist}}

Vdd vdd 0 {vdd}

* the cut as cut.sp runs it, read at its operating point only
Vcm cm 0 {{cm}}
Xcut cm cm outp outn vdd 0 la_amp
Cloadp outp 0 200f
Cloadn outn 0 200f

* copies of each load leg and R_S on one volt
{{resistors}}

* Each stage alone at the cut's bias and input common mode, loaded by its
* next stage, which the stage after it loads in turn. Stage 1's copy
* carries the loop with its integrators held at the cut's output common
* mode, so that its outputs see the feedback pair's current and drains.
Vbn vbn 0 {{vbn}}
Vcasn vcasn 0 {{vcasn}}
{{copies}}

.control
op
{{op_probes}}
ac dec {{points}} {{start}} {{stop}}
{{ac_probes}}

* the same with the wiring budget
{{budget}}
ac dec {{points}} {{start}} {{stop}}
{{budget_probes}}
.endc
.end
