Pair mismatch of nfet_01v8, W = 4 um, L = 16 um
* ============================================================================
* unseen_l16.sp    Unseen geometry, 200 pairs of 4/16
* ============================================================================
* The gate voltage near the unit's operating point is that of one 4/20 unit
* source at 250 nA at tt and 27 C, as fit/check/unit_gate.sp prints it.

.param w_pair  = 4
.param l_pair  = 16
.param vg_unit = 0.62
.option seed   = 4016

.include ../models_tt_mm.spice
.include ../bank.spice
.include ../measure.spice

.end
