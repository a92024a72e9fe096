# signoff sim configuration of the L1 check in tests/hand_sizing.test. The
# deck is written by the test from the stage-1 load of the size table.
include = "signoff/primitives.limits.toml"

[library]
cells = ["res_array_w2p85_l2_s4_k2"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "load"
deck = "build/hand/l1/load.sp"
