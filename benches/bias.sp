Bias bench: bias chain, cell on group 0, load and group gains of the synapse DAC
* ============================================================================
* bias.sp    Bench of the bias chain and the output loads
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
* The cell's outputs and the group senses are held at the lowest output of
* full scale, output_low from sizes.spice

.param vdd        = 1.8
.param reference  = 1u

* highest full-scale current, the max of the full_scale row under Binding
* rows of the Specification of the 10-bit synapse DAC
.param full_scale = 268.5375u

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
* IREF hangs from VDDA, so the VDDA source carries all bias current. The
* load and the cell's latches have supplies of their own.

vdda   vdda  0     {vdd}
vddd   vddd  0     {vdd}
vload  vload 0     {vdd}
iref   vdda  iref  dc {reference}

* ----------------------------------------------------------------------------
* Bias chain
* ----------------------------------------------------------------------------

xglobal  iref  vbs0  vbs1  vbs2  vbs3  vbc0  vbc1  vbc2  vbc3  outp  outn  clk  vdda  vddd  0  bias_global

xlocal0  outp  outn  clk  vbs0  vbc0  vdda  vddd  0  bias_local
xlocal1  outp  outn  clk  vbs1  vbc1  vdda  vddd  0  bias_local
xlocal2  outp  outn  clk  vbs2  vbc2  vdda  vddd  0  bias_local
xlocal3  outp  outn  clk  vbs3  vbc3  vdda  vddd  0  bias_local

* ----------------------------------------------------------------------------
* Cell on group 0
* ----------------------------------------------------------------------------
* CLK is held high, so the latches pass their lines: half A to OUTP, half B
* to OUTN.

vclk   clk   0  {vdd}
vta    ta    0  {vdd}
vtb    tb    0  0
voutp  outp  0  dc {output_low}
voutn  outn  0  dc {output_low}

xdut  outp  outn  ta  tb  clk  vbs0  vbc0  vdda  vddd  0  dac_cell

* ----------------------------------------------------------------------------
* Saturation probes
* ----------------------------------------------------------------------------
* The extracted cell renumbers its devices, so Vdsat is read from copies
* biased at the cell's node voltages.

esa  probe_sa  0  xdut.sa  0  1
exa  probe_xa  0  xdut.xa  0  1
esb  probe_sb  0  xdut.sb  0  1
exb  probe_xb  0  xdut.xb  0  1

xprobe_unit_a  probe_sa  vbs0  0         0  unit_source  count=8
xprobe_cas_a   probe_xa  vbc0  probe_sa  0  sky130_fd_pr__nfet_01v8  w={cascode_w}  l={cascode_l}
xprobe_unit_b  probe_sb  vbs0  0         0  unit_source  count=8
xprobe_cas_b   probe_xb  vbc0  probe_sb  0  sky130_fd_pr__nfet_01v8  w={cascode_w}  l={cascode_l}

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* Each output sinks the highest full-scale current through a 0 V source
* that reads it.

xload    loadp  loadn  clk  vload  vddd  0  load
vsense_p loadp  sinkp  0
vsense_n loadn  sinkn  0
isink_p  sinkp  0      dc {full_scale}
isink_n  sinkn  0      dc {full_scale}

* ----------------------------------------------------------------------------
* Group senses
* ----------------------------------------------------------------------------
* Each sense is the 256 units of one group of 16 cells under 32 copies of
* the cascode, the density of the replica's cascodes. Its own units add
* their mismatch of unit sigma / 16 to group_pct in quadrature, about
* 0.053 % at tt_27 and 0.066 % at ff_m40.

xunit0  sense_s0  vbs0  0         0  unit_source  count=256
xcas0   sense0    vbc0  sense_s0  0  sky130_fd_pr__nfet_01v8  w={cascode_w}  l={cascode_l}  m=32  mult=32
vsense0 sense0    0     dc {output_low}

xunit1  sense_s1  vbs1  0         0  unit_source  count=256
xcas1   sense1    vbc1  sense_s1  0  sky130_fd_pr__nfet_01v8  w={cascode_w}  l={cascode_l}  m=32  mult=32
vsense1 sense1    0     dc {output_low}

