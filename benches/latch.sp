Latch bench: switching skew, crossover, setup, hold and supply of the cells
* ============================================================================
* latch.sp    Transient bench of the latch and switch drivers
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param vdd       = 1.8
.param update_hz = 20meg
.param period    = {1 / update_hz}
.param edge      = 100p

* line edges of the cell under test after the falling CLK edge
.param delay_a   = 2n
.param delay_b   = 9n

* line edges of the LSB cell's bits 3 to 0 after the falling CLK edge
.param delay_a3  = 3n
.param delay_a2  = 4n
.param delay_a1  = 5n
.param delay_a0  = 6n
.param delay_b3  = 7n
.param delay_b2  = 8n
.param delay_b1  = 10n
.param delay_b0  = 11n

* copies for the analyses
.csparam vdd    = {vdd}
.csparam edge   = {edge}
.csparam period = {period}

* supply window of two whole updates, and the record
.csparam iddd_from = {0.1 * period}
.csparam iddd_to   = {2.1 * period}
.csparam stop_time = {2.15 * period}

* ----------------------------------------------------------------------------
* Supplies, clock and outputs
* ----------------------------------------------------------------------------
* CLK is high at t=0 and falls at half a period, so its rising edges stand at
* one and two periods. Every source starts at the level of the first update,
* so the operating point loads each latch. The cell under test has a supply
* of its own.

vdd        vdd       0  {vdd}
vddd       vddd      0  {vdd}
vclk       clk       0  pulse({vdd} 0 {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})

voutp      outp      0  dc {output_low}
voutn      outn      0  dc {output_low}
vtiming_p  timing_p  0  dc {output_low}
vtiming_n  timing_n  0  dc {output_low}

* ----------------------------------------------------------------------------
* Lines
* ----------------------------------------------------------------------------
* The lines of the cell under test toggle every update, A and B in opposite
* directions, and settle several ns apart in the low phase.

vta  ta  0  pulse(0 {vdd} {period/2 + delay_a - edge/2} {edge} {edge} {period - edge} {2*period})
vtb  tb  0  pulse({vdd} 0 {period/2 + delay_b - edge/2} {edge} {edge} {period - edge} {2*period})

* LSB cell, half A as TA and half B as TB
vla3  la3  0  pulse(0 {vdd} {period/2 + delay_a3 - edge/2} {edge} {edge} {period - edge} {2*period})
vla2  la2  0  pulse(0 {vdd} {period/2 + delay_a2 - edge/2} {edge} {edge} {period - edge} {2*period})
vla1  la1  0  pulse(0 {vdd} {period/2 + delay_a1 - edge/2} {edge} {edge} {period - edge} {2*period})
vla0  la0  0  pulse(0 {vdd} {period/2 + delay_a0 - edge/2} {edge} {edge} {period - edge} {2*period})
vlb3  lb3  0  pulse({vdd} 0 {period/2 + delay_b3 - edge/2} {edge} {edge} {period - edge} {2*period})
vlb2  lb2  0  pulse({vdd} 0 {period/2 + delay_b2 - edge/2} {edge} {edge} {period - edge} {2*period})
vlb1  lb1  0  pulse({vdd} 0 {period/2 + delay_b1 - edge/2} {edge} {edge} {period - edge} {2*period})
vlb0  lb0  0  pulse({vdd} 0 {period/2 + delay_b0 - edge/2} {edge} {edge} {period - edge} {2*period})

* setup cell, both lines on the edges of TA so that the runs share timesteps
vsa  setup_a  0  pulse(0 {vdd} {period/2 + delay_a - edge/2} {edge} {edge} {period - edge} {2*period})
vsb  setup_b  0  pulse({vdd} 0 {period/2 + delay_a - edge/2} {edge} {edge} {period - edge} {2*period})

* hold cells, A falling and B rising once, offset from the first falling
* CLK edge
.subckt hold_lines a b offset=0
va  a  0  pwl(0 {vdd} {period/2 + offset - edge/2} {vdd} {period/2 + offset + edge/2} 0)
vb  b  0  pwl(0 0 {period/2 + offset - edge/2} 0 {period/2 + offset + edge/2} {vdd})
.ends hold_lines

