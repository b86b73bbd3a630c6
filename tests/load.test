# ============================================================================
# load.test    Layout generator of the output loads, and the load length
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set runs    [file join $root build tests load]
set cases   [file join $root tests cases layout]
file delete -force $runs
file mkdir $runs

set auto_path [linsert $auto_path 0 $root]
package require fieldsizer
source [file join $root design synapse_dac bias.tcl]
source [file join $root tests magic.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Pins of a case's cell: the layers of its labels, and each port's index
# and box in um
proc pins {case} {
    set output [magic_script $case pins {
        "gds read load.gds"
        "load load"
        "units microns"
        "select top cell"
        "box values 0 0 100um 100um"
        "select area labels"
        {puts "labels: [lsort [lmap label [lindex [what -listall] 1] {lrange $label 0 1}]]"}
        {foreach name {OUTP OUTN CLK VDDA VDDD VSS} {findlabel $name; puts "pin: $name [port $name index] [box values]"}}
    }]
    if {![regexp -line {^labels: (.*)$} $output -> labels]} {
        error "the pin script printed no labels: $output"
    }
    set ports {}
    foreach {- line} [regexp -all -inline -line {^pin: (.*)$} $output] {
        lappend ports $line
    }
    list $labels $ports
}

# The case's load extracted by Magic: its port list and the length of each
# device by model
proc load_devices {case} {
    set text [extracted $case load]
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ \S+ \S+ \S+ (sky130_fd_pr__\S+) .*l=(\S+)} $line -> model l]} {
            lappend devices $model $l
        }
    }
    regexp -line {^\.subckt load_flat (.*)$} $text -> ports
    list [string trim $ports] $devices
}

# Resistance in ohm of one res_high_po_1p41 of the length given at tt and
# the temperature given, from an ngspice operating point with 1 V across it.
# The kit's scalable res_high_po and the parasitic capacitance that it
# holds come from models_resistors.spice and models_capacitors.spice, which
# fit/models_tt_mm.spice does not load, and its FET models are left out.
proc spice_ohm {length celsius} {
    global runs
    need ngspice

    set folder [file join $runs ngspice_$celsius]
    file mkdir $folder
    set stream [open [file join $folder .spiceinit] w]
    puts $stream "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $stream
    set stream [open [file join $folder load.sp] w]
    puts $stream [join [list \
        "* One load resistor at tt, without mismatch or process spread" \
        ".param MC_MM_SWITCH      = 0" \
        ".param MC_PR_SWITCH      = 0" \
        ".param corner_factor     = 1" \
        ".param process_mc_factor = 1" \
        ".param mismatch_factor   = 1" \
        ".include \$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice" \
        ".include \$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice" \
        ".include \$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice" \
        ".include \$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice" \
        ".include \$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice" \
        ".include \$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice" \
        ".include \$PDK_ROOT/sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice" \
        "V1 a 0 1" \
        "X1 a 0 0 $bias::load_device l=$length" \
        ".temp $celsius" \
        ".control" \
        "op" \
        "let ohm = -1 / i(V1)" \
        "echo \"load_ohm \$&ohm\"" \
        ".endc" \
        ".end"] \n]
    close $stream
    set output [exec sh -c "cd '$folder' && ngspice -b load.sp 2>&1"]
    if {![regexp -line {^load_ohm (\S+)$} $output -> ohm] || ![string is double -strict $ohm]} {
        error "ngspice printed no resistance: $output"
    }
    return $ohm
}

