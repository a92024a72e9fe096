* known output crossings for the AM/PM crossing measures, after an input sine at 625 MHz
* Input crossings fall at 2.4 ns and rise at 3.2 ns. Output 1 crosses 70 ps after a
* fall and 40 ps after a rise, output 2 crosses 10 ps after a fall and 25 ps after a rise.

Vd1 d1 0 dc 0 sin(0 5m 625e6)
Vd2 d2 0 dc 0 sin(0 60m 625e6)
Vo1 o1p 0 pwl(0 1 2.46n 1 2.48n -1 3.23n -1 3.25n 1 {{stop}} 1)
Vo2 o2p 0 {{second}}
R1 o1n 0 1k
R2 o2n 0 1k

.control
tran {{step}} {{stop}} {{start}} {{step}}
{{measures}}
.endc
.end
