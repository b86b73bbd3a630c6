Gate voltage of nfet_01v8 units at 250 nA
* ============================================================================
* unit_gate.sp    Gate voltage of each deck's unit at 250 nA
* ============================================================================
* One device of each geometry, without mismatch, has its drain at 1.8 V as in
* the pair decks. The gate is swept and the voltage at which each device
* carries 250 nA at tt and 27 C is printed. The decks' vg_unit values are
* these, rounded to 10 mV.

.param MC_MM_SWITCH      = 0
.param MC_PR_SWITCH      = 0
.param corner_factor     = 1
.param process_mc_factor = 1
.param mismatch_factor   = 1

.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice

.temp 27

vdrain  d  0  1.8
vgate   g  0  0.7

* ----------------------------------------------------------------------------
* Units of the fitted families
* ----------------------------------------------------------------------------

vw0p42  d  d0p42  0
vw1     d  d1     0
vw2     d  d2     0
vw4     d  d4     0
xw0p42  d0p42  g  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=16
xw1     d1     g  0  0  sky130_fd_pr__nfet_01v8  w=1     l=20
xw2     d2     g  0  0  sky130_fd_pr__nfet_01v8  w=2     l=18
xw4     d4     g  0  0  sky130_fd_pr__nfet_01v8  w=4     l=20

* ----------------------------------------------------------------------------
* Geometries of the width check
* ----------------------------------------------------------------------------

vw0p55  d  d0p55  0
vw0p75  d  d0p75  0
vw1p5   d  d1p5   0
vw3     d  d3     0
xw0p55  d0p55  g  0  0  sky130_fd_pr__nfet_01v8  w=0.55  l=14
xw0p75  d0p75  g  0  0  sky130_fd_pr__nfet_01v8  w=0.75  l=20
xw1p5   d1p5   g  0  0  sky130_fd_pr__nfet_01v8  w=1.5   l=12
xw3     d3     g  0  0  sky130_fd_pr__nfet_01v8  w=3     l=10

.control
dc vgate 0.4 1.0 0.1m
meas dc vg_0p42_16 find v(g) when i(vw0p42)=250n
meas dc vg_1_20    find v(g) when i(vw1)=250n
meas dc vg_2_18    find v(g) when i(vw2)=250n
meas dc vg_4_20    find v(g) when i(vw4)=250n
meas dc vg_0p55_14 find v(g) when i(vw0p55)=250n
meas dc vg_0p75_20 find v(g) when i(vw0p75)=250n
meas dc vg_1p5_12  find v(g) when i(vw1p5)=250n
meas dc vg_3_10    find v(g) when i(vw3)=250n
.endc

.end
