Cell bench: half currents, saturation margins and output impedance of dac_cell_end
* ============================================================================
* cell_end.sp    Bench of the group-end current cell
* ============================================================================

xdut  outp  outn  ta  tb  clk  vbs     vbc     vdd  vdd  0  dac_cell_end
xref  refp  refn  tb  tb  clk  refvbs  refvbc  vdd  vdd  0  dac_cell_end

.include cell_body.spice

.end
