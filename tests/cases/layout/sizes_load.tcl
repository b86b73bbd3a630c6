# ============================================================================
# sizes_load.tcl    Sizes for the load generator's tests
# ============================================================================
# A test input in the form of design/synapse_dac/sizes.tcl, holding the keys
# of dac_cell and lsb_cell and the load of that file.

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
splitter_w  0.42
splitter_l  4
load_ohm    1772.6
