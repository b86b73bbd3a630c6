* ============================================================================
* cell_sources.spice    Stand-in dac_cell of steered ideal halves
* ============================================================================
* Half A carries 2 uA and half B 1 uA, each to OUTP in proportion to its
* line and to OUTN for the rest. Resistors under the common switch nodes
* set SA, XA, SB and XB.

.subckt dac_cell OUTP OUTN TA TB CLK VBS VBC VDDA VDDD VSS
bpa  OUTP  XA   i = 2e-6 * v(TA) / v(VDDD)
bna  OUTN  XA   i = 2e-6 * (1 - v(TA) / v(VDDD))
rxa  XA    SA   100k
rsa  SA    VSS  200k
bpb  OUTP  XB   i = 1e-6 * v(TB) / v(VDDD)
bnb  OUTN  XB   i = 1e-6 * (1 - v(TB) / v(VDDD))
rxb  XB    SB   100k
rsb  SB    VSS  300k
.ends dac_cell
