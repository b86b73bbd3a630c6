# ============================================================================
# sizes_no_unit_l.tcl    Sizes file without unit_l, which must fail
# ============================================================================

unit_w      2
unit_series 1
units_a     8
units_b     8
output_low  1.24
cascode_w   0.42
cascode_l   1
switch_w    0.42
switch_l    0.15
switch_device sky130_fd_pr__nfet_01v8_lvt
