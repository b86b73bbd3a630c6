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

# Models of the extracted devices with a source or drain on an output, which
# are the switches, and the count of each low-threshold device, both sorted
proc output_models {case} {
    global runs
    devices $case
    set stream [open [file join $runs $case dac_cell_flat.spice]]
    set text [read $stream]
    close $stream
    set outputs {}
    set lvt {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+ (\S+) \S+ (\S+) \S+ (sky130_fd_pr__\S+)} $line -> drain source model]} {
            continue
        }
        if {$drain in {OUTP OUTN} || $source in {OUTP OUTN}} {
            dict incr outputs $model
        }
        if {[string match *_lvt $model]} {
            dict incr lvt $model
        }
    }
    list [lsort -stride 2 $outputs] [lsort -stride 2 $lvt]
}

# A copy of a case's sizes file with one text replaced, outside the folders
# that generate clears
proc variant {case sizes old new} {
    global runs
    set stream [open $sizes]
    set text [read $stream]
    close $stream
    set changed [string map [list $old $new] $text]
    if {$changed eq $text} {
        error "variant $case changes nothing"
    }
    file mkdir [file join $runs variants]
    set path [file join $runs variants $case.tcl]
    set stream [open $path w]
    puts -nonewline $stream $changed
    close $stream
    return $path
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

# Inner nodes of the unit length whose two devices lead on to VSS at both
# ends: the middles of dummy fingers
proc dummy_nodes {devices length} {
    set ends {}
    foreach device $devices {
        lassign $device drain gate source w l
        if {$l != $length} {
            continue
        }
        dict lappend ends $drain $source
        dict lappend ends $source $drain
    }
    set count 0
    dict for {node others} $ends {
        if {![string is upper $node] && $others eq {VSS VSS}} {
            incr count
        }
    }
    return $count
}

# Two copies of a case's cell side by side at its width, checked by Magic's
# full rules; returns the number of error boxes and their rules
proc abutted {case width} {
    global magicrc runs

    set folder [file join $runs $case]
    set script [file join $folder abut.tcl]
    set stream [open $script w]
    puts $stream [join [list \
        "gds read dac_cell.gds" \
        "cellname create pair" \
        "load pair" \
        "box values 0 0 0 0" \
        "getcell dac_cell child ll parent 0um 0um" \
        "box values 0 0 0 0" \
        "getcell dac_cell child ll parent ${width}um 0um" \
        "drc style drc(full)" \
        "select top cell" \
        "drc check" \
        "drc catchup" \
        {set errors [drc listall why]} \
        {set count 0} \
        {foreach {why boxes} $errors {incr count [llength $boxes]}} \
        {puts "abutted: $count [lsort -unique [dict keys $errors]]"} \
        "quit -noprompt"] \n]
    close $stream
    set output [exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' abut.tcl < /dev/null 2>&1"]
    if {![regexp -line {^abutted: (\d+) (.*)$} $output -> count rules]} {
        error "the abutment check printed no result: $output"
    }
    list $count $rules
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

# 18 fingers of 2 um at the 0.27 um spacing, 0.13 um left of them and the
# bars' contact with its nitride cut, 0.46 um, right of them
tcltest::test sizes-read {the sizes file sets the unit} -body {
    set result [generate sizes_read {}]
    list [dict get $result code] [string match "*41.18 x 26.83 um, 8 + 8 units*" [dict get $result output]]
} -result {0 1}

tcltest::test sizes-read-devices {units of one device: 16 units and 2 dummies on VBS, no inner node} -body {
    units [devices sizes_read] 14
} -result {18 VBS {{2 14}} 0}

tcltest::test sizes-read-dummies {each end dummy of one device has both ends on VSS} -body {
    llength [lsearch -all -inline -glob [devices sizes_read] {VSS VBS VSS 2 14}]
} -result 2

# ----------------------------------------------------------------------------
# Switch device
# ----------------------------------------------------------------------------

tcltest::test switch-lvt {the drawn switches are the low-threshold NMOS of the sizes, and no other device is} -body {
    output_models sizes_read
} -result {{sky130_fd_pr__nfet_01v8_lvt 4} {sky130_fd_pr__nfet_01v8_lvt 4}}

tcltest::test switch-standard {a switch_device of the standard NMOS draws standard switches} -body {
    set result [generate switch_standard {DAC_SWITCH_DEVICE sky130_fd_pr__nfet_01v8}]
    list [dict get $result code] [output_models switch_standard]
} -result {0 {{sky130_fd_pr__nfet_01v8 4} {}}}

tcltest::test switch-missing {a sizes file without switch_device} -body {
    set sizes [variant switch_missing [file join $cases sizes.tcl] \
                   "switch_device sky130_fd_pr__nfet_01v8_lvt\n" ""]
    set result [generate switch_missing [list DAC_SIZES $sizes]]
    list [dict get $result code] [dict get $result gds] \
         [string match "*has no 'switch_device'*" [dict get $result output]]
} -result {1 0 1}

foreach {case value} {nokit sky130_fd_pr__nfet_nokit pfet sky130_fd_pr__pfet_01v8_hvt} {
    tcltest::test switch-$case "a switch_device of $value" -body {
        set sizes [variant switch_$case [file join $cases sizes.tcl] \
                       sky130_fd_pr__nfet_01v8_lvt $value]
        set result [generate switch_$case [list DAC_SIZES $sizes]]
        list [refused $result switch_device] \
             [string match "*sky130_fd_pr__nfet_01v8 or sky130_fd_pr__nfet_01v8_lvt, not '$value'*" \
                  [dict get $result output]]
    } -result {1 1}
}

# ----------------------------------------------------------------------------
# Units in series
# ----------------------------------------------------------------------------

# 18 fingers of 0.42 um make 12.74 um with the sides; the fingers are
# 26.79 um long and the outputs, switches and taps add 5.33 um
tcltest::test series2-draw {units of two devices make longer fingers, not a wider cell} -body {
    set result [generate series2 [list DAC_SIZES [file join $cases sizes_series2.tcl]]]
    list [dict get $result code] [dict get $result gds] \
         [string match "*12.74 x 39.04 um, 8 + 8 units of 2 devices in series*" [dict get $result output]]
} -result {0 1 1}

tcltest::test series2-devices {two 0.42/13 um devices for each of 16 units and 2 dummies, 18 inner nodes} -body {
    units [devices series2] 13
} -result {36 VBS {{0.42 13}} 18}

tcltest::test series2-end-dummies {both end dummies lead to VSS at both ends} -body {
    dummy_nodes [devices series2] 13
} -result 2

tcltest::test series2-dummy {an empty slot becomes a third dummy finger under the bars} -body {
    generate series2_dummy [list DAC_SIZES [file join $cases sizes_series2.tcl] DAC_UNITS_A 7]
    set devices [devices series2_dummy]
    list [units $devices 13] [dummy_nodes $devices 13]
} -result {{36 VBS {{0.42 13}} 18} 3}

tcltest::test series2-abutted {two cells side by side at the cell width pass Magic's full rules} -body {
    abutted series2 12.74
} -result {0 {}}

tcltest::test series2-abutted-close {the same two cells 0.01 um closer break the tap spacing} -body {
    lassign [abutted series2 12.73] count rules
    list [expr {$count > 0}] $rules
} -result {1 {{Diffusion spacing < 0.27um (diff/tap.3)}}}

tcltest::test short-unit {a unit of two 0.42/1.5 um devices, under the old 2 um floor} -body {
    set result [generate short_unit [list DAC_SIZES [file join $cases sizes_series2.tcl] DAC_UNIT_L 1.5]]
    list [dict get $result code] [string match "*12.74 x 16.04 um*" [dict get $result output]] \
         [units [devices short_unit] 1.5]
} -result {0 1 {36 VBS {{0.42 1.5}} 18}}

# Fingers of three 0.42/14 um devices are 43 um long, so their middles lie
# about 22 um from the tap strips at their ends. With two devices in series
# the reach is (2 L + 1.975 um) / 2, which passes 14.9 um at L = 13.91 um.
tcltest::test series3-refused {fingers past the kit's latch-up reach are refused} -body {
    set result [generate series3 [list DAC_SIZES [file join $cases sizes_series3.tcl]]]
    list [refused $result fingers] \
         [string match "*fingers of 43.00 um leave 22.09 um*latch-up*" [dict get $result output]]
} -result {1 1}

tcltest::test latchup-just-inside {two 0.42/13.9 um devices leave just under 14.9 um} -body {
    set result [generate latchup_inside [list DAC_SIZES [file join $cases sizes_series2.tcl] DAC_UNIT_L 13.9]]
    list [dict get $result code] [dict get $result gds]
} -result {0 1}

tcltest::test latchup-just-past {two 0.42/13.92 um devices leave just over 14.9 um} -body {
    refused [generate latchup_past [list DAC_SIZES [file join $cases sizes_series2.tcl] DAC_UNIT_L 13.92]] fingers
} -result 1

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
