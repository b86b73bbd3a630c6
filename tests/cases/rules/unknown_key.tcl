# ============================================================================
# unknown_key.tcl   A dict with a misspelt key
# ============================================================================

bits       10
yeild      0.9
avt        5
abeta      1
overdrive  0.26
load       2000
sfdr       60
frequency  2.5e6
