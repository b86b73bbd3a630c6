* ============================================================================
* bank.spice    Bank of 200 independent nfet_01v8 pairs
* ============================================================================
* Every instance of the kit's subcircuit draws its own threshold offset, so
* the hierarchy below gives 400 independent devices. Each device has its own
* zero-volt source in the drain, whose branch current the fit reads.

.subckt fit_pair d g
vone  d      d_one  0
vtwo  d      d_two  0
xone  d_one  g      0  0  sky130_fd_pr__nfet_01v8  w={w_pair}  l={l_pair}
xtwo  d_two  g      0  0  sky130_fd_pr__nfet_01v8  w={w_pair}  l={l_pair}
.ends fit_pair

* ----------------------------------------------------------------------------
* Ten pairs
* ----------------------------------------------------------------------------

.subckt fit_block d g
xp0  d  g  fit_pair
xp1  d  g  fit_pair
xp2  d  g  fit_pair
xp3  d  g  fit_pair
xp4  d  g  fit_pair
xp5  d  g  fit_pair
xp6  d  g  fit_pair
xp7  d  g  fit_pair
xp8  d  g  fit_pair
xp9  d  g  fit_pair
.ends fit_block

* ----------------------------------------------------------------------------
* Twenty blocks
* ----------------------------------------------------------------------------

.subckt fit_bank d g
xb0  d  g  fit_block
xb1  d  g  fit_block
xb2  d  g  fit_block
xb3  d  g  fit_block
xb4  d  g  fit_block
xb5  d  g  fit_block
xb6  d  g  fit_block
xb7  d  g  fit_block
xb8  d  g  fit_block
xb9  d  g  fit_block
xb10 d  g  fit_block
xb11 d  g  fit_block
xb12 d  g  fit_block
xb13 d  g  fit_block
xb14 d  g  fit_block
xb15 d  g  fit_block
xb16 d  g  fit_block
xb17 d  g  fit_block
xb18 d  g  fit_block
xb19 d  g  fit_block
.ends fit_bank
