* ============================================================================
* dac_cell.spice    16-unit current cell, halves A and B
* ============================================================================

* ----------------------------------------------------------------------------
* dac_cell
* ----------------------------------------------------------------------------
* Each half is M1 (its unit sources), the cascode M2 and the switch pair M3P
* and M3N. SA and SB are the unit drains, XA and XB the common switch nodes.
* The kit draws a device's mismatch over mult, which ngspice's m never sets,
* so the unit lines repeat their count in mult. LVS counts m alone.

.subckt dac_cell OUTP OUTN GAP GAN GBP GBN VBS VBC VSS units_a=8 units_b=8

XM1A  SA   VBS  VSS  VSS  sky130_fd_pr__nfet_01v8  W=0.42  L=16    m={units_a}  mult={units_a}
XM2A  XA   VBC  SA   VSS  sky130_fd_pr__nfet_01v8  W=0.42  L=1     m=1
XM3PA OUTP GAP  XA   VSS  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  m=1
XM3NA OUTN GAN  XA   VSS  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  m=1

XM1B  SB   VBS  VSS  VSS  sky130_fd_pr__nfet_01v8  W=0.42  L=16    m={units_b}  mult={units_b}
XM2B  XB   VBC  SB   VSS  sky130_fd_pr__nfet_01v8  W=0.42  L=1     m=1
XM3PB OUTP GBP  XB   VSS  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  m=1
XM3NB OUTN GBN  XB   VSS  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15  m=1

.ends dac_cell
