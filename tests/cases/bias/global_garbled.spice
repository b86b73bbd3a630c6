* ============================================================================
* global_garbled.spice    Stand-in bias_global cut off mid-line
* ============================================================================

.subckt bias_global IREF VBS0 VBS1 VBS2 VBS3 VBC0 VBC1 VBC2 VBC3 OUTP OUTN CLK VDDA VDDD VSS
rref  IREF  VSS   500k
is0   VDDA  VBS0  dc {vbs0_ua *
