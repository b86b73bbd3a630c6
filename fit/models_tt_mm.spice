* ============================================================================
* models_tt_mm.spice    Kit FET models at tt with mismatch drawn
* ============================================================================
* Only the continuous FET models and the parameters they read are loaded, as
* in the sign-off header. The whole sky130.lib.spice takes about ten seconds
* more and adds nothing that an nfet_01v8 pair uses.

.param MC_MM_SWITCH      = 1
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
