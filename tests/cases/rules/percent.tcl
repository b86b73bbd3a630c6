# ============================================================================
# percent.tcl       A yield typed as a percentage
# ============================================================================

bits       10
yield      90
avt        5
abeta      1
overdrive  0.26
load       2000
sfdr       60
frequency  2.5e6
