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

# Extract a case's GDS flat with Magic and return its devices, each as a
# list of drain, gate, source, width and length
proc devices {case} {
    global magicrc runs

    set folder [file join $runs $case]
    set script [file join $folder extract.tcl]
    set stream [open $script w]
    puts $stream [join {
        "gds read dac_cell.gds"
        "load dac_cell"
        "select top cell"
        "flatten dac_cell_flat"
        "load dac_cell_flat"
        "extract path ."
        "extract all"
        "ext2spice lvs"
        "ext2spice -o dac_cell_flat.spice"
        "quit -noprompt"
    } \n]
    close $stream
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' extract.tcl < /dev/null > extract.log 2>&1"

    set stream [open [file join $folder dac_cell_flat.spice]]
    set text [read $stream]
    close $stream
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__nfet_01v8 .* w=(\S+) l=(\S+)} $line \
                -> drain gate source w l]} {
            lappend devices [list $drain $gate $source $w $l]
        }
    }
    return $devices
}

# Count, gate nets and sizes of the unit devices, which are those of the
# length given, and the inner nodes: nets that join two unit devices and
# nothing else
proc units {devices length} {
    set units {}
    set terminals {}
    foreach device $devices {
        lassign $device drain gate source w l
        foreach node [list $drain $source] {
            dict lappend terminals $node [expr {$l == $length ? "unit" : "other"}]
        }
        if {$l == $length} {
            lappend units $device
        }
    }
    set inner 0
    dict for {node kinds} $terminals {
        if {$kinds eq {unit unit} && ![string is upper $node]} {
            incr inner
        }
    }
    list [llength $units] \
         [lsort -unique [lmap device $units {lindex $device 1}]] \
         [lsort -unique [lmap device $units {lrange $device 3 4}]] \
         $inner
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

tcltest::test sizes-read-devices {units of one device: 16 devices on VBS, no inner node} -body {
    units [devices sizes_read] 14
} -result {16 VBS {{2 14}} 0}

# ----------------------------------------------------------------------------
# Units in series
# ----------------------------------------------------------------------------

tcltest::test series2-draw {units of two devices widen the cell} -body {
    set result [generate series2 [list DAC_SIZES [file join $cases sizes_series2.tcl]]]
    list [dict get $result code] [dict get $result gds] \
         [string match "*27.75 x *8 + 8 units of 2 devices in series*" [dict get $result output]]
} -result {0 1 1}

tcltest::test series2-devices {two 0.42/13 um devices for each of 16 units, 16 inner nodes} -body {
    units [devices series2] 13
} -result {32 VBS {{0.42 13}} 16}

tcltest::test series2-dummy {a dummy's devices and inner node are on VSS} -body {
    generate series2_dummy [list DAC_SIZES [file join $cases sizes_series2.tcl] DAC_UNITS_A 7]
    set devices [devices series2_dummy]
    list [units $devices 13] \
         [llength [lsearch -all -inline -glob $devices {VSS VSS VSS *}]]
} -result {{32 {VBS VSS} {{0.42 13}} 15} 2}

tcltest::test series3-draw {units of three devices widen the cell again} -body {
    set result [generate series3 [list DAC_SIZES [file join $cases sizes_series3.tcl]]]
    list [dict get $result code] [dict get $result gds] \
         [string match "*44.60 x *8 + 8 units of 3 devices in series*" [dict get $result output]]
} -result {0 1 1}

tcltest::test series3-devices {three 0.42/14 um devices for each of 16 units, 32 inner nodes} -body {
    units [devices series3] 14
} -result {48 VBS {{0.42 14}} 32}

tcltest::test series-missing {a sizes file without unit_series} -body {
    set result [generate series_missing [list DAC_SIZES [file join $cases sizes_no_unit_series.tcl]]]
    list [dict get $result code] [dict get $result gds] \
         [string match "*has no 'unit_series'*" [dict get $result output]]
} -result {1 0 1}

foreach {case value} {zero 0 four 4 fraction 1.5 word abc} {
    tcltest::test series-$case "a series count of $value" -body {
        set result [generate series_$case [list DAC_UNIT_SERIES $value]]
        list [refused $result unit_series] \
             [string match "*from 1 to 3, not '$value'*" [dict get $result output]]
    } -result {1 1}
}

tcltest::test output-missing {the generator draws without output_low, which it never reads} -body {
    set result [generate output_missing [list DAC_SIZES [file join $cases sizes_no_output_low.tcl]]]
    list [dict get $result code] [dict get $result gds]
} -result {0 1}

tcltest::test output-garbled {the generator draws with a garbled output_low, which it never reads} -body {
    set result [generate output_garbled [list DAC_SIZES [file join $cases sizes_garbled_output_low.tcl]]]
    list [dict get $result code] [dict get $result gds]
} -result {0 1}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
