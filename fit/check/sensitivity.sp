Threshold sensitivity of nfet_01v8 against gm/Id
* ============================================================================
* sensitivity.sp    Threshold sensitivity of nfet_01v8 against its gm/Id
* ============================================================================
* One device of each fit length, without mismatch, is solved at the two gate
* voltages of the fit decks. The kit's global threshold shift of nfet_01v8
* is then raised by 1 mV, which moves every device's delvto by 1 mV times
* its width, length and area factors, as a mismatch draw does. The printed
* ratio compares -dI/I per volt of delvto with the device's own gm/Id.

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

.param shift = 0
.param sw_vth0_sky130_fd_pr__nfet_01v8 = {shift}

* delvto per volt of shift: (0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)
.csparam factor_l4  = {(0.008*8/4+0.992)*(0.035*7/0.42+0.965)*(0.001*56/(0.42*4)+0.999)}
.csparam factor_l8  = {(0.008*8/8+0.992)*(0.035*7/0.42+0.965)*(0.001*56/(0.42*8)+0.999)}
.csparam factor_l20 = {(0.008*8/20+0.992)*(0.035*7/0.42+0.965)*(0.001*56/(0.42*20)+0.999)}

vdrain  d  0  1.8
vgate   g  0  0.84
vl4     d  d4   0
vl8     d  d8   0
vl20    d  d20  0
xl4     d4   g  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=4
xl8     d8   g  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=8
xl20    d20  g  0  0  sky130_fd_pr__nfet_01v8  w=0.42  l=20

.control
set numdgt = 6
foreach gate 0.84 1.8
  alterparam shift = 0
  reset
  alter vgate dc = $gate
  op
  let g4  = @m.xl4.msky130_fd_pr__nfet_01v8[gm] / @m.xl4.msky130_fd_pr__nfet_01v8[id]
  let g8  = @m.xl8.msky130_fd_pr__nfet_01v8[gm] / @m.xl8.msky130_fd_pr__nfet_01v8[id]
  let g20 = @m.xl20.msky130_fd_pr__nfet_01v8[gm] / @m.xl20.msky130_fd_pr__nfet_01v8[id]
  set i4 = "$&i(vl4)"
  set i8 = "$&i(vl8)"
  set i20 = "$&i(vl20)"
  set g4 = "$&g4"
  set g8 = "$&g8"
  set g20 = "$&g20"

  alterparam shift = 1m
  reset
  alter vgate dc = $gate
  op
  let s4  = ($i4 - i(vl4)) / $i4 / (1m * factor_l4)
  let s8  = ($i8 - i(vl8)) / $i8 / (1m * factor_l8)
  let s20 = ($i20 - i(vl20)) / $i20 / (1m * factor_l20)
  let ratio4  = s4 / $g4
  let ratio8  = s8 / $g8
  let ratio20 = s20 / $g20
  echo gate $gate V, gm/Id $g4 $g8 $g20 at L = 4, 8, 20
  print s4 s8 s20 ratio4 ratio8 ratio20
end
.endc

.end
