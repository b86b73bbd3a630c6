* ============================================================================
* cell_body.spice    Sources, probes and analyses of the cell benches
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

* The outputs are held at the lowest output of full scale, output_low from
* sizes.spice
.param vdd        = 1.8

* output-impedance rule
.param f_tone     = 2.5meg
.param n_bits     = 10
.param r_load     = 2k
.param sfdr_dbc   = 60
.param units_half = 8

.csparam f_tone       = {f_tone}
.csparam zo_gain      = {pow(2, 2 - n_bits) * units_half * 1e6 / r_load}
.csparam zo_rule_mohm = {r_load * pow(10, sfdr_dbc/20) * pow(2, n_bits - 2) / units_half / 1e6}

* ----------------------------------------------------------------------------
* Supplies, outputs and lines
* ----------------------------------------------------------------------------
* CLK is held high, so the latches pass their lines. The reference cell
* steers both halves to its OUTN, so its OUTP carries only the off switches.

vdd   vdd   0  {vdd}
vclk  clk   0  {vdd}
voutp outp  0  dc {output_low}  ac 1
voutn outn  0  dc {output_low}
vrefp refp  0  dc {output_low}  ac 1
vrefn refn  0  dc {output_low}

* half A to OUTP, half B to OUTN
vta   ta    0  {vdd}
vtb   tb    0  0

* ----------------------------------------------------------------------------
* Bias replica
* ----------------------------------------------------------------------------
* bias_replica comes from benches/bias_replica.spice.
* The ideal 4 uA also balances against the models with VBS near 100 V, and
* ngspice settled there at ss_85 once the replica current was moved by 10 %.
* The nodesets start Newton near the real solution.
.nodeset v(vbs)=0.85 v(vbc)=1.35 v(refvbs)=0.85 v(refvbc)=1.35

* ----------------------------------------------------------------------------
* Cells under test
* ----------------------------------------------------------------------------
* Each cell has its own replica, so that the ac excitation of one output
* reaches the other cell through neither bias line.

xbias  vdd  vbs     vbc     bias_replica
xrbias vdd  refvbs  refvbc  bias_replica

* The including deck places xdut and xref, the cell under test and its
* reference, on these nodes.

* ----------------------------------------------------------------------------
* Saturation probes
* ----------------------------------------------------------------------------
* The extracted cell renumbers its devices, so Vdsat is read from copies
* biased at the cell's node voltages.

esa  probe_sa  0  xdut.sa  0  1
exa  probe_xa  0  xdut.xa  0  1
esb  probe_sb  0  xdut.sb  0  1
exb  probe_xb  0  xdut.xb  0  1

xprobe_unit_a  probe_ia  vbs_step  0         0  unit_source  count=8
xprobe_cas_a   probe_xa  vbc       probe_sa  0  sky130_fd_pr__nfet_01v8  w={cascode_w}  l={cascode_l}
xprobe_unit_b  probe_sb  vbs       0         0  unit_source  count=8
xprobe_cas_b   probe_xb  vbc       probe_sb  0  sky130_fd_pr__nfet_01v8  w={cascode_w}  l={cascode_l}

* gm/Id of a whole unit, stack and all: the probe of half A's units draws I1
* with its gate at VBS, then I2 with the gate 1 mV higher in a second
* operating point, and gm/Id = (I2 - I1) / (1 mV x I1). Both currents come
* from the same copy, which keeps its mismatch draw between the two points,
* so the figure does not read the mismatch of two copies.
vprobe_ia  probe_sa  probe_ia  0
vstep      vbs_step  vbs       0

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
op

* half currents
let ia_ua = -1e6 * i(voutp)
let ib_ua = -1e6 * i(voutn)

* saturation margins, least of the two halves
* A unit's margin is that of its top device; the ones under it are in triode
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
let dab_na  = 1e3 * (ia_ua - ib_ua)
let probe_i1 = i(vprobe_ia)
print ia_ua ib_ua dab_na margin_source_mv margin_cascode_mv

* gm/Id of the probe stack
alter vstep = 1m
op
let gmid_unit = (i(vprobe_ia) - op1.probe_i1) / (1e-3 * op1.probe_i1)
print gmid_unit
alter vstep = 0

* output impedance of half A
* OUTP's own wiring and the off switches load the output at every code, so
* half A's impedance is the change of the OUTP admittance that it brings.
ac lin 1 $&f_tone $&f_tone
let zo_mohm = 1e-6 / abs(i(voutp) - i(vrefp))
let zo_plain_mohm = 1e-6 / abs(i(voutp))
let sfdr_rule_dbc = db(zo_gain * zo_mohm)
print zo_mohm zo_plain_mohm zo_rule_mohm sfdr_rule_dbc
.endc
