mim: half-to-half capacitance error of every split MiM array size, and the capacitance of every other size

* Each half is measured as a floating capacitor. An AC source drives its top
* plate while every other port is held at AC ground by its own source, so the
* current in the source on its bottom plate is the top-to-bottom capacitance
* alone, and the plates' capacitance to the substrate goes to ground. The two
* halves are measured one after the other in one run, so a mismatch sample
* sees both with the same draw.
* At 1 MHz a 2 pF half has about 80 kOhm of reactance, so a few ohms of plate wiring move the reading by far less than 1 ppm.
* half_error_pct is half A against half B and keeps its sign for the
* mismatch rows.

.options num_threads=1

* mim_array_u14_r4_c4_split: about 3.2 pF a side, offset loop C_F
Vta_u14 ta_u14 0 dc 0 ac 1
Vba_u14 ba_u14 0 dc 0 ac 0
Vtb_u14 tb_u14 0 dc 0 ac 0
Vbb_u14 bb_u14 0 dc 0 ac 0
Vb_u14 b_u14 0 0
Xu14 ta_u14 ba_u14 tb_u14 bb_u14 b_u14 mim_array_u14_r4_c4_split

* mim_array_u11_r4_c4_split: about 2 pF a side, sense-pair drain capacitors
Vta_u11 ta_u11 0 dc 0 ac 1
Vba_u11 ba_u11 0 dc 0 ac 0
Vtb_u11 tb_u11 0 dc 0 ac 0
Vbb_u11 bb_u11 0 dc 0 ac 0
Vb_u11 b_u11 0 0
Xu11 ta_u11 ba_u11 tb_u11 bb_u11 b_u11 mim_array_u11_r4_c4_split

* mim_array_u6_r2_c2: about 0.3 pF, degeneration C_S
Vt_u6 t_u6 0 dc 0 ac 1
Vbo_u6 bo_u6 0 dc 0 ac 0
Vb_u6 b_u6 0 0
Xu6 t_u6 bo_u6 b_u6 mim_array_u6_r2_c2

* mim_array_u20_r2_c2: about 3.2 pF, bias decoupling
Vt_u20 t_u20 0 dc 0 ac 1
Vbo_u20 bo_u20 0 dc 0 ac 0
Vb_u20 b_u20 0 0
Xu20 t_u20 bo_u20 b_u20 mim_array_u20_r2_c2

.control
* half A driven, and the unsplit arrays
ac lin 1 1meg 1meg
let cap_ff_mim_array_u14_r4_c4_split_a = 1e15 * imag(i(vba_u14)) / (2 * pi * real(frequency))
let cap_ff_mim_array_u11_r4_c4_split_a = 1e15 * imag(i(vba_u11)) / (2 * pi * real(frequency))
print cap_ff_mim_array_u14_r4_c4_split_a
print cap_ff_mim_array_u11_r4_c4_split_a
let cap_ff_mim_array_u6_r2_c2 = 1e15 * imag(i(vbo_u6)) / (2 * pi * real(frequency))
let cap_ff_mim_array_u20_r2_c2 = 1e15 * imag(i(vbo_u20)) / (2 * pi * real(frequency))
print cap_ff_mim_array_u6_r2_c2
print cap_ff_mim_array_u20_r2_c2

* half B driven, half A's figures stay in plot ac1
alter @vta_u14[acmag] = 0
alter @vtb_u14[acmag] = 1
alter @vta_u11[acmag] = 0
alter @vtb_u11[acmag] = 1
alter @vt_u6[acmag] = 0
alter @vt_u20[acmag] = 0
ac lin 1 1meg 1meg
let cap_ff_mim_array_u14_r4_c4_split_b = 1e15 * imag(i(vbb_u14)) / (2 * pi * real(frequency))
let cap_ff_mim_array_u11_r4_c4_split_b = 1e15 * imag(i(vbb_u11)) / (2 * pi * real(frequency))
print cap_ff_mim_array_u14_r4_c4_split_b
print cap_ff_mim_array_u11_r4_c4_split_b

let half_error_pct_mim_array_u14_r4_c4_split = 100 * (ac1.cap_ff_mim_array_u14_r4_c4_split_a / cap_ff_mim_array_u14_r4_c4_split_b - 1)
let half_error_pct_mim_array_u11_r4_c4_split = 100 * (ac1.cap_ff_mim_array_u11_r4_c4_split_a / cap_ff_mim_array_u11_r4_c4_split_b - 1)
print half_error_pct_mim_array_u14_r4_c4_split
print half_error_pct_mim_array_u11_r4_c4_split
.endc

.end
