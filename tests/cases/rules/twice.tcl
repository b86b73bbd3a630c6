# ============================================================================
# twice.tcl         A dict that gives the yield twice
# ============================================================================

bits       10
yield      0.9
avt        5
abeta      1
overdrive  0.26
load       2000
sfdr       60
frequency  2.5e6
yield      0.98
