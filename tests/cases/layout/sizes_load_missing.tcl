# ============================================================================
# sizes_load_missing.tcl    Sizes file without load_ohm
# ============================================================================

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
