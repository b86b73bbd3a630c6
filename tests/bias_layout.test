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
file delete -force $runs
file mkdir $runs

foreach name [concat [array names env DAC_*] [array names env BIAS_*]] {
    unset env($name)
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Run a generator on a sizes file in the case's folder; return its exit
# status, its output and whether it left a GDS
proc generate {case cell sizes} {
    global env root magicrc runs

    set folder [file join $runs $case]
    file mkdir $folder
    set gds [file join $folder $cell.gds]
    set variable [dict get {
        dac_cell    DAC_GDS
        bias_local  BIAS_LOCAL_GDS
        bias_global BIAS_GLOBAL_GDS
    } $cell]
    set env(DAC_SIZES) $sizes
    set env($variable) $gds
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc \
            [file join $root layout $cell.tcl] < /dev/null 2>@1
    } output options]
    unset env(DAC_SIZES) env($variable)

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

proc refused {result cell key} {
    expr {[dict get $result code] != 0 && ![dict get $result gds]
          && [string match "*$cell:*$key*" [dict get $result output]]}
}

# Extract a case's cell flat with Magic; return the count of each model
# and the lengths of the devices
proc devices {case cell} {
    global magicrc runs

    set folder [file join $runs $case]
    set stream [open [file join $folder extract_$cell.tcl] w]
    puts $stream [join [list \
        "gds read $cell.gds" \
        "load $cell" \
        "select top cell" \
        "flatten ${cell}_flat" \
        "load ${cell}_flat" \
        "extract path ." \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice -o ${cell}_flat.spice" \
        "quit -noprompt"] \n]
    close $stream
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' extract_$cell.tcl < /dev/null > extract_$cell.log 2>&1"

    set stream [open [file join $folder ${cell}_flat.spice]]
    set text [read $stream]
    close $stream
    set counts {}
    set lengths {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ \S+ \S+ \S+ \S+ (sky130_fd_pr__\S+) .* l=(\S+)} $line -> model l]} {
            dict incr counts $model
            dict incr lengths $l
        }
    }
    list [lsort -stride 2 $counts] [lsort -stride 2 -real $lengths]
}

# Cells side by side from x = 0, each at the left side given, checked by
# Magic's full rules; returns the number of error boxes and their rules
proc abutted {case placements} {
    global magicrc runs

    set folder [file join $runs $case]
    set lines {}
    foreach cell [lsort -unique [dict values $placements]] {
        lappend lines "gds read $cell.gds"
    }
    lappend lines "cellname create row" "load row"
    foreach {x cell} $placements {
        lappend lines "box values 0 0 0 0" "getcell $cell child ll parent ${x}um 0um"
    }
    lappend lines \
        "drc style drc(full)" \
        "select top cell" \
        "drc check" \
        "drc catchup" \
        {set errors [drc listall why]} \
        {set count 0} \
        {foreach {why boxes} $errors {incr count [llength $boxes]}} \
        {puts "abutted: $count [lsort -unique [dict keys $errors]]"} \
        "quit -noprompt"
    set stream [open [file join $folder abut.tcl] w]
    puts $stream [join $lines \n]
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

tcltest::test local-draw {bias_local has the width of dac_cell} -body {
    set result [generate good bias_local [file join $cases sizes_bias.tcl]]
    list [dict get $result code] [dict get $result gds] \
         [string match "*bias_local: 12.74 x * um, 16 units*" [dict get $result output]]
} -result {0 1 1}

# 16 units and 2 dummy fingers of two devices, 2 cascodes, the copy, the
# clamp and the foot
tcltest::test local-devices {the extracted bias_local holds every device at its length} -body {
    devices good bias_local
} -result {{sky130_fd_pr__nfet_01v8 41} {1 4 12 1 13 36}}

tcltest::test local-half-units {a replica that leaves a half of the array short is refused} -body {
    refused [generate half bias_local [file join $cases sizes_bias_12.tcl]] bias_local replica_units
} -result 1

tcltest::test local-32-units {a replica of 32 units, which needs four cascodes, is refused} -body {
    refused [generate double bias_local [file join $cases sizes_bias_32.tcl]] bias_local cascodes
} -result 1

tcltest::test global-draw {bias_global takes two slots} -body {
    set result [generate good bias_global [file join $cases sizes_bias.tcl]]
    list [dict get $result code] [dict get $result gds] \
         [string match "*bias_global: 25.48 x * um*" [dict get $result output]]
} -result {0 1 1}

# 3 bottom devices of the mirror and 8 fingers of each top device; 20 PMOS
# fingers of the VBS copies and 14 of the VBC copies, dummies included
tcltest::test global-devices {the extracted bias_global holds every device at its length} -body {
    devices good bias_global
} -result {{sky130_fd_pr__nfet_01v8 27 sky130_fd_pr__pfet_01v8 34} {1 24 4 14 8 3 16 20}}

tcltest::test global-garbled {a garbled unit width is refused} -body {
    refused [generate garbled bias_global [file join $cases sizes_bias_garbled.tcl]] bias_global unit_w
} -result 1

tcltest::test abutted-local {bias_local between two dac_cells at the cell width passes Magic's full rules} -body {
    generate good dac_cell [file join $cases sizes_bias.tcl]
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
