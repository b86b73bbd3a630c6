# ============================================================================
# latch.tcl    Device sizes of the latch and switch drivers
# ============================================================================
# Read by the netlister and by the layout generators, so that both views
# carry the same sizes. Sizes in um. Every PMOS is the high-threshold device,
# which keeps the driver's PMOS nearly off while the pass transistor leaves
# its input a threshold below VDDD.

namespace eval latch {
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8_hvt

    #        device          type   W     L
    variable devices {
        input_p         pfet   0.42  0.15
        input_n         nfet   0.42  0.15
        pass_p          nfet   0.42  0.15
        pass_n          nfet   0.42  0.15
        driver_p_p      pfet   0.84  0.15
        driver_p_n      nfet   0.42  0.15
        driver_n_p      pfet   0.84  0.15
        driver_n_n      nfet   0.42  0.15
    }
}
