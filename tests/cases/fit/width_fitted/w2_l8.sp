Pair mismatch of nfet_01v8 at a fitted width
* ============================================================================
* w2_l8.sp    Width check deck at W = 2 um, three pairs of 2/8
* ============================================================================
* Three pairs replace the bank of 200, so the run takes about a second. The
* width check must refuse the deck for its width before it judges a spread.

.param w_pair  = 2
.param l_pair  = 8
.param vg_unit = 0.67
.option seed   = 9008

.include ../../../../fit/models_tt_mm.spice

.subckt fit_pair d g
vone  d      d_one  0
vtwo  d      d_two  0
xone  d_one  g      0  0  sky130_fd_pr__nfet_01v8  w={w_pair}  l={l_pair}
xtwo  d_two  g      0  0  sky130_fd_pr__nfet_01v8  w={w_pair}  l={l_pair}
.ends fit_pair

.subckt fit_bank d g
xp0  d  g  fit_pair
xp1  d  g  fit_pair
xp2  d  g  fit_pair
.ends fit_bank

.include ../../../../fit/measure.spice

.end
