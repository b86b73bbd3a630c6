Pair mismatch of nfet_01v8, W = 1 um, L = 8 um
* ============================================================================
* fit_l8.sp    Fit deck, 200 pairs of 1/8
* ============================================================================
* The gate voltage near the unit's operating point is that of one 1/20 unit
* source at 250 nA at tt and 27 C, as fit/check/unit_gate.sp prints it.

.param w_pair  = 1
.param l_pair  = 8
.param vg_unit = 0.75
.option seed   = 3008

.include ../models_tt_mm.spice
.include ../bank.spice
.include ../measure.spice

.end
