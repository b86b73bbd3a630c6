# ============================================================================
# dac_spec.tcl    Good sizing specification for the size suite
# ============================================================================
# The synapse DAC's specification with two corners of the suite's limits
# file and fewer dies. Paths are read from this file's folder. The suite
# makes each bad case from an edited copy whose paths it makes absolute.

# Resolution and segmentation
bits               10
thermometer_bits   6
unit_current       250e-9

# Rows and corners
limits             limits.toml
full_scale_row     full_scale
corners            {tt_27 ff_m40}
inl_yield          0.98
dnl_yield          0.98

# A/B image of random return-to-zero mode
image_dbc          -66
image_share        0.90
record             256
cycles             31

# Numeric Monte Carlo
dies               1000
seed               20261219

# Fitted width families, the width check and the unit search
fits               {../../../fit/mismatch.tcl mismatch_w2.tcl}
width_check        widths.tcl
widths             {2 0.42 1}
series_max         2
length_step        1

# Confirmation of the chosen unit
confirm_pairs      100
confirm_seed       17
confirm_runs       2

# Local bias groups and the bias budget
groups             4
replica_units      {64 16 48 32}
tracking_current   2e-6
global_current     2e-6
bias_first         30e-6
bias_max           90e-6

order              ../order/mod4.tcl
local_width        1
global_width       1
load_width         0
gradient_linear    0.01
gradient_quadratic 0.01
gradient_budget    0.2

# Headroom and load
output_low         1.24
load_device        sky130_fd_pr__res_high_po
resistor_models    resistors.spice
load_spread        0.14
margin             0.05
source_target      0.1
margin_yield       0.98
margin_copies      20
margin_seed        19
margin_runs        2
margin_agreement   0.25

# Fixed devices
cascode_w          0.42
cascode_l          1
switch_devices     sky130_fd_pr__nfet_01v8
switch_w           0.42
switch_l           0.15
splitter_w         0.42
splitter_l         4
