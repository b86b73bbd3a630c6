Pair mismatch of nfet_01v8, W = 3 um, L = 10 um
* ============================================================================
* w3_l10.sp    Width check deck, 200 pairs of 3/10
* ============================================================================
* No family is fitted at this width. The gate voltage near the unit's
* operating point is that of one 3/10 device at 250 nA at tt and 27 C, as
* fit/check/unit_gate.sp prints it.

.param w_pair  = 3
.param l_pair  = 10
.param vg_unit = 0.60
.option seed   = 5010

.include ../models_tt_mm.spice
.include ../bank.spice
.include ../measure.spice

.end
