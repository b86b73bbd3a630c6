# ============================================================================
# mismatch_w2.tcl    Round constants of a second width for the suite
# ============================================================================
# Test input in the form of a fit file, not the result of a fit.

avt_mv_um              5
abeta_pct_um           1
family_width_um        2
family_length_min_um   4
family_length_max_um   8
