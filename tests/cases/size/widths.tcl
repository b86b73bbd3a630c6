# ============================================================================
# widths.tcl    Width check figures for the size suite
# ============================================================================
# Test input in the form of a width check, not the result of one.

width_error_pct        -3.5
width_error_deck       w0p75_l20
width_error_point      unit
width_limit_pct        20
width_decks            4