# A parameter of the kit's resistor models
proc card {name} {
    global env
    set stream [open [file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_resistors.spice]]
    set text [read $stream]
    close $stream
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "the kit's resistor models have no $name"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

set sizes    [file join $cases sizes_bias.tcl]
set load_ohm [dict get [fieldsizer::read_sizes $sizes load_ohm] load_ohm]

tcltest::test good-draw {the loads fit one slot of the row at the height of dac_cell} -body {
    set result [generate good load $sizes]
    list [dict get $result code] [dict get $result gds] \
         [string match "*load: 12.74 x 39.04 um, 1 slot,*6.48 um*" [dict get $result output]]
} -result {0 1 1}

tcltest::test good-pins {the pins are the row's rails across the cell, in port order} -body {
    pins good
} -result {{{CLK metal3} {OUTN metal3} {OUTP metal3} {VDDA metal3} {VDDD metal3} {VSS metal3}} {{OUTP 1 0 29.06 12.74 29.46} {OUTN 2 0 30.4 12.74 30.8} {CLK 3 0 38.435 12.74 38.835} {VDDA 4 0 32.79 12.74 33.19} {VDDD 5 0 34.91 12.74 35.31} {VSS 6 0 0.855 12.74 1.255}}}

tcltest::test good-devices {the extracted cell holds both resistors at the netlist's length} -body {
    load_devices good
} -result [list {OUTP OUTN CLK VDDA VDDD VSS} \
    [list $bias::load_device [format %.2f [bias::load_length $load_ohm]] \
          $bias::load_device [format %.2f [bias::load_length $load_ohm]]]]

tcltest::test series-refused {a unit_series that the rail plan does not take is refused} -body {
    refused [generate series load [variant series $sizes "unit_series   2" "unit_series   4"]] load unit_series
} -result 1

tcltest::test missing-load {a sizes file without load_ohm is refused} -body {
    refused [generate missing load [variant missing $sizes "load_ohm      1772.6\n" ""]] load load_ohm
} -result 1

tcltest::test garbled-load {a load with a unit is refused} -body {
    refused [generate garbled load [variant garbled $sizes "load_ohm      1772.6" "load_ohm      1772.6ohm"]] load load_ohm
} -result 1

tcltest::test low-load {a load below the head resistance is refused} -body {
    refused [generate low load [variant low $sizes "load_ohm      1772.6" "load_ohm      200"]] load "below the kit's least length"
} -result 1

# About 393.3 ohm gives the kit's least length of 0.5 um
tcltest::test least-length {a load at the least length is drawn, one just under it refused} -body {
    list [bias::load_length 393.5] [catch {bias::load_length 392} message] \
         [string match "*0.49 um, below the kit's least length of 0.5 um*" $message]
} -result {0.5 1 1}

tcltest::test garbled-ohm {a load that is no number is refused by the length} -body {
    list [catch {bias::load_length 1772.6ohm} message] [string match "*number of ohm*" $message]
} -result {1 1}

tcltest::test abutted {the load between two dac_cells passes Magic's full rules} -body {
    generate good dac_cell $sizes
    abutted good {0 dac_cell 12.74 load 25.48 dac_cell}
} -result {0 {}}

# The card at 30 C, its nominal temperature: the drawn length of the sizes
# file's load gives that load, and bias::load_ohm gives the card's value
tcltest::test ohm-30 {bias.tcl agrees with the kit's card within 0.2 % at 30 C} -body {
    set length [bias::load_length $load_ohm]
    set ohm [spice_ohm $length 30]
    list [expr {abs($ohm / $load_ohm - 1) < 0.002}] \
         [expr {abs($ohm / [bias::load_ohm $length] - 1) < 0.002}]
} -result {1 1}

# At 85 C only the body moves, by the body card's tc1 and tc2 from its tnom
# of 30 C. The head card, rhead_model, has no temperature coefficient, so
# the head keeps its 30 C resistance at every temperature.
tcltest::test ohm-85 {at 85 C the body alone moves, by its card's coefficients} -body {
    set length [bias::load_length $load_ohm]
    set cold [spice_ohm $length 30]
    set hot  [spice_ohm $length 85]
    set head [expr {$bias::load_head / ($bias::load_width - $bias::load_width_loss
                                        + $bias::load_head_width)}]
    set tc1  [card tc1sky130_fd_pr__res_generic_pobody]
    set tc2  [card tc2sky130_fd_pr__res_generic_pobody]
    set rise 55.0
    set expected [expr {$head + ($cold - $head) * (1 + $tc1 * $rise + $tc2 * $rise * $rise)}]
    list [expr {$hot > $cold * 1.02}] [expr {abs($hot / $expected - 1) < 1e-4}]
} -result {1 1}

tcltest::cleanupTests
