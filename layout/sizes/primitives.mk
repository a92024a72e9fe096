# Primitive sizes built and signed off. Each cell names its generator and
# the parameters passed after -- on the generator's command line.

DIFF_PAIRS := diff_pair_w2_f4 diff_pair_w2_f8_split diff_pair_w2_f16

GEN_diff_pair_w2_f4 := diff_pair
PARAMS_diff_pair_w2_f4 := w 2 l 0.15 fingers 4 dummies 1 source shared

GEN_diff_pair_w2_f8_split := diff_pair
PARAMS_diff_pair_w2_f8_split := w 2 l 0.15 fingers 8 dummies 1 source split

GEN_diff_pair_w2_f16 := diff_pair
PARAMS_diff_pair_w2_f16 := w 2 l 0.15 fingers 16 dummies 2 source shared

RES_ARRAYS := res_array_w2p85_l2_s4_k2 res_array_w2p85_l2_s4_k4 res_array_w0p35_l8_s4_k2 res_array_w5p73_l2_s4_k2

# about 1.5 kOhm a leg, limiting amplifier load
GEN_res_array_w2p85_l2_s4_k2 := res_array
PARAMS_res_array_w2p85_l2_s4_k2 := w 2.85 l 2 segments 4 legs 2

# the same load with four legs
GEN_res_array_w2p85_l2_s4_k4 := res_array
PARAMS_res_array_w2p85_l2_s4_k4 := w 2.85 l 2 segments 4 legs 4

# about 36 kOhm a leg, bias resistor
GEN_res_array_w0p35_l8_s4_k2 := res_array
PARAMS_res_array_w0p35_l8_s4_k2 := w 0.35 l 8 segments 4 legs 2

# about 0.75 kOhm a leg, low-gain load
GEN_res_array_w5p73_l2_s4_k2 := res_array
PARAMS_res_array_w5p73_l2_s4_k2 := w 5.73 l 2 segments 4 legs 2

MIRRORS := cascode_mirror_n_w5_l0p5_x1 cascode_mirror_n_w5_l0p5_x4 cascode_mirror_n_w5_l1_x4 cascode_mirror_p_w4_l1_x2 cascode_mirror_n_w5_l0p5_x8_split

# 0.2 mA half-tail of a gain stage
GEN_cascode_mirror_n_w5_l0p5_x1 := cascode_mirror
PARAMS_cascode_mirror_n_w5_l0p5_x1 := type nfet w 5 l 0.5 ref 4 ratio 1 cw 5 cl 0.5 dummies 1 source shared

# 0.4 mA half-tail from 0.1 mA
GEN_cascode_mirror_n_w5_l0p5_x4 := cascode_mirror
PARAMS_cascode_mirror_n_w5_l0p5_x4 := type nfet w 5 l 0.5 ref 2 ratio 4 cw 5 cl 0.5 dummies 1 source shared

# 0.6 mA half-tail from 0.15 mA, long channel for low noise
GEN_cascode_mirror_n_w5_l1_x4 := cascode_mirror
PARAMS_cascode_mirror_n_w5_l1_x4 := type nfet w 5 l 1 ref 4 ratio 4 cw 5 cl 1 dummies 1 source shared

# 20 uA to 40 uA, constant-gm bias cell
GEN_cascode_mirror_p_w4_l1_x2 := cascode_mirror
PARAMS_cascode_mirror_p_w4_l1_x2 := type pfet w 4 l 1 ref 2 ratio 2 cw 4 cl 0.5 dummies 1 source shared

# 1 to 8 core of the constant-gm bias, output sources on the bias resistor
GEN_cascode_mirror_n_w5_l0p5_x8_split := cascode_mirror
PARAMS_cascode_mirror_n_w5_l0p5_x8_split := type nfet w 5 l 0.5 ref 1 ratio 8 cw 5 cl 0.5 dummies 1 source split

MIM_ARRAYS := mim_array_u14_r4_c4_split mim_array_u11_r4_c4_split mim_array_u6_r2_c2 mim_array_u20_r2_c2
MIM_SPLITS := mim_array_u14_r4_c4_split mim_array_u11_r4_c4_split

# about 3.2 pF a side, offset loop C_F
GEN_mim_array_u14_r4_c4_split := mim_array
PARAMS_mim_array_u14_r4_c4_split := unit 14 rows 4 columns 4 split halves

# about 2 pF a side, sense-pair drain capacitors
GEN_mim_array_u11_r4_c4_split := mim_array
PARAMS_mim_array_u11_r4_c4_split := unit 11 rows 4 columns 4 split halves

# about 0.3 pF, degeneration C_S
GEN_mim_array_u6_r2_c2 := mim_array
PARAMS_mim_array_u6_r2_c2 := unit 6 rows 2 columns 2 split none

# about 3.2 pF, bias decoupling
GEN_mim_array_u20_r2_c2 := mim_array
PARAMS_mim_array_u20_r2_c2 := unit 20 rows 2 columns 2 split none

GUARD_RINGS := guard_ring_psub_w5_h5_nfet guard_ring_psub_w20_h10_nfet guard_ring_psub_w40_h40_r1_nfet guard_ring_nwell_w5_h5_pfet guard_ring_nwell_w20_h10_pfet guard_ring_nwell_w40_h40_r1_pfet guard_ring_dnw_w10_h10_nfet guard_ring_dnw_w20_h20_nfet guard_ring_dnw_w40_h40_nfet

GEN_guard_ring_psub_w5_h5_nfet := guard_ring
PARAMS_guard_ring_psub_w5_h5_nfet := kind psub width 5 height 5 ring 0.5 device nfet

GEN_guard_ring_psub_w20_h10_nfet := guard_ring
PARAMS_guard_ring_psub_w20_h10_nfet := kind psub width 20 height 10 ring 0.5 device nfet

# the nfet is 20 um from the ring, so it gets a local tap
GEN_guard_ring_psub_w40_h40_r1_nfet := guard_ring
PARAMS_guard_ring_psub_w40_h40_r1_nfet := kind psub width 40 height 40 ring 1 device nfet

GEN_guard_ring_nwell_w5_h5_pfet := guard_ring
PARAMS_guard_ring_nwell_w5_h5_pfet := kind nwell width 5 height 5 ring 0.5 device pfet

GEN_guard_ring_nwell_w20_h10_pfet := guard_ring
PARAMS_guard_ring_nwell_w20_h10_pfet := kind nwell width 20 height 10 ring 0.5 device pfet

# the pfet is 20 um from the ring's contacts, so it gets a local n-tap
GEN_guard_ring_nwell_w40_h40_r1_pfet := guard_ring
PARAMS_guard_ring_nwell_w40_h40_r1_pfet := kind nwell width 40 height 40 ring 1 device pfet

GEN_guard_ring_dnw_w10_h10_nfet := guard_ring
PARAMS_guard_ring_dnw_w10_h10_nfet := kind dnw width 10 height 10 ring 0.5 device nfet

# the nfet is within reach of the inner ring's contacts
GEN_guard_ring_dnw_w20_h20_nfet := guard_ring
PARAMS_guard_ring_dnw_w20_h20_nfet := kind dnw width 20 height 20 ring 0.5 device nfet

# the nfet is 20 um from the ring, so it gets a local tap
GEN_guard_ring_dnw_w40_h40_nfet := guard_ring
PARAMS_guard_ring_dnw_w40_h40_nfet := kind dnw width 40 height 40 ring 0.5 device nfet

PRIMITIVES := $(DIFF_PAIRS) $(RES_ARRAYS) $(MIRRORS) $(MIM_ARRAYS) $(GUARD_RINGS)
