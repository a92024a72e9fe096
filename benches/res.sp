res: leg-to-leg resistance error of every res array size

* Each leg carries its own DC current from Pk to Nk, and every Nk is held at
* 0.9 V, so all legs see the same bias to the substrate. The legs of one size
* carry equal currents, which drop about 0.4 V at tt, and the ratio of two
* drops is then the ratio of the two leg resistances, heads and wiring
* included. leg_error_pct is leg 2 against leg 1 and keeps its sign for the
* mismatch rows. spread_pct is the largest leg over the smallest.

.options num_threads=1

Vn n 0 0.9

* res_array_w2p85_l2_s4_k2: about 1.5 kOhm a leg, the limiting amplifier's 270 uA
I1_k2 0 p1_k2 270u
I2_k2 0 p2_k2 270u
Xk2 p1_k2 n p2_k2 n 0 res_array_w2p85_l2_s4_k2

* res_array_w2p85_l2_s4_k4: the same legs, four of them
I1_k4 0 p1_k4 270u
I2_k4 0 p2_k4 270u
I3_k4 0 p3_k4 270u
I4_k4 0 p4_k4 270u
Xk4 p1_k4 n p2_k4 n p3_k4 n p4_k4 n 0 res_array_w2p85_l2_s4_k4

* res_array_w0p35_l8_s4_k2: about 36 kOhm a leg, 11 uA
I1_w0p35 0 p1_w0p35 11u
I2_w0p35 0 p2_w0p35 11u
Xw0p35 p1_w0p35 n p2_w0p35 n 0 res_array_w0p35_l8_s4_k2

* res_array_w5p73_l2_s4_k2: about 0.75 kOhm a leg, 540 uA
I1_w5p73 0 p1_w5p73 540u
I2_w5p73 0 p2_w5p73 540u
Xw5p73 p1_w5p73 n p2_w5p73 n 0 res_array_w5p73_l2_s4_k2

.control
op

* leg drops, one vector per size
let drop_k2 = vector(2)
let drop_k2[0] = v(p1_k2) - v(n)
let drop_k2[1] = v(p2_k2) - v(n)
let drop_k4 = vector(4)
let drop_k4[0] = v(p1_k4) - v(n)
let drop_k4[1] = v(p2_k4) - v(n)
let drop_k4[2] = v(p3_k4) - v(n)
let drop_k4[3] = v(p4_k4) - v(n)
let drop_w0p35 = vector(2)
let drop_w0p35[0] = v(p1_w0p35) - v(n)
let drop_w0p35[1] = v(p2_w0p35) - v(n)
let drop_w5p73 = vector(2)
let drop_w5p73[0] = v(p1_w5p73) - v(n)
let drop_w5p73[1] = v(p2_w5p73) - v(n)

let leg_error_pct_res_array_w2p85_l2_s4_k2 = 100 * (drop_k2[1] / drop_k2[0] - 1)
let leg_error_pct_res_array_w2p85_l2_s4_k4 = 100 * (drop_k4[1] / drop_k4[0] - 1)
let leg_error_pct_res_array_w0p35_l8_s4_k2 = 100 * (drop_w0p35[1] / drop_w0p35[0] - 1)
let leg_error_pct_res_array_w5p73_l2_s4_k2 = 100 * (drop_w5p73[1] / drop_w5p73[0] - 1)
let spread_pct_res_array_w2p85_l2_s4_k2 = 100 * (vecmax(drop_k2) / vecmin(drop_k2) - 1)
let spread_pct_res_array_w2p85_l2_s4_k4 = 100 * (vecmax(drop_k4) / vecmin(drop_k4) - 1)
let spread_pct_res_array_w0p35_l8_s4_k2 = 100 * (vecmax(drop_w0p35) / vecmin(drop_w0p35) - 1)
let spread_pct_res_array_w5p73_l2_s4_k2 = 100 * (vecmax(drop_w5p73) / vecmin(drop_w5p73) - 1)

print leg_error_pct_res_array_w2p85_l2_s4_k2
print leg_error_pct_res_array_w2p85_l2_s4_k4
print leg_error_pct_res_array_w0p35_l8_s4_k2
print leg_error_pct_res_array_w5p73_l2_s4_k2
print spread_pct_res_array_w2p85_l2_s4_k2
print spread_pct_res_array_w2p85_l2_s4_k4
print spread_pct_res_array_w0p35_l8_s4_k2
print spread_pct_res_array_w5p73_l2_s4_k2
.endc

.end
