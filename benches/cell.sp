Cell bench: half currents, saturation margins and output impedance of dac_cell
* ============================================================================
* cell.sp    Bench of the 16-unit current cell
* ============================================================================

xdut  outp  outn  ta  tb  clk  vbs     vbc     vdd  vdd  0  dac_cell
xref  refp  refn  tb  tb  clk  refvbs  refvbc  vdd  vdd  0  dac_cell

.include cell_body.spice

.end
