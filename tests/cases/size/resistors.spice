* ============================================================================
* resistors.spice    Resistor card for the size suite
* ============================================================================
* Test input in the form of the kit's card, with round coefficients. The
* commented head model carries other coefficients, which must be skipped.

.param tc1_body = 1e-3
.param tc2_body = 2e-6

.subckt sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
rbody r0 r1 body_model w={w} l={l}
.model body_model r
+ rsh = 325 tc1 = {tc1_body} tc2 = {tc2_body} tnom = 25
*   model head_model r2
*        + tc1=-4.3e-4    tc2=12e-6   tnom=30
.ends sky130_fd_pr__res_high_po

.subckt sky130_fd_pr__res_xhigh_po r0 r1 b mult=1
rbody r0 r1 xbody_model
.model xbody_model r
+ rsh = 2000 tc1 = 5e-3 tc2 = 0 tnom = 30
.ends sky130_fd_pr__res_xhigh_po
