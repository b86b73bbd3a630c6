Pair mismatch of nfet_01v8, W = 2 um, L = 4 um
* ============================================================================
* fit_l4.sp    Fit deck, 200 pairs of 2/4
* ============================================================================
* The gate voltage near the unit's operating point is that of one 2/18 unit
* source at 250 nA at tt and 27 C.

.param w_pair  = 2
.param l_pair  = 4
.param vg_unit = 0.67
.option seed   = 2004

.include ../models_tt_mm.spice
.include ../bank.spice
.include ../measure.spice

.end
