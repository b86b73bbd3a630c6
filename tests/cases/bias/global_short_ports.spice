* ============================================================================
* global_short_ports.spice    Stand-in bias_global without groups 2 and 3
* ============================================================================

.subckt bias_global IREF VBS0 VBS1 VBC0 VBC1 VDDA VSS
rref  IREF  VSS   500k
is0   VDDA  VBS0  dc {vbs0_ua * 1e-6}
is1   VDDA  VBS1  dc {vbs1_ua * 1e-6}
ic0   VDDA  VBC0  dc {vbc0_ua * 1e-6}
ic1   VDDA  VBC1  dc {vbc1_ua * 1e-6}
.ends bias_global
