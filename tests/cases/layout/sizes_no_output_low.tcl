# ============================================================================
# sizes_no_output_low.tcl    Sizes file without output_low
# ============================================================================
# The generator never reads output_low, so it must draw all the same.

unit_w      2
unit_l      14
unit_series 1
units_a     8
units_b     8
cascode_w   0.42
cascode_l   1
switch_w    0.42
switch_l    0.15
switch_device sky130_fd_pr__nfet_01v8_lvt
