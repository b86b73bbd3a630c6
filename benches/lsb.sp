LSB bench: bit weights of lsb_cell in units of dac_cell
* ============================================================================
* lsb.sp    Bench of the binary LSB cell's bit weights
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* The outputs are held at the lowest output of full scale, output_low from
* sizes.spice

.param vdd = 1.8

.csparam line_on = {vdd}

* ----------------------------------------------------------------------------
* Supplies and outputs
* ----------------------------------------------------------------------------
* CLK is held high, so the latches pass their lines. VDDA takes only the
* dummies' drains.

vdd    vdd   0  {vdd}
vdda   vdda  0  {vdd}
vclk   clk   0  {vdd}
voutp  outp  0  dc {output_low}
voutn  outn  0  dc {output_low}
vrefp  refp  0  dc {output_low}
vrefn  refn  0  dc {output_low}

* ----------------------------------------------------------------------------
* Lines
* ----------------------------------------------------------------------------
* All bits start steered to OUTN

vla3  la3  0  0
vla2  la2  0  0
vla1  la1  0  0
vla0  la0  0  0
vlb3  lb3  0  0
vlb2  lb2  0  0
vlb1  lb1  0  0
vlb0  lb0  0  0

* ----------------------------------------------------------------------------
* Bias replica
* ----------------------------------------------------------------------------
* bias_replica comes from benches/bias_replica.spice, and cell.sp explains
* the nodesets.


.nodeset v(vbs)=0.85 v(vbc)=1.35

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
* Both cells hang on one replica, so the reference cell's units and the bits
* see the same VBS and VBC. The reference steers both halves to its OUTP.

xbias  vdd  vbs  vbc  bias_replica

xdut  outp  outn  la3  la2  la1  la0  lb3  lb2  lb1  lb0  clk  vbs  vbc  vdda  vdd  0  lsb_cell
xref  refp  refn  vdd  vdd  clk  vbs  vbc  vdd  vdd  0  dac_cell

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* Each operating point stands in its own plot, op1 to op5, and the figures
* are read across them from the last.
*
* Figures, with one LSB the unit:
* w3_err_lsb to w0_err_lsb: current into OUTP with bit k of both halves on,
*   less that with all bits off, over the unit, less 8, 4, 2 or 1. The
*   difference removes what the off switches leak into OUTP.
* unit_na: the reference cell's OUTP current over 16, in nA.
* dummy_ua: current of both bit-0 dummies into VDDA, all bits off, in uA.

.control

* all bits off
op
let i_off = -i(voutp)
let unit  = -i(vrefp) / 16
let dummy = -i(vdda)

* bit 3
alter vla3 = $&line_on
alter vlb3 = $&line_on
op
let i_on = -i(voutp)
alter vla3 = 0
alter vlb3 = 0

* bit 2
alter vla2 = $&line_on
alter vlb2 = $&line_on
op
let i_on = -i(voutp)
alter vla2 = 0
alter vlb2 = 0

* bit 1
alter vla1 = $&line_on
alter vlb1 = $&line_on
op
let i_on = -i(voutp)
alter vla1 = 0
alter vlb1 = 0

* bit 0
alter vla0 = $&line_on
alter vlb0 = $&line_on
op
let i_on = -i(voutp)
alter vla0 = 0
alter vlb0 = 0

let w3_err_lsb = (op2.i_on - op1.i_off) / op1.unit - 8
let w2_err_lsb = (op3.i_on - op1.i_off) / op1.unit - 4
let w1_err_lsb = (op4.i_on - op1.i_off) / op1.unit - 2
let w0_err_lsb = (op5.i_on - op1.i_off) / op1.unit - 1
let unit_na    = 1e9 * op1.unit
let dummy_ua   = 1e6 * op1.dummy
print w3_err_lsb w2_err_lsb w1_err_lsb w0_err_lsb unit_na dummy_ua
.endc

.end
