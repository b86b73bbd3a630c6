# ============================================================================
# bias_layout.test    Layout generators of the bias blocks
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set runs    [file join $root build tests bias_layout]
set cases   [file join $root tests cases layout]
set sizes   [file join $cases sizes_bias.tcl]
file delete -force $runs
file mkdir $runs

source [file join $root tests magic.tcl]

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

tcltest::test local-draw {bias_local has the width of dac_cell} -body {
    set result [generate good bias_local $sizes]
    list [dict get $result code] [dict get $result gds] \
         [string match "*bias_local: 12.74 x * um, 16 units*" [dict get $result output]]
} -result {0 1 1}

# 16 units and 2 dummy fingers of two devices, 2 cascodes, the copy, the
# clamp and the foot
tcltest::test local-devices {the extracted bias_local holds every device at its length} -body {
    devices good bias_local
} -result {{sky130_fd_pr__nfet_01v8 41} {0.42 1 1 3 12 1 13 36}}

tcltest::test local-half-units {a replica that leaves a half of the array short is refused} -body {
    refused [generate half bias_local [variant half $sizes "replica_units 16" "replica_units 12"]] bias_local replica_units
} -result 1

tcltest::test local-32-units {a replica of 32 units, which needs four cascodes, is refused} -body {
    refused [generate double bias_local [variant double $sizes "replica_units 16" "replica_units 32"]] bias_local cascodes
} -result 1

tcltest::test global-draw {bias_global takes two slots} -body {
    set result [generate good bias_global $sizes]
    list [dict get $result code] [dict get $result gds] \
         [string match "*bias_global: 25.48 x * um*" [dict get $result output]]
} -result {0 1 1}

# 3 bottom devices of the mirror and 8 fingers of each top device; 20 PMOS
# fingers of the VBS copies and 14 of the VBC copies, dummies included
tcltest::test global-devices {the extracted bias_global holds every device at its length} -body {
    devices good bias_global
} -result {{sky130_fd_pr__nfet_01v8 27 sky130_fd_pr__pfet_01v8 34} {1 24 4 14 8 3 16 20}}

tcltest::test global-garbled {a garbled unit width is refused} -body {
    refused [generate garbled bias_global [variant garbled $sizes "unit_w        0.42" "unit_w        0.42um"]] bias_global unit_w
} -result 1

tcltest::test abutted-local {bias_local between two dac_cells at the cell width passes Magic's full rules} -body {
    generate good dac_cell $sizes
    abutted good {0 dac_cell 12.74 bias_local 25.48 dac_cell}
} -result {0 {}}

tcltest::test abutted-global {bias_global between two dac_cells at the cell width passes Magic's full rules} -body {
    abutted good {0 dac_cell 12.74 bias_global 38.22 dac_cell}
} -result {0 {}}

tcltest::test abutted-close {bias_global 0.01 um closer to dac_cell breaks a spacing rule} -body {
    lassign [abutted good {0 dac_cell 12.73 bias_global}] count rules
    expr {$count > 0}
} -result 1

tcltest::cleanupTests
