# Drain and source junctions of one finger as drawn

namespace eval hc {
    # Contacted diffusion past the gate on each side of an unshared nf 1
    # finger. It is gate_to_diffcont (0.145, to the contact centre) plus half
    # of contact_size (0.17) plus diff_surround (0.06) in the kit's
    # libs.tech/magic/sky130A.tcl, and Magic extracts the same.
    variable diffusion_length 0.29
}

proc hc::junctions {w} {
    variable diffusion_length
    if {![string is double -strict $w] || !($w > 0 && $w < Inf)} {
        error "finger width '$w' is not a positive number"
    }
    set area [format %.6g [expr {$w * $diffusion_length}]]
    set perimeter [format %.6g [expr {2 * ($w + $diffusion_length)}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}
