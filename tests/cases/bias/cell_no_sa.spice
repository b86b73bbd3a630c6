* ============================================================================
* cell_no_sa.spice    Stand-in dac_cell without the node SA
* ============================================================================

.subckt dac_cell OUTP OUTN TA TB CLK VBS VBC VDDA VDDD VSS
bpa  OUTP  XA   i = 2e-6 * v(TA) / v(VDDD)
bna  OUTN  XA   i = 2e-6 * (1 - v(TA) / v(VDDD))
rxa  XA    VSS  300k
bpb  OUTP  XB   i = 1e-6 * v(TB) / v(VDDD)
bnb  OUTN  XB   i = 1e-6 * (1 - v(TB) / v(VDDD))
rxb  XB    SB   100k
rsb  SB    VSS  300k
.ends dac_cell
