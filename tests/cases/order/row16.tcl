# ============================================================================
# row16.tcl    Row of 16 slots without block widths, a test input
# ============================================================================

bits               8
thermometer_bits   4
groups             4
local_width        0
global_width       0
load_width         0
gradient_linear    0.01
gradient_quadratic 0.01
gradient_budget    0.2
