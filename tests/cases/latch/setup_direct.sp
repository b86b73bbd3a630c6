Setup check: switching with lines that lead CLK by the setup figure
* ============================================================================
* setup_direct.sp    Direct check of the latch bench's setup figure
* ============================================================================
* Not a CI bench: run by hand as a bench of its own, at the corner whose
* setup_ns stands in lead.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param vdd       = 1.8
.param update_hz = 20meg
.param period    = {1 / update_hz}
.param edge      = 100p
.param delay_a   = 2n
.param delay_b   = 9n

* setup_ns of latch.sp at tt_27 on the schematic
.param lead      = 20.18p

.csparam vdd     = {vdd}
.csparam edge    = {edge}
.csparam lead    = {lead}
.csparam t_stop  = {2 * period + 5n}

* ----------------------------------------------------------------------------
* Supplies, clock and outputs
* ----------------------------------------------------------------------------

vdd    vdd   0  {vdd}
vclk   clk   0  pulse({vdd} 0 {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})
voutp  outp  0  dc {output_low}
voutn  outn  0  dc {output_low}

* ----------------------------------------------------------------------------
* Lines
* ----------------------------------------------------------------------------
* The early cell has the lines of latch.sp's cell under test. The late
* cell's lines change lead before each rising CLK edge, at 50 %, and the
* prompt cell's at the edge itself.

vta  ta  0  pulse(0 {vdd} {period/2 + delay_a - edge/2} {edge} {edge} {period - edge} {2*period})
vtb  tb  0  pulse({vdd} 0 {period/2 + delay_b - edge/2} {edge} {edge} {period - edge} {2*period})

vla  late_a    0  pulse(0 {vdd} {period - lead - edge/2} {edge} {edge} {period - edge} {2*period})
vlb  late_b    0  pulse({vdd} 0 {period - lead - edge/2} {edge} {edge} {period - edge} {2*period})
vpa  prompt_a  0  pulse(0 {vdd} {period - edge/2} {edge} {edge} {period - edge} {2*period})
vpb  prompt_b  0  pulse({vdd} 0 {period - edge/2} {edge} {edge} {period - edge} {2*period})

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
* bias_replica comes from benches/bias_replica.spice, one for each cell.

.nodeset v(vbs)=0.85 v(vbc)=1.35 v(late_vbs)=0.85 v(late_vbc)=1.35 v(prompt_vbs)=0.85 v(prompt_vbc)=1.35

xbias         vdd  vbs         vbc         bias_replica
xlate_bias    vdd  late_vbs    late_vbc    bias_replica
xprompt_bias  vdd  prompt_vbs  prompt_vbc  bias_replica

xearly   outp  outn  ta        tb        clk  vbs         vbc         vdd  0  dac_cell
xlate    outp  outn  late_a    late_b    clk  late_vbs    late_vbc    vdd  0  dac_cell
xprompt  outp  outn  prompt_a  prompt_b  clk  prompt_vbs  prompt_vbc  vdd  0  dac_cell

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* Steps of at most 5 ps and ngspice's own tolerances, so that the check does
* not share the bench's.

.control
tran 5p $&t_stop

let half   = vdd / 2
let window = 5n

* CLK edges and late lines
meas tran rise_1 when v(clk)=half rise=1 > /dev/null
meas tran rise_2 when v(clk)=half rise=2 > /dev/null
meas tran line_1 when v(late_a)=half rise=1 > /dev/null
meas tran line_2 when v(late_a)=half fall=1 > /dev/null

* switching instants after each edge
* late_* and prompt_* are each cell's instant less the early cell's, in ps.
foreach side a b
  foreach k 1 2
    let start = rise_$k - edge
    let stop  = rise_$k + window
    meas tran early_$side$k when v(xearly.gp$side)=v(xearly.gn$side) from=start to=stop > /dev/null
    meas tran later_$side$k when v(xlate.gp$side)=v(xlate.gn$side) from=start to=stop > /dev/null
    meas tran prompter_$side$k when v(xprompt.gp$side)=v(xprompt.gn$side) from=start to=stop > /dev/null
    let early_delay_ps_$side$k = 1e12 * (early_$side$k - rise_$k)
    let late_ps_$side$k        = 1e12 * (later_$side$k - early_$side$k)
    let prompt_ps_$side$k      = 1e12 * (prompter_$side$k - early_$side$k)
  end
end
let lead_ps_1 = 1e12 * (rise_1 - line_1)
let lead_ps_2 = 1e12 * (rise_2 - line_2)

print lead_ps_1 lead_ps_2
print early_delay_ps_a1 early_delay_ps_b1 early_delay_ps_a2 early_delay_ps_b2
print late_ps_a1 late_ps_b1 late_ps_a2 late_ps_b2
print prompt_ps_a1 prompt_ps_b1 prompt_ps_a2 prompt_ps_b2
.endc

.end
