Pair mismatch of nfet_01v8, W = 0.55 um, L = 14 um
* ============================================================================
* w0p55_l14.sp    Width check deck, 200 pairs of 0.55/14
* ============================================================================
* No family is fitted at this width. The gate voltage near the unit's
* operating point is that of one 0.55/14 device at 250 nA at tt and 27 C, as
* fit/check/unit_gate.sp prints it.

.param w_pair  = 0.55
.param l_pair  = 14
.param vg_unit = 0.79
.option seed   = 5014

.include ../models_tt_mm.spice
.include ../bank.spice
.include ../measure.spice

.end
