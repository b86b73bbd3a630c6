# ============================================================================
# layout.test    Argument handling of the dac_cell layout generator
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set runs    [file join $root build tests layout]
set cases   [file join $root tests cases layout]

foreach name [array names env DAC_*] {
    unset env($name)
}
set env(DAC_SIZES) [file join $cases sizes.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Run the generator in its own folder with the settings given; return its
# exit status, its output and whether it left a GDS.
proc generate {case settings} {
    global env root magicrc runs

    set folder [file join $runs $case]
    file delete -force $folder
    file mkdir $folder
    set gds [file join $folder dac_cell.gds]

    set saved [array get env DAC_*]
    foreach {name value} $settings {
        set env($name) $value
    }
    set env(DAC_GDS) $gds
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc \
            [file join $root layout dac_cell.tcl] < /dev/null 2>@1
    } output options]
    foreach name [array names env DAC_*] {
        unset env($name)
    }
    array set env $saved

    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -code error "magic did not run: $output"
        }
        set code [lindex $error 2]
    }
    return [dict create code $code output $output gds [file exists $gds]]
}

proc refused {result key} {
    expr {[dict get $result code] != 0 && ![dict get $result gds]
          && [string match "*dac_cell: $key *" [dict get $result output]]}
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

tcltest::test units-zero {no units in a half} -body {
    refused [generate units_zero {DAC_UNITS_A 0}] units_a
} -result 1

tcltest::test units-negative {negative unit count} -body {
    refused [generate units_negative {DAC_UNITS_B -3}] units_b
} -result 1

tcltest::test units-fraction {unit count that is no integer} -body {
    refused [generate units_fraction {DAC_UNITS_A 7.5}] units_a
} -result 1

tcltest::test units-over {more units than the footprint holds} -body {
    refused [generate units_over {DAC_UNITS_B 9}] units_b
} -result 1

tcltest::test size-garbled {size with a unit glued on} -body {
    refused [generate size_garbled {DAC_CASCODE_L 1um}] cascode_l
} -result 1

tcltest::test size-off-grid {size off the 0.01 um grid} -body {
    refused [generate size_off_grid {DAC_SWITCH_W 0.425}] switch_w
} -result 1

tcltest::test units-seven {one half of seven units} -body {
    set result [generate units_seven {DAC_UNITS_A 7}]
    list [dict get $result code] [dict get $result gds] \
         [string match "*7 + 8 units*" [dict get $result output]]
} -result {0 1 1}

tcltest::test sizes-missing {no sizes file} -body {
    refused [generate sizes_missing [list DAC_SIZES [file join $cases no_such_sizes.tcl]]] sizes
} -result 1

tcltest::test sizes-incomplete {a sizes file without unit_l} -body {
    set result [generate sizes_incomplete [list DAC_SIZES [file join $cases sizes_no_unit_l.tcl]]]
    list [dict get $result code] [dict get $result gds] \
         [string match "*has no 'unit_l'*" [dict get $result output]]
} -result {1 0 1}

tcltest::test sizes-read {the sizes file sets the unit} -body {
    set result [generate sizes_read {}]
    list [dict get $result code] [string match "*14.90 x *8 + 8 units*" [dict get $result output]]
} -result {0 1}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
