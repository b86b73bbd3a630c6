Pair mismatch of nfet_01v8, W = 0.42 um, L = 16 um
* ============================================================================
* unseen_l16.sp    Unseen geometry, 200 pairs of the unit source
* ============================================================================

.param w_pair  = 0.42
.param l_pair  = 16
.param vg_unit = 0.84
.option seed   = 1016

.include models_tt_mm.spice
.include bank.spice
.include measure.spice

.end
