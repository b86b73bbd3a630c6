Pair mismatch of nfet_01v8, W = 4 um, L = 20 um
* ============================================================================
* fit_l20.sp    Fit deck, 200 pairs of 4/20
* ============================================================================
* The gate voltage near the unit's operating point is that of one 4/20 unit
* source at 250 nA at tt and 27 C, as fit/check/unit_gate.sp prints it.

.param w_pair  = 4
.param l_pair  = 20
.param vg_unit = 0.62
.option seed   = 4020

.include ../models_tt_mm.spice
.include ../bank.spice
.include ../measure.spice

.end
