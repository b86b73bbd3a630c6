# ============================================================================
# sizes_bias_12.tcl    A replica of 12 units
# ============================================================================
# As sizes_bias.tcl, with a replica that does not fill whole halves.

unit_w        0.42
unit_l        13
unit_series   2
units_a       8
units_b       8
output_low    1.24
cascode_w     0.42
cascode_l     1
switch_w      0.42
switch_l      0.15
splitter_w    0.42
splitter_l    4
replica_units 12
