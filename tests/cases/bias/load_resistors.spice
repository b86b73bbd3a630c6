* ============================================================================
* load_resistors.spice    Stand-in load of two ideal resistors
* ============================================================================
* The resistances are the parameters load_p_ohm and load_n_ohm of each test
* case.

.subckt load OUTP OUTN CLK VDDA VDDD VSS
rp  VDDA  OUTP  {load_p_ohm}
rn  VDDA  OUTN  {load_n_ohm}
.ends load
