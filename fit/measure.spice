* ============================================================================
* measure.spice    Bias and operating points of a pair bank
* ============================================================================
* The bank is solved at two gate voltages and 5 mV either side of each, so
* the fit reads gm/Id from the bank's mean current as well as the pair
* spread. Each deck sets vg_unit to the gate voltage of a unit source of its
* family at 250 nA at tt and 27 C, and 1.8 V inverts the channel strongly.
* The offsets are drawn when the netlist is expanded and survive alter.

.param vg_strong = 1.8
.param vg_step   = 5m
.param v_drain   = 1.8

.csparam w_pair    = {w_pair}
.csparam l_pair    = {l_pair}
.csparam vg_unit   = {vg_unit}
.csparam vg_strong = {vg_strong}
.csparam vg_step   = {vg_step}

vdrain  d  0  {v_drain}
vgate   g  0  {vg_unit}
xbank   d  g  fit_bank

.control
set numdgt = 8
print w_pair l_pair > geometry.txt

* near the unit's operating point
let vg = vg_unit - vg_step
alter vgate dc = $&vg
op
print all > unit_low.txt

let vg = vg_unit
alter vgate dc = $&vg
op
print all > unit.txt

let vg = vg_unit + vg_step
alter vgate dc = $&vg
op
print all > unit_high.txt

* strong inversion
let vg = vg_strong - vg_step
alter vgate dc = $&vg
op
print all > strong_low.txt

let vg = vg_strong
alter vgate dc = $&vg
op
print all > strong.txt

let vg = vg_strong + vg_step
alter vgate dc = $&vg
op
print all > strong_high.txt
.endc
