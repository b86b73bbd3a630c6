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

foreach name [array names env DAC_*] {
    unset env($name)
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Run a generator on a sizes file in the case's folder; return its exit
# status, its output and whether it left a GDS.
proc generate {case cell sizes} {
    global env root magicrc runs

    set folder [file join $runs $case]
    file mkdir $folder
    set gds [file join $folder $cell.gds]
    set variable [dict get {lsb_cell LSB_GDS dac_cell DAC_GDS} $cell]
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

proc refused {result key} {
    expr {[dict get $result code] != 0 && ![dict get $result gds]
          && [string match "*lsb_cell:*$key*" [dict get $result output]]}
}

# Extract a case's cell flat with Magic; return the count of each model
# and the lengths of the devices of each model
proc devices {case} {
    global magicrc runs

    set folder [file join $runs $case]
    set stream [open [file join $folder extract.tcl] w]
    puts $stream [join {
        "gds read lsb_cell.gds"
        "load lsb_cell"
        "select top cell"
        "flatten lsb_cell_flat"
        "load lsb_cell_flat"
        "extract path ."
        "extract all"
        "ext2spice lvs"
        "ext2spice -o lsb_cell_flat.spice"
        "quit -noprompt"
    } \n]
    close $stream
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' extract.tcl < /dev/null > extract.log 2>&1"

    set stream [open [file join $folder lsb_cell_flat.spice]]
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

# The two cells side by side, lsb_cell at x, checked by Magic's full rules;
# returns the number of error boxes and their rules
proc abutted {case x} {
    global magicrc runs

    set folder [file join $runs $case]
    set stream [open [file join $folder abut.tcl] w]
    puts $stream [join [list \
        "gds read dac_cell.gds" \
        "gds read lsb_cell.gds" \
        "cellname create pair" \
        "load pair" \
        "box values 0 0 0 0" \
        "getcell dac_cell child ll parent 0um 0um" \
        "box values 0 0 0 0" \
        "getcell lsb_cell child ll parent ${x}um 0um" \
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

tcltest::test good-draw {the cell has the width of dac_cell and four bands} -body {
    set result [generate good lsb_cell [file join $cases sizes_lsb.tcl]]
    list [dict get $result code] [dict get $result gds] \
         [string match "*lsb_cell: 12.74 x 87.82 um*" [dict get $result output]]
} -result {0 1 1}

# 32 unit devices and 2 dummy fingers of two devices, 10 cascodes, 18
# switches with the two dummy switches, and 5 NMOS and 3 PMOS in each of 8
# latches
tcltest::test good-devices {the extracted cell holds every device at its length} -body {
    devices good
} -result {{sky130_fd_pr__nfet_01v8 104 sky130_fd_pr__pfet_01v8_hvt 24} {0.15 82 2 2 4 6 8 2 13 36}}

tcltest::test missing-splitter {a sizes file without the splitter is refused} -body {
    refused [generate missing lsb_cell [file join $cases sizes_series2.tcl]] splitter_w
} -result 1

tcltest::test garbled-splitter {a garbled splitter length is refused} -body {
    refused [generate garbled lsb_cell [file join $cases sizes_lsb_garbled.tcl]] splitter_l
} -result 1

tcltest::test abutted {dac_cell and lsb_cell side by side at the cell width pass Magic's full rules} -body {
    generate good dac_cell [file join $cases sizes_lsb.tcl]
    abutted good 12.74
} -result {0 {}}

tcltest::test abutted-close {the same cells 0.01 um closer break a spacing rule} -body {
    lassign [abutted good 12.73] count rules
    expr {$count > 0}
} -result 1

tcltest::cleanupTests
