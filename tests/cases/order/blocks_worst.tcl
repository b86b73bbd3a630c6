# ============================================================================
# blocks_worst.tcl    Order of 16 slots worst against the local blocks
# ============================================================================
# A test input for the row of row16.tcl. Its worst |INL| referred to the
# local blocks exceeds that referred to the row's centre.

slots        16
groups       4
lsb_slot     3
thermometer  {5 15 7 6 14 1 10 11 0 9 8 2 12 4 13}
slot_groups  {0 0 0 0 1 1 1 1 2 2 2 2 3 3 3 3}