xunit2  sense_s2  vbs2  0         0  unit_source  count=256
xcas2   sense2    vbc2  sense_s2  0  sky130_fd_pr__nfet_01v8  w={cascode_w}  l={cascode_l}  m=32  mult=32
vsense2 sense2    0     dc {output_low}

xunit3  sense_s3  vbs3  0         0  unit_source  count=256
xcas3   sense3    vbc3  sense_s3  0  sky130_fd_pr__nfet_01v8  w={cascode_w}  l={cascode_l}  m=32  mult=32
vsense3 sense3    0     dc {output_low}

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* Figures:
* ia_ua, ib_ua: half currents of the cell into its held outputs.
* margin_source_mv, margin_cascode_mv: least Vds - Vdsat of the cell's
*   unit sources and cascodes, both halves.
* margin_source_a_mv, margin_source_b_mv, margin_cascode_a_mv,
*   margin_cascode_b_mv: the same margins of each half.
* margin_source_local_mv, margin_cascode_local_mv: the difference of the
*   two halves' margins over sqrt(2). VBS and VBC move both halves alike,
*   so its spread is that of one half's own devices.
* supply_ua: current from VDDA into bias_global and IREF.
* vbs_v, vbc_v: bias lines of group 0.
* load_ohm: resistance of the OUTP resistor, its drop over its current.
* output_low_v: the lower of the two loaded outputs.
* group_pct: gain of group 0 against the mean of the four, scaled by
*   sqrt(4/3), since the deviation of one group from the mean of four has
*   sqrt(3/4) of one group's sigma.

.control
op

* cell on group 0
let ia_ua = -1e6 * i(voutp)
let ib_ua = -1e6 * i(voutn)

* saturation margins, least of the two halves
* A unit's margin is that of its top device; the one under it is in triode
* by design
let source_a  = v(xdut.sa) - v(xprobe_unit_a.below) - @m.xprobe_unit_a.xtop.msky130_fd_pr__nfet_01v8[vdsat]
let source_b  = v(xdut.sb) - v(xprobe_unit_b.below) - @m.xprobe_unit_b.xtop.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_a = v(xdut.xa) - v(xdut.sa) - @m.xprobe_cas_a.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_b = v(xdut.xb) - v(xdut.sb) - @m.xprobe_cas_b.msky130_fd_pr__nfet_01v8[vdsat]
* The lesser of two values as (a + b - |a - b|) / 2. compose would read
* "x -y" as one difference and merge a negative margin into the one before
* it, and an assignment by index to a missing value leaves the vector's
* default in place without an error.
let margin_source_mv  = 1e3 * (source_a + source_b - abs(source_a - source_b)) / 2
let margin_cascode_mv = 1e3 * (cascode_a + cascode_b - abs(cascode_a - cascode_b)) / 2
let margin_source_a_mv  = 1e3 * source_a
let margin_source_b_mv  = 1e3 * source_b
let margin_cascode_a_mv = 1e3 * cascode_a
let margin_cascode_b_mv = 1e3 * cascode_b
let margin_source_local_mv  = 1e3 * (source_a - source_b) / sqrt(2)
let margin_cascode_local_mv = 1e3 * (cascode_a - cascode_b) / sqrt(2)

* bias chain
let supply_ua = -1e6 * i(vdda)
let vbs_v     = v(vbs0)
let vbc_v     = v(vbc0)

* load
let load_ohm     = (v(vload) - v(loadp)) / i(vsense_p)
let output_low_v = (v(loadp) + v(loadn) - abs(v(loadp) - v(loadn))) / 2

* group gains
let group_mean = (i(vsense0) + i(vsense1) + i(vsense2) + i(vsense3)) / 4
let group_pct  = 100 * (i(vsense0) / group_mean - 1) * sqrt(4 / 3)

print ia_ua ib_ua margin_source_mv margin_cascode_mv supply_ua vbs_v vbc_v
print margin_source_a_mv margin_source_b_mv margin_cascode_a_mv margin_cascode_b_mv
print margin_source_local_mv margin_cascode_local_mv
print load_ohm output_low_v group_pct
.endc

.end
