* ============================================================================
* global_ideal.spice    Stand-in bias_global of ideal current sources
* ============================================================================
* The group currents are the parameters vbs0_ua to vbc3_ua of each test
* case. IREF sinks into a resistor.

.subckt bias_global IREF VBS0 VBS1 VBS2 VBS3 VBC0 VBC1 VBC2 VBC3 OUTP OUTN CLK VDDA VDDD VSS
rref  IREF  VSS   500k
is0   VDDA  VBS0  dc {vbs0_ua * 1e-6}
is1   VDDA  VBS1  dc {vbs1_ua * 1e-6}
is2   VDDA  VBS2  dc {vbs2_ua * 1e-6}
is3   VDDA  VBS3  dc {vbs3_ua * 1e-6}
ic0   VDDA  VBC0  dc {vbc0_ua * 1e-6}
ic1   VDDA  VBC1  dc {vbc1_ua * 1e-6}
ic2   VDDA  VBC2  dc {vbc2_ua * 1e-6}
ic3   VDDA  VBC3  dc {vbc3_ua * 1e-6}
.ends bias_global
