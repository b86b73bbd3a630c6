Pair mismatch of nfet_01v8, W = 0.42 um, L = 8 um
* ============================================================================
* fit_l8.sp    Fit deck, 200 pairs of 0.42/8
* ============================================================================

.param w_pair  = 0.42
.param l_pair  = 8
.param vg_unit = 0.84
.option seed   = 1008

.include models_tt_mm.spice
.include bank.spice
.include measure.spice

.end
