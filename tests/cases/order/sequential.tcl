# ============================================================================
# sequential.tcl    Sequential order of the row, a test input
# ============================================================================
# Thermometer element t sits in slot t and the LSB cell in the last slot, so the
# four groups follow one another along the codes.

slots        64
groups       4
lsb_slot     63
thermometer {
    0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47
    48 49 50 51 52 53 54 55 56 57 58 59 60 61 62
}
slot_groups {
    0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
    1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
    2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2
    3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
}
