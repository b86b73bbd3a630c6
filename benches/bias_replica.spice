* ============================================================================
* bias_replica.spice    Ideal-current bias replica for the cell benches
* ============================================================================
* Included in every simulation through the sign-off configuration. It needs
* the bench parameters and unit_source of sizes.spice.

* The 16-unit diode stands under a copy of the cell's cascode at the same
* current density, so its units see the cell's drain voltage. The cascode
* gate comes from a diode copy of the cell's cascode at the cell's current,
* on a long device gated by VBC, so the unit drains sit at that device's
* drop. That copy takes its own ideal 2 uA. Devices with m repeat it in mult,
* which scales the kit's mismatch draw.
*
* The unit drains have a window, 50 mV inside each margin: a unit's top
* device needs its Vdsat over the drop of the devices under it, and the
* cascode needs its Vdsat under the switch source, which sits a switch Vgs
* below the gate drive. The floor rises with temperature and the ceiling
* stays put, so for units of 0.42/13 um x 2 under the low-threshold switch
* the window at ss closes from 0.37 to 0.67 V at -40 C down to 0.48 to
* 0.65 V at 85 C. The long device's drop rises faster still, with mobility,
* so a 1.5/0.42 diode beside it, whose threshold falls when hot, takes part
* of the copy current there. The drop then sits 56 to 94 mV over the floor
* at the nine corners, and at least 99 mV under the ceiling.

.subckt bias_replica vdd vbs vbc
ibias   vdd  vbs     dc 4u
xcas    vbs  vbc     bias_s  0  sky130_fd_pr__nfet_01v8  w={cascode_w}  l={cascode_l}   m=2   mult=2
xunit   bias_s  vbs  0       0  unit_source  count=16
icopy   vdd  vbc     dc 2u
xcopy   vbc  vbc     copy_s  0  sky130_fd_pr__nfet_01v8  w={cascode_w}  l={cascode_l}
xfoot   copy_s  vbc  0       0  sky130_fd_pr__nfet_01v8  w=0.42  l=12
xclamp  copy_s  copy_s  0    0  sky130_fd_pr__nfet_01v8  w=1.5  l=0.42
.ends bias_replica