xlines1  hold_a1  hold_b1  hold_lines  offset=-100p
xlines2  hold_a2  hold_b2  hold_lines  offset=-75p
xlines3  hold_a3  hold_b3  hold_lines  offset=-50p
xlines4  hold_a4  hold_b4  hold_lines  offset=-25p
xlines5  hold_a5  hold_b5  hold_lines  offset=0
xlines6  hold_a6  hold_b6  hold_lines  offset=50p
xlines7  hold_a7  hold_b7  hold_lines  offset=100p

* ----------------------------------------------------------------------------
* Bias replica
* ----------------------------------------------------------------------------
* bias_replica comes from benches/bias_replica.spice; cell.sp explains the
* nodesets.
.nodeset v(vbs)=0.85 v(vbc)=1.35 v(timing_vbs)=0.85 v(timing_vbc)=1.35

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
* The setup and hold cells have a bias of their own, so that their switching
* reaches the cell under test through neither bias line.

xbias         vdd  vbs         vbc         bias_replica
xtiming_bias  vdd  timing_vbs  timing_vbc  bias_replica

xdut    outp      outn      ta       tb       clk  vbs         vbc         vdd  vddd  0  dac_cell
xlsb    outp      outn      la3  la2  la1  la0  lb3  lb2  lb1  lb0  clk  vbs  vbc  vdd  vdd  0  lsb_cell
xsetup  timing_p  timing_n  setup_a  setup_b  vdd  timing_vbs  timing_vbc  vdd  vdd  0  dac_cell
xhold1  timing_p  timing_n  hold_a1  hold_b1  clk  timing_vbs  timing_vbc  vdd  vdd  0  dac_cell
xhold2  timing_p  timing_n  hold_a2  hold_b2  clk  timing_vbs  timing_vbc  vdd  vdd  0  dac_cell
xhold3  timing_p  timing_n  hold_a3  hold_b3  clk  timing_vbs  timing_vbc  vdd  vdd  0  dac_cell
xhold4  timing_p  timing_n  hold_a4  hold_b4  clk  timing_vbs  timing_vbc  vdd  vdd  0  dac_cell
xhold5  timing_p  timing_n  hold_a5  hold_b5  clk  timing_vbs  timing_vbc  vdd  vdd  0  dac_cell
xhold6  timing_p  timing_n  hold_a6  hold_b6  clk  timing_vbs  timing_vbc  vdd  vdd  0  dac_cell
xhold7  timing_p  timing_n  hold_a7  hold_b7  clk  timing_vbs  timing_vbc  vdd  vdd  0  dac_cell

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

* The latch nodes hold about 1 fC, well under ngspice's default charge
* tolerance of 10 fC, so the time step follows their edges only with a
* smaller one. Bypass skips the unit sources, which hold still. Against runs
* with steps of at most 5 ps and the default tolerances, at tt_27, ss_m40
* and ff_85 on the schematic, skew and setup stood within 0.3 ps, the
* crossover within 8 mV, the dip within 2.2 mV and the supply within 1.5 %.
* A run at tt_27 took 7 s and 440 MB, 2.5 s of it loading the kit.
.option chgtol=3e-18 bypass=1

.control
tran 1n $&stop_time

* Each value printed is a figure, so the measures print nowhere and only
* the figures reach the log.
let half   = vdd / 2
let window = 5n

* CLK edges
meas tran rise_1 when v(clk)=half rise=1 > /dev/null
meas tran rise_2 when v(clk)=half rise=2 > /dev/null
meas tran fall_1 when v(clk)=half fall=1 > /dev/null

