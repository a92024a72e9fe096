* single fingers and resistor legs of the limiting amplifier, for the hand lines
{{header}}

* each finger in saturation, gate swept from its own source
{{fingers}}

* each resistor leg across 1 V
{{legs}}

.control
op
{{resistances}}
{{sweeps}}
.endc
.end
