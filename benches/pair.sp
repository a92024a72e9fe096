pair: systematic input offset of every diff pair size

* Each pair runs at the limiting amplifier's 12.5 uA per um of width, with
* loads that drop 0.4 V at balance. A servo of gain 1e4 drives the
* differential input until V(D1) = V(D2), and V(G1) - V(G2) is then the
* offset. The extracted pairs read within about 2 nV of zero, which is the
* solver's resolution, so the bench entry must list offset_uv in as_printed.

.options num_threads=1

Vdd vdd 0 {vdd}
.param vcm = 1.4
Vcm cm 0 {vcm}

* diff_pair_w2_f4: 8 um per side, 100 uA per side
Rload1_f4 vdd d1_f4 4k
Rload2_f4 vdd d2_f4 4k
Itail_f4 s_f4 0 200u
Eservo_f4 vid_f4 0 d1_f4 d2_f4 1e4
Eg1_f4 g1_f4 cm vid_f4 0 0.5
Eg2_f4 g2_f4 cm vid_f4 0 -0.5
Xf4 d1_f4 d2_f4 g1_f4 g2_f4 s_f4 0 diff_pair_w2_f4

* diff_pair_w2_f8_split: 16 um per side, 200 uA per side
* Rdegen sets D = 1 + gm Rdegen / 2 = 1.2 with gm = 2.6 mS (tt, 27 C).
Rload1_f8 vdd d1_f8 2k
Rload2_f8 vdd d2_f8 2k
Itail1_f8 s1_f8 0 200u
Itail2_f8 s2_f8 0 200u
Rdegen_f8 s1_f8 s2_f8 150
Eservo_f8 vid_f8 0 d1_f8 d2_f8 1e4
Eg1_f8 g1_f8 cm vid_f8 0 0.5
Eg2_f8 g2_f8 cm vid_f8 0 -0.5
Xf8 d1_f8 d2_f8 g1_f8 g2_f8 s1_f8 s2_f8 0 diff_pair_w2_f8_split

* diff_pair_w2_f16: 32 um per side, 400 uA per side
Rload1_f16 vdd d1_f16 1k
Rload2_f16 vdd d2_f16 1k
Itail_f16 s_f16 0 800u
Eservo_f16 vid_f16 0 d1_f16 d2_f16 1e4
Eg1_f16 g1_f16 cm vid_f16 0 0.5
Eg2_f16 g2_f16 cm vid_f16 0 -0.5
Xf16 d1_f16 d2_f16 g1_f16 g2_f16 s_f16 0 diff_pair_w2_f16

.control
op
let vos_uv_diff_pair_w2_f4 = 1e6 * (v(g1_f4) - v(g2_f4))
let vos_uv_diff_pair_w2_f8_split = 1e6 * (v(g1_f8) - v(g2_f8))
let vos_uv_diff_pair_w2_f16 = 1e6 * (v(g1_f16) - v(g2_f16))
print vos_uv_diff_pair_w2_f4
print vos_uv_diff_pair_w2_f8_split
print vos_uv_diff_pair_w2_f16
.endc

.end
