# ============================================================================
# odd_words.tcl     A dict with a name and no value
# ============================================================================

bits       10
yield      0.9
avt        5
abeta      1
overdrive  0.26
load       2000
sfdr       60
frequency
