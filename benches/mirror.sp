mirror: output-to-reference ratio error of every cascoded mirror size

* Each mirror takes its design reference current at IN, and OUT is held at
* mid-rail by a voltage source whose current is the output. VCAS comes from
* a replica stack of kit devices in the bench: a diode-connected cascode
* finger at the reference finger current, standing on a device in triode
* whose gate is also VCAS. The mirror's drains then sit near the triode
* drop, which moves with the kit's process and temperature. The triode
* devices are sized so that V_DS - V_DSAT of every mirror and cascode
* finger stays at 0.1 V or more at every corner on the written netlists.
* ratio_error_pct keeps its sign for the mismatch rows.

.options num_threads=1

Vdd vdd 0 {vdd}
Vmid mid 0 0.9

* cascode_mirror_n_w5_l0p5_x1: 0.2 mA in, 0.2 mA out, 50 uA a finger
Iref_x1 vdd in_x1 200u
Ibias_x1 vdd vcas_x1 50u
Xcas_x1 vcas_x1 vcas_x1 drop_x1 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5
Xtriode_x1 drop_x1 vcas_x1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1
Vout_x1 mid out_x1 0
Xx1 in_x1 out_x1 vcas_x1 0 0 cascode_mirror_n_w5_l0p5_x1

* cascode_mirror_n_w5_l0p5_x4: 0.1 mA in, 0.4 mA out, 50 uA a finger
Iref_x4 vdd in_x4 100u
Ibias_x4 vdd vcas_x4 50u
Xcas_x4 vcas_x4 vcas_x4 drop_x4 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5
Xtriode_x4 drop_x4 vcas_x4 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1
Vout_x4 mid out_x4 0
Xx4 in_x4 out_x4 vcas_x4 0 0 cascode_mirror_n_w5_l0p5_x4

* cascode_mirror_n_w5_l1_x4: 0.15 mA in, 0.6 mA out, 37.5 uA a finger
Iref_l1 vdd in_l1 150u
Ibias_l1 vdd vcas_l1 37.5u
Xcas_l1 vcas_l1 vcas_l1 drop_l1 0 sky130_fd_pr__nfet_01v8 w=5 l=1
Xtriode_l1 drop_l1 vcas_l1 0 0 sky130_fd_pr__nfet_01v8 w=1.1 l=1
Vout_l1 mid out_l1 0
Xl1 in_l1 out_l1 vcas_l1 0 0 cascode_mirror_n_w5_l1_x4

* cascode_mirror_p_w4_l1_x2: 20 uA out of IN, 40 uA out, 10 uA a finger
Iref_p2 in_p2 0 20u
Ibias_p2 vcas_p2 0 10u
Xcas_p2 vcas_p2 vcas_p2 drop_p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
Xtriode_p2 drop_p2 vcas_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2
Vout_p2 out_p2 mid 0
Xp2 in_p2 out_p2 vcas_p2 vdd vdd cascode_mirror_p_w4_l1_x2

* cascode_mirror_n_w5_l0p5_x8_split: 25 uA in, 0.2 mA out, 25 uA a finger
Iref_s8 vdd in_s8 25u
Ibias_s8 vdd vcas_s8 25u
Xcas_s8 vcas_s8 vcas_s8 drop_s8 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5
Xtriode_s8 drop_s8 vcas_s8 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
Vout_s8 mid out_s8 0
Xs8 in_s8 out_s8 vcas_s8 0 0 0 cascode_mirror_n_w5_l0p5_x8_split

.control
op

* each Vout reads positive for current leaving OUT in the mirror's own direction
let ratio_error_pct_cascode_mirror_n_w5_l0p5_x1 = 100 * (i(Vout_x1) / (1 * 200u) - 1)
let ratio_error_pct_cascode_mirror_n_w5_l0p5_x4 = 100 * (i(Vout_x4) / (4 * 100u) - 1)
let ratio_error_pct_cascode_mirror_n_w5_l1_x4 = 100 * (i(Vout_l1) / (4 * 150u) - 1)
let ratio_error_pct_cascode_mirror_p_w4_l1_x2 = 100 * (i(Vout_p2) / (2 * 20u) - 1)
let ratio_error_pct_cascode_mirror_n_w5_l0p5_x8_split = 100 * (i(Vout_s8) / (8 * 25u) - 1)
print ratio_error_pct_cascode_mirror_n_w5_l0p5_x1
print ratio_error_pct_cascode_mirror_n_w5_l0p5_x4
print ratio_error_pct_cascode_mirror_n_w5_l1_x4
print ratio_error_pct_cascode_mirror_p_w4_l1_x2
print ratio_error_pct_cascode_mirror_n_w5_l0p5_x8_split
.endc

.end
