Pair mismatch of nfet_01v8, W = 0.42 um, L = 0.15 um
* ============================================================================
* outside_l0p15.sp    Geometry outside the family, 200 pairs of 0.42/0.15
* ============================================================================

.param w_pair  = 0.42
.param l_pair  = 0.15
.param vg_unit = 0.84
.option seed   = 1015

.include models_tt_mm.spice
.include bank.spice
.include measure.spice

.end
