# ============================================================================
# sizes_series3.tcl    Sizes with units of three devices in series
# ============================================================================
# Units of three 0.42/14 um devices in series, with fewer units in half A
# than in half B, and switches of the kit's standard NMOS.

unit_w          0.42
unit_l          14
unit_series     3
units_a         5
units_b         6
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
