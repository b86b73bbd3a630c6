* ============================================================================
* local_resistors.spice    Stand-in bias_local of two resistors
* ============================================================================

.subckt bias_local OUTP OUTN CLK VBS VBC VDDA VDDD VSS
rbs  VBS  VSS  200k
rbc  VBC  VSS  650k
.ends bias_local
