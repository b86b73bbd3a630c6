# ============================================================================
# dac_spec.tcl    Sizing specification of the synapse DAC
# ============================================================================
# Read by bin/fieldsizer size and predict. Sizes in um, currents in A,
# voltages in V. INL and DNL limits and the corner conditions come from the
# limits file. Paths are read from this file's folder.

# Resolution and segmentation
bits               10
thermometer_bits   6
unit_current       250e-9

# Rows and corners
limits             ../../signoff/synapse_dac.limits.toml
full_scale_row     full_scale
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

# Fitted width families, the check at widths that no family uses, and the
# unit search. Stacks of two or more devices reach past the 20 um model bin.
fits               {../../build/fit/mismatch.tcl ../../build/fit/w1/mismatch.tcl
                    ../../build/fit/w2/mismatch.tcl ../../build/fit/w4/mismatch.tcl}
width_check        ../../build/fit/widths.tcl
widths             {0.42 0.5 0.6 0.75 1 1.25 1.5 2 3 4}
series_max         3
length_step        1

# Confirmation of the chosen unit by its own pair deck
confirm_pairs      1000
confirm_seed       20261220
confirm_runs       4

# Local bias groups and the bias budget
groups             4
replica_units      {16 32 48 64}
tracking_current   2e-6
global_current     2e-6
bias_first         30e-6
bias_max           90e-6

# Placement order, which the Monte Carlo reads for each element's group. The
# block widths are in slot pitches, and the loads sit beside the global array.
order              ../../build/order/order.tcl
local_width        1
global_width       2
load_width         1

# Gradient check. Each term spans 1 % over the row, and the INL budget is
# 0.2 LSB, after the linear and quadratic gradient model of Van der Plas et
# al., A 14-bit intrinsic accuracy Q2 random walk CMOS DAC, IEEE JSSC, 1999.
gradient_linear    0.01
gradient_quadratic 0.01
gradient_budget    0.2

# Headroom at the lowest output, which the highest full-scale current of the
# limits file leaves across the high-end load at its hottest corner. The
# res_high_po sheet is 325 ohm/sq nominal and 370 at the kit's high corner,
# and the temperature coefficients come from the kit's card.
output_low         1.24
load_device        sky130_fd_pr__res_high_po
resistor_models    $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
load_spread        0.14
margin             0.05
source_target      0.1

# Margins over mismatch. Each margin of a row holds at k sigma below its
# centre, with k set by the count of margins and the yield target, and its
# sigma comes from a deck of independent halves. The sigmas at tt_27 and
# ss_85 must lie within margin_agreement of the bias bench's spread.
margin_yield       0.98
margin_copies      200
margin_seed        20261221
margin_runs        4
margin_agreement   0.25

# Fixed devices
cascode_w          0.42
cascode_l          1
switch_devices     {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt}
switch_w           0.42
switch_l           0.15
splitter_w         0.42
splitter_l         4
