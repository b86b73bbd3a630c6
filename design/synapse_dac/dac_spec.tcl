# ============================================================================
# dac_spec.tcl    Sizing specification of the synapse DAC
# ============================================================================
# Read by bin/fieldsizer size and predict. Sizes in um, currents in A,
# voltages in V. INL and DNL limits and the corner conditions come from the
# limits file.

# Resolution and segmentation
bits               10
thermometer_bits   6
unit_current       250e-9

# Rows and corners
limits             signoff/synapse_dac.limits.toml
corners            {tt_27 tt_m40 tt_85 ss_27 ss_m40 ss_85 ff_27 ff_m40 ff_85}
inl_yield          0.98
dnl_yield          0.98

# A/B image of random return-to-zero mode, for the tone of the sfdr benches
image_dbc          -66
image_share        0.90
record             256
cycles             31

# Numeric Monte Carlo
dies               10000
seed               20261219

# Fitted width families of the unit source
fits               {build/fit/mismatch.tcl build/fit/w2/mismatch.tcl}
length_step        1

# Local bias groups and the bias budget
groups             4
replica_units      {16 32 48 64}
tracking_current   2e-6
global_current     2e-6
bias_first         30e-6
bias_max           90e-6

# Headroom, with the lowest output at full scale across the high-end load.
# The res_high_po sheet is 325 ohm/sq nominal and 370 at the kit's high
# corner.
output_low         1.24
load_spread        0.14
margin             0.05
source_target      0.1

# Fixed devices
cascode_w          0.42
cascode_l          1
switch_w           0.42
switch_l           0.15
splitter_w         0.42
splitter_l         4
