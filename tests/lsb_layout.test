# ============================================================================
# lsb_layout.test    Layout generator of the binary LSB cell
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set runs    [file join $root build tests lsb_layout]
set cases   [file join $root tests cases layout]
file delete -force $runs
file mkdir $runs

source [file join $root tests magic.tcl]

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

tcltest::test good-draw {the cell has the width of dac_cell and four bands} -body {
    set result [generate good lsb_cell [file join $cases sizes_lsb.tcl]]
    list [dict get $result code] [dict get $result gds] \
         [string match "*lsb_cell: 12.74 x 87.82 um*" [dict get $result output]]
} -result {0 1 1}

# 32 unit devices and 2 dummy fingers of two devices, 10 cascodes, 18
# low-threshold switches with the two dummy switches, and 5 NMOS and 3 PMOS
# in each of 8 latches
tcltest::test good-devices {the extracted cell holds every device at its length} -body {
    devices good lsb_cell
} -result {{sky130_fd_pr__nfet_01v8 86 sky130_fd_pr__nfet_01v8_lvt 18 sky130_fd_pr__pfet_01v8_hvt 24} {0.15 82 2 2 4 6 8 2 13 36}}

tcltest::test switch-missing {a sizes file without switch_device is refused} -body {
    set sizes [variant switch_missing [file join $cases sizes_lsb.tcl] \
                   "switch_device sky130_fd_pr__nfet_01v8_lvt\n" ""]
    refused [generate switch_missing lsb_cell $sizes] lsb_cell "has no 'switch_device'"
} -result 1

tcltest::test switch-nokit {a switch_device that the kit lacks is refused} -body {
    set sizes [variant switch_nokit [file join $cases sizes_lsb.tcl] \
                   sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_nokit]
    refused [generate switch_nokit lsb_cell $sizes] lsb_cell \
        "switch_device must be one of the kit devices*not 'sky130_fd_pr__nfet_nokit'"
} -result 1

tcltest::test missing-splitter {a sizes file without the splitter is refused} -body {
    refused [generate missing lsb_cell [file join $cases sizes_series2.tcl]] lsb_cell splitter_w
} -result 1

tcltest::test garbled-splitter {a garbled splitter length is refused} -body {
    refused [generate garbled lsb_cell [file join $cases sizes_lsb_garbled.tcl]] lsb_cell splitter_l
} -result 1

tcltest::test abutted {dac_cell and lsb_cell side by side at the cell width pass Magic's full rules} -body {
    generate good dac_cell [file join $cases sizes_lsb.tcl]
    abutted good {0 dac_cell 12.74 lsb_cell}
} -result {0 {}}

tcltest::test abutted-close {the same cells 0.01 um closer break a spacing rule} -body {
    lassign [abutted good {0 dac_cell 12.73 lsb_cell}] count rules
    expr {$count > 0}
} -result 1

tcltest::cleanupTests
