# ============================================================================
# sizes_load_low.tcl    Sizes file with a load below the head resistance
# ============================================================================
# The heads of a res_high_po_1p41 alone give about 221 ohm at any length,
# so 200 ohm would need a negative length.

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
load_ohm    200