* switching instants, crossover and dip
* A half switches where its gates cross, timed from CLK at 50 %; each half
* changes both ways over the two edges. The crossover of a transition is
* the lower of the gates' value where they cross and the least sampled value
* of the higher gate, which also catches a gate that dips before the
* crossing. The dip is taken from the value just before the CLK edge. The
* search for the crossing opens at the falling edge, so that a latch that
* passed its lines in the low phase would show their spread as skew.
let delays     = vector(20)
let crossovers = vector(20)
let dips       = vector(20)
let index      = 0
foreach side a b
  let upper = (v(xdut.gp$side) + v(xdut.gn$side) + abs(v(xdut.gp$side) - v(xdut.gn$side))) / 2
  foreach number 1 2
    let opened = rise_$number - period / 2
    let start  = rise_$number - edge
    let stop   = rise_$number + window
    meas tran cross_$side$number when v(xdut.gp$side)=v(xdut.gn$side) from=opened to=stop > /dev/null
    meas tran level_$side$number find v(xdut.gp$side) at=cross_$side$number > /dev/null
    meas tran least_$side$number min upper from=start to=stop > /dev/null
    meas tran settled_$side$number find v(xdut.x$side) at=start > /dev/null
    meas tran lowest_$side$number min v(xdut.x$side) from=start to=stop > /dev/null
    let delay_$side$number = cross_$side$number - rise_$number
    let delays[$&index]     = delay_$side$number
    let crossovers[$&index] = (level_$side$number + least_$side$number - abs(level_$side$number - least_$side$number)) / 2
    let dips[$&index]       = settled_$side$number - lowest_$side$number
    let index = index + 1
  end
end

* the same for the eight bit halves of the LSB cell
foreach side a3 a2 a1 a0 b3 b2 b1 b0
  let upper = (v(xlsb.gp$side) + v(xlsb.gn$side) + abs(v(xlsb.gp$side) - v(xlsb.gn$side))) / 2
  foreach number 1 2
    let opened = rise_$number - period / 2
    let start  = rise_$number - edge
    let stop   = rise_$number + window
    meas tran lsb_cross_$side$number when v(xlsb.gp$side)=v(xlsb.gn$side) from=opened to=stop > /dev/null
    meas tran lsb_level_$side$number find v(xlsb.gp$side) at=lsb_cross_$side$number > /dev/null
    meas tran lsb_least_$side$number min upper from=start to=stop > /dev/null
    meas tran lsb_settled_$side$number find v(xlsb.x$side) at=start > /dev/null
    meas tran lsb_lowest_$side$number min v(xlsb.x$side) from=start to=stop > /dev/null
    let delays[$&index]     = lsb_cross_$side$number - rise_$number
    let crossovers[$&index] = (lsb_level_$side$number + lsb_least_$side$number - abs(lsb_level_$side$number - lsb_least_$side$number)) / 2
    let dips[$&index]       = lsb_settled_$side$number - lsb_lowest_$side$number
    let index = index + 1
  end
end
let skew_ns = 1e9 * (vecmax(delays) - vecmin(delays))
let cross_v = vecmin(crossovers)
let dip_mv  = 1e3 * vecmax(dips)

* setup
* Setup is the time a line must lead the rising CLK edge for its own path to
* be done: the delay from a line edge to the switching instant with CLK held
* high, less the delay from the CLK edge to the switching instant with early
* data, for the same half and direction, worst of the four.
meas tran line_1 when v(setup_a)=half rise=1 > /dev/null
meas tran line_2 when v(setup_a)=half fall=1 > /dev/null
let setups = vector(4)
let index  = 0
foreach side a b
  foreach number 1 2
    let start = line_$number - edge
    let stop  = line_$number + window
    meas tran setup_cross_$side$number when v(xsetup.gp$side)=v(xsetup.gn$side) from=start to=stop > /dev/null
    let setups[$&index] = setup_cross_$side$number - line_$number - delay_$side$number
    let index = index + 1
  end
end
let setup_ns = 1e9 * vecmax(setups)

* hold
* Hold is the least time after the falling CLK edge that a line must stay:
* the smallest offset at which a hold cell, and every cell with a later
* offset, keeps its switch gates, the on gate above 90 % of VDDD and the off
* one below 10 %, until the next rising edge starts. The offsets rise with
* the cell number, and a negative hold lets a line change before the edge.
* ngspice reads the dot after $number as part of the variable's name, so the
* measures on the cells' nodes are written out.
let hold_end = rise_1 - edge / 2
meas tran change_1 when v(hold_a1)=half fall=1 > /dev/null
meas tran change_2 when v(hold_a2)=half fall=1 > /dev/null
meas tran change_3 when v(hold_a3)=half fall=1 > /dev/null
meas tran change_4 when v(hold_a4)=half fall=1 > /dev/null
meas tran change_5 when v(hold_a5)=half fall=1 > /dev/null
meas tran change_6 when v(hold_a6)=half fall=1 > /dev/null
meas tran change_7 when v(hold_a7)=half fall=1 > /dev/null

