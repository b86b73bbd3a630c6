Pair mismatch of nfet_01v8, W = 2 um, L = 20 um
* ============================================================================
* fit_l20.sp    Fit deck, 200 pairs of 2/20
* ============================================================================
* The gate voltage near the unit's operating point is that of one 2/18 unit
* source at 250 nA at tt and 27 C.

.param w_pair  = 2
.param l_pair  = 20
.param vg_unit = 0.67
.option seed   = 2020

.include ../models_tt_mm.spice
.include ../bank.spice
.include ../measure.spice

.end
