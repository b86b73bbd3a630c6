Pair mismatch of nfet_01v8, W = 1.5 um, L = 12 um
* ============================================================================
* w1p5_l12.sp    Width check deck, 200 pairs of 1.5/12
* ============================================================================
* No family is fitted at this width. The gate voltage near the unit's
* operating point is that of one 1.5/12 device at 250 nA at tt and 27 C, as
* fit/check/unit_gate.sp prints it.

.param w_pair  = 1.5
.param l_pair  = 12
.param vg_unit = 0.66
.option seed   = 5012

.include ../models_tt_mm.spice
.include ../bank.spice
.include ../measure.spice

.end
