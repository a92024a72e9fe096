* cascades of identical single-pole stages, behavioural
.param two_pi = 6.283185307179586

* gain at DC and a pole at fpole (Hz); the input draws no current
.subckt pole_stage in out gain=1 fpole=1
G1 0 out in 0 {gain / 1k}
R1 out 0 1k
C1 out 0 {1 / (two_pi * 1k * fpole)}
.ends

Vin in 0 dc 0 ac 1

{{chains}}

.options num_threads=1

.control
ac dec {{points}} {{start}} {{stop}}

* -3 dB point of every chain against its own gain at the lowest frequency
foreach out {{outputs}}
  let target = vm($out)[0] / sqrt(2)
  meas ac bw_$out when vm($out)=$&target
end
.endc

.end
