# ============================================================================
# sizes.tcl    Sizes for the netlister's tests
# ============================================================================
# A test input in the form of design/synapse_dac/sizes.tcl, with sizes that
# differ from the design's so that a copied value would show.

unit_w          1.5
unit_l          12
unit_series     1
units_a         7
units_b         8
output_low      1.3
cascode_w       0.5
cascode_l       2
switch_w        0.42
switch_l        0.18
switch_device   sky130_fd_pr__nfet_01v8_lvt
splitter_w      0.42
splitter_l      4
replica_units   32
load_ohm        1900.5
