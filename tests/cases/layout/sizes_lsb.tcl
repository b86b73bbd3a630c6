# ============================================================================
# sizes_lsb.tcl    Sizes with the splitter of the LSB cell
# ============================================================================
# Units of two 0.42/13 um devices in series and the LSB splitter of 0.42/4 um.

unit_w      0.42
unit_l      13
unit_series 2
units_a     8
units_b     8
output_low  1.24
cascode_w   0.42
cascode_l   1
switch_w    0.42
switch_l    0.15
switch_device sky130_fd_pr__nfet_01v8_lvt
splitter_w  0.42
splitter_l  4
