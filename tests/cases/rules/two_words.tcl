# ============================================================================
# two_words.tcl     A dict whose load holds two words
# ============================================================================

bits       10
yield      0.9
avt        5
abeta      1
overdrive  0.26
load       {2000 2200}
sfdr       60
frequency  2.5e6
