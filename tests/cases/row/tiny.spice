* ============================================================================
* tiny.spice    Extracted row of one cell and one local block, a test input
* ============================================================================
* Net pieces are named as Magic names them with resistance, NET__suffix. The
* cell's unit stack reaches VSS piece t2 and the local block's piece t3; the
* bulk piece t1 and the latch's source t4 are not under a unit stack.

.subckt synapse_dac OUTP OUTN TA[0] TB[0]
+ LA[3] CLK IREF VDDA VDDD VSS
X0 xslot00_sa__a_1_2t0 vbs0__a_0t1 net_5_5 VSS__label9xt1 sky130_fd_pr__nfet_01v8 w=0.42 l=13
X1 net_5_5__a_3t0 vbs0 VSS__label9xt2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=13
X2 xslot00_xa vbc0 xslot00_sa VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X3 OUTP__a_7t0 xslot00_gpa xslot00_xa VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X4 xlocal0_s vbs0 net_9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=13
X5 net_9 vbs0 VSS__label9xt3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=13
X6 xslot00_dna TA[0] VSS__label9xt4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 VSS VSS__label9xt2 0.5
.ends synapse_dac
