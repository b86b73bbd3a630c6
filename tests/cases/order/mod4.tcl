# ============================================================================
# mod4.tcl    Order with element t in group t mod 4, a test input
# ============================================================================
# Element t sits in slot 16 (t mod 4) + t / 4 and the LSB cell in slot 63, the
# grouping that the Monte Carlo assumed before it read an order.

slots        64
groups       4
lsb_slot     63
thermometer {
    0 16 32 48 1 17 33 49 2 18 34 50 3 19 35 51
    4 20 36 52 5 21 37 53 6 22 38 54 7 23 39 55
    8 24 40 56 9 25 41 57 10 26 42 58 11 27 43 59
    12 28 44 60 13 29 45 61 14 30 46 62 15 31 47
}
slot_groups {
    0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
    1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
    2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2
    3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3
}