meas tran on_a1  min v(xhold1.gpa) from=fall_1 to=hold_end > /dev/null
meas tran on_b1  min v(xhold1.gnb) from=fall_1 to=hold_end > /dev/null
meas tran off_a1 max v(xhold1.gna) from=fall_1 to=hold_end > /dev/null
meas tran off_b1 max v(xhold1.gpb) from=fall_1 to=hold_end > /dev/null
meas tran on_a2  min v(xhold2.gpa) from=fall_1 to=hold_end > /dev/null
meas tran on_b2  min v(xhold2.gnb) from=fall_1 to=hold_end > /dev/null
meas tran off_a2 max v(xhold2.gna) from=fall_1 to=hold_end > /dev/null
meas tran off_b2 max v(xhold2.gpb) from=fall_1 to=hold_end > /dev/null
meas tran on_a3  min v(xhold3.gpa) from=fall_1 to=hold_end > /dev/null
meas tran on_b3  min v(xhold3.gnb) from=fall_1 to=hold_end > /dev/null
meas tran off_a3 max v(xhold3.gna) from=fall_1 to=hold_end > /dev/null
meas tran off_b3 max v(xhold3.gpb) from=fall_1 to=hold_end > /dev/null
meas tran on_a4  min v(xhold4.gpa) from=fall_1 to=hold_end > /dev/null
meas tran on_b4  min v(xhold4.gnb) from=fall_1 to=hold_end > /dev/null
meas tran off_a4 max v(xhold4.gna) from=fall_1 to=hold_end > /dev/null
meas tran off_b4 max v(xhold4.gpb) from=fall_1 to=hold_end > /dev/null
meas tran on_a5  min v(xhold5.gpa) from=fall_1 to=hold_end > /dev/null
meas tran on_b5  min v(xhold5.gnb) from=fall_1 to=hold_end > /dev/null
meas tran off_a5 max v(xhold5.gna) from=fall_1 to=hold_end > /dev/null
meas tran off_b5 max v(xhold5.gpb) from=fall_1 to=hold_end > /dev/null
meas tran on_a6  min v(xhold6.gpa) from=fall_1 to=hold_end > /dev/null
meas tran on_b6  min v(xhold6.gnb) from=fall_1 to=hold_end > /dev/null
meas tran off_a6 max v(xhold6.gna) from=fall_1 to=hold_end > /dev/null
meas tran off_b6 max v(xhold6.gpb) from=fall_1 to=hold_end > /dev/null
meas tran on_a7  min v(xhold7.gpa) from=fall_1 to=hold_end > /dev/null
meas tran on_b7  min v(xhold7.gnb) from=fall_1 to=hold_end > /dev/null
meas tran off_a7 max v(xhold7.gna) from=fall_1 to=hold_end > /dev/null
meas tran off_b7 max v(xhold7.gpb) from=fall_1 to=hold_end > /dev/null
foreach number 1 2 3 4 5 6 7
  let held_$number = (on_a$number gt 0.9 * vdd) * (on_b$number gt 0.9 * vdd) * (off_a$number lt 0.1 * vdd) * (off_b$number lt 0.1 * vdd)
end
* an error line voids the run
if held_7 = 0
  echo "Error: the hold cells lose their switch gates at every offset"
end
let chain = held_7
foreach number 7 6 5 4 3 2 1
  let chain = chain * held_$number
  if chain
    let hold_ns = 1e9 * (change_$number - fall_1)
  end
end

* supply
* The VDDD current of the cell under test over two whole updates, in each of
* which both lines toggle: its latches and drivers with their shoot-through,
* the switch gates' charge and leakage. The lines and CLK come from ideal
* sources and draw nothing from VDDD.
meas tran charge integ i(vddd) from=iddd_from to=iddd_to > /dev/null
let iddd_ua = -1e6 * charge / (iddd_to - iddd_from)

* bias drift, last point less first
let last = length(v(vbs)) - 1
let vbs_drift_mv = 1e3 * (v(vbs)[last] - v(vbs)[0])
let vbc_drift_mv = 1e3 * (v(vbc)[last] - v(vbc)[0])

print skew_ns cross_v dip_mv setup_ns hold_ns iddd_ua vbs_drift_mv vbc_drift_mv
.endc

.end
