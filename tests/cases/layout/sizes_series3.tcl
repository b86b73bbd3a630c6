# ============================================================================
# sizes_series3.tcl    Sizes with units of three devices in series
# ============================================================================
# Units of three 0.42/14 um devices in series.

unit_w      0.42
unit_l      14
unit_series 3
units_a     8
units_b     8
output_low  1.24
cascode_w   0.42
cascode_l   1
switch_w    0.42
switch_l    0.15
switch_device sky130_fd_pr__nfet_01v8_lvt
