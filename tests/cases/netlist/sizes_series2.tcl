# ============================================================================
# sizes_series2.tcl    Sizes with units of two devices in series
# ============================================================================
# Units of two 0.42/13 um devices in series, with fewer units in half A than
# in half B, and switches of the kit's standard NMOS.

unit_w          0.42
unit_l          13
unit_series     2
units_a         7
units_b         8
output_low      1.24
cascode_w       0.5
cascode_l       2
switch_w        0.42
switch_l        0.18
switch_device   sky130_fd_pr__nfet_01v8
splitter_w      0.42
splitter_l      4
replica_units   32
load_ohm        1900.5
