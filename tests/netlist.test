# ============================================================================
# netlist.test    Cell netlist and bench parameters from a sizes file
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root     [file dirname [file dirname [file normalize [info script]]]]
set netlist  [file join $root design synapse_dac netlist.tcl]
set cases    [file join $root tests cases netlist]
set runs     [file join $root build tests netlist]
file delete -force $runs
file mkdir $runs

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Exit code, output and the files written, for one run into its own folder
proc run {case sizes} {
    set folder [file join $::runs $case]
    set code [catch {exec [info nameofexecutable] $::netlist $sizes $folder 2>@1} output]
    set written [lsort [lmap path [glob -nocomplain -directory $folder *] {file tail $path}]]
    list $code $output $written
}

# A copy of the good case with one line replaced
proc variant {case old new} {
    set stream [open [file join $::cases sizes.tcl]]
    set text [read $stream]
    close $stream
    set changed [string map [list $old $new] $text]
    if {$changed eq $text} {
        error "variant $case changes nothing"
    }
    set path [file join $::runs $case.tcl]
    set stream [open $path w]
    puts -nonewline $stream $changed
    close $stream
    return $path
}

proc lines {path pattern} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# ----------------------------------------------------------------------------
# Good case
# ----------------------------------------------------------------------------

tcltest::test good-files {both files are written} -body {
    lrange [run good [file join $cases sizes.tcl]] 0 0
} -result 0

tcltest::test good-units {each unit is its own line with its sizes and mult=1} -body {
    lmap line [lines [file join $runs good dac_cell.spice] {^XM1A_[12]_}] {join $line " "}
} -result [list \
    {XM1A_1_1 SA VBS VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=12 m=1 mult=1} \
    {XM1A_2_1 SA VBS VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=12 m=1 mult=1}]

tcltest::test good-counts {the per-half unit counts set the unit lines} -body {
    list [llength [lines [file join $runs good dac_cell.spice] {^XM1A_}]] \
         [llength [lines [file join $runs good dac_cell.spice] {^XM1B_}]] \
         [lines [file join $runs good dac_cell.spice] {^\.subckt}]
} -result {7 8 {{.subckt dac_cell OUTP OUTN TA TB CLK VBS VBC VDDA VDDD VSS}}}

tcltest::test good-end {the group-end cell's netlist is dac_cell's under its own name} -body {
    set texts {}
    foreach cell {dac_cell dac_cell_end} {
        set stream [open [file join $runs good $cell.spice]]
        lappend texts [read $stream]
        close $stream
    }
    lassign $texts cell end
    set renamed [regsub -all {\ydac_cell_end\y} $end dac_cell]
    list [lines [file join $runs good dac_cell_end.spice] {^\.(subckt|ends)}] \
         [expr {[lrange [split $renamed \n] 4 end] eq [lrange [split $cell \n] 4 end]}]
} -result {{{.subckt dac_cell_end OUTP OUTN TA TB CLK VBS VBC VDDA VDDD VSS} {.ends dac_cell_end}} 1}

tcltest::test good-others {cascodes and switches carry their sizes} -body {
    list [llength [lines [file join $runs good dac_cell.spice] {W=0\.5  L=2  m=1$}]] \
         [llength [lines [file join $runs good dac_cell.spice] {W=0\.42  L=0\.18  m=1$}]]
} -result {2 4}

# Instance lines as lists of name, the four nodes and the model
proc devices {case cell pattern} {
    lmap line [lines [file join $::runs $case $cell.spice] $pattern] {lrange $line 0 5}
}

tcltest::test good-latch {each half has a latch of eight devices, three of them high-threshold PMOS} -body {
    list [llength [lines [file join $runs good dac_cell.spice] {^XLA_}]] \
         [llength [lines [file join $runs good dac_cell.spice] {^XLB_.*pfet_01v8_hvt}]] \
         [devices good dac_cell {^XLA_(TP|TN|DPP|DNN) }]
} -result [list 8 3 [list \
    {XLA_TP LPA CLK DNA VSS sky130_fd_pr__nfet_01v8} \
    {XLA_TN LNA CLK TA VSS sky130_fd_pr__nfet_01v8} \
    {XLA_DPP GPA LPA VDDD VDDD sky130_fd_pr__pfet_01v8_hvt} \
    {XLA_DNN GNA LNA VSS VSS sky130_fd_pr__nfet_01v8}]]

tcltest::test good-switch-gates {the switches take their gates from the drivers} -body {
    devices good dac_cell {^XM3[PN]B }
} -result [list \
    {XM3PB OUTP GPB XB VSS sky130_fd_pr__nfet_01v8_lvt} \
    {XM3NB OUTN GNB XB VSS sky130_fd_pr__nfet_01v8_lvt}]

# Models of the switch lines of both cells, and the lines of any other
# device that takes the switch's model
proc switch_models {case} {
    set result {}
    foreach cell {dac_cell lsb_cell} {
        set models {}
        foreach line [lines [file join $::runs $case $cell.spice] {^XM3}] {
            dict incr models [lindex $line 5]
        }
        lappend result $cell $models \
            [llength [lines [file join $::runs $case $cell.spice] {^X(?!M3).*nfet_01v8_lvt}]]
    }
    return $result
}

tcltest::test good-switch-device {every switch, the held-on ones too, is the switch_device of the sizes and no other device is} -body {
    switch_models good
} -result {dac_cell {sky130_fd_pr__nfet_01v8_lvt 4} 0 lsb_cell {sky130_fd_pr__nfet_01v8_lvt 18} 0}

tcltest::test lsb-ports {the LSB cell has four lines a half and VDDA for its dummy} -body {
    lines [file join $runs good lsb_cell.spice] {^\.subckt}
} -result {{.subckt lsb_cell OUTP OUTN LA3 LA2 LA1 LA0 LB3 LB2 LB1 LB0 CLK VBS VBC VDDA VDDD VSS}}

# Unit drains of a half of the LSB cell with their unit counts, whatever
# the units of dac_cell are
tcltest::test lsb-units {bits 3 to 0 of a half take 4, 2, 1 and 1 units} -body {
    set drains {}
    foreach line [lines [file join $runs good lsb_cell.spice] {^XM1A_}] {
        dict incr drains [lindex $line 1]
    }
    set drains
} -result {SA3 4 SA2 2 SA1 1 SA0 1}

tcltest::test lsb-cascodes {bit cascodes keep the MSB current density, and bit 0 is split two ways} -body {
    lmap line [lines [file join $runs good lsb_cell.spice] {^XM2A}] {
        list {*}[lrange $line 0 3] {*}[lrange $line 6 7]
    }
} -result [list \
    {XM2A3 XA3 VBC SA3 W=0.5 L=4} \
    {XM2A2 XA2 VBC SA2 W=0.5 L=8} \
    {XM2A1 XA1 VBC SA1 W=0.5 L=16} \
    {XM2A0 XA0 VBC SA0 W=0.42 L=4} \
    {XM2AD XDA VBC SA0 W=0.42 L=4}]

tcltest::test lsb-dummy {the dummy half of bit 0 reaches VDDA through a switch held on} -body {
    devices good lsb_cell {^XM3BD }
} -result {{XM3BD VDDA VDDD XDB VSS sky130_fd_pr__nfet_01v8_lvt}}

tcltest::test lsb-latches {each bit has its own latch and switch pair on its own line} -body {
    list [llength [lines [file join $runs good lsb_cell.spice] {^XL[AB][0-3]_}]] \
         [devices good lsb_cell {^XLB0_TN }] \
         [llength [lines [file join $runs good lsb_cell.spice] {^XDUM_}]]
} -result {64 {{XLB0_TN LNB0 CLK LB0 VSS sky130_fd_pr__nfet_01v8}} 2}

tcltest::test good-parameters {bench parameters carry every size} -body {
    lines [file join $runs good sizes.spice] {^\.param (unit_l|unit_series|cascode_w|replica_units|load_ohm|output_low) }
} -result {{.param unit_l        = 12} {.param unit_series   = 1} {.param cascode_w     = 0.5} {.param replica_units = 32} {.param load_ohm      = 1900.5} {.param output_low    = 1.3}}

tcltest::test good-unit-source {a unit source of one device names the node below} -body {
    lmap line [lines [file join $runs good sizes.spice] {^(\.subckt unit_source|xtop|xmiddle|xbottom|vbelow)}] {
        join $line " "
    }
} -result [list \
    {.subckt unit_source d g s b count=1} \
    {xtop d g below b sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} m={count} mult={count}} \
    {vbelow below s 0}]

# Dummy fingers of a cell netlist as lists of name, drain, gate and source
proc dummy_devices {case} {
    lmap line [lines [file join $::runs $case dac_cell.spice] {^XDUM_}] {lrange $line 0 3}
}

tcltest::test good-dummies {one dummy at each end and one for the empty slot of half A} -body {
    dummy_devices good
} -result {{XDUM_1_1 VSS VBS VSS} {XDUM_2_1 VSS VBS VSS} {XDUM_3_1 VSS VBS VSS}}

tcltest::test good-dummy-sizes {a dummy has the size of a unit device} -body {
    lsort -unique [lmap line [lines [file join $runs good dac_cell.spice] {^XDUM_}] {
        join [lrange $line 5 end] " "
    }]
} -result {{sky130_fd_pr__nfet_01v8 W=1.5 L=12 m=1 mult=1}}

# ----------------------------------------------------------------------------
# Units in series
# ----------------------------------------------------------------------------

# Unit devices of a cell netlist as lists of name, drain, gate, source and
# size words
proc unit_devices {case} {
    lmap line [lines [file join $::runs $case dac_cell.spice] {^XM1}] {
        concat [lrange $line 0 3] [lrange $line 6 end]
    }
}

# Inner nodes of a cell netlist, each with the number of device terminals on it
proc inner_nodes {case} {
    set counts {}
    foreach device [unit_devices $case] {
        foreach node [lrange $device 1 3] {
            if {$node ni {SA SB VBS VSS}} {
                dict incr counts $node
            }
        }
    }
    return $counts
}

tcltest::test series2-files {units of two devices are written} -body {
    lrange [run series2 [file join $cases sizes_series2.tcl]] 0 0
} -result 0

tcltest::test series2-count {two devices for each of 7 + 8 units} -body {
    list [llength [lines [file join $runs series2 dac_cell.spice] {^XM1A_}]] \
         [llength [lines [file join $runs series2 dac_cell.spice] {^XM1B_}]]
} -result {14 16}

tcltest::test series2-sizes {every unit device is one 0.42/13 um device} -body {
    lsort -unique [lmap device [unit_devices series2] {lrange $device 4 end}]
} -result {{W=0.42 L=13 m=1 mult=1}}

tcltest::test series2-stack {one unit runs from its drain through its own node to VSS} -body {
    lmap device [unit_devices series2] {
        expr {[string match XM1B_8_* [lindex $device 0]] ? [lrange $device 0 3] : [continue]}
    }
} -result {{XM1B_8_1 SB VBS SB_8_1} {XM1B_8_2 SB_8_1 VBS VSS}}

tcltest::test series2-nodes {each unit has one inner node between its two devices} -body {
    set counts [inner_nodes series2]
    list [dict size $counts] [lsort -unique [dict values $counts]]
} -result {15 2}

tcltest::test series2-dummies {each dummy finger is a stack from VSS through its own node to VSS} -body {
    dummy_devices series2
} -result [list \
    {XDUM_1_1 VSS VBS DUM_1_1} {XDUM_1_2 DUM_1_1 VBS VSS} \
    {XDUM_2_1 VSS VBS DUM_2_1} {XDUM_2_2 DUM_2_1 VBS VSS} \
    {XDUM_3_1 VSS VBS DUM_3_1} {XDUM_3_2 DUM_3_1 VBS VSS}]

tcltest::test series2-switch-device {a switch_device of the standard NMOS gives standard switches} -body {
    switch_models series2
} -result {dac_cell {sky130_fd_pr__nfet_01v8 4} 0 lsb_cell {sky130_fd_pr__nfet_01v8 18} 0}

tcltest::test series2-unit-source {the bench unit source is two devices in series} -body {
    list [lines [file join $runs series2 sizes.spice] {^\.param unit_series}] \
         [lmap line [lines [file join $runs series2 sizes.spice] {^(xtop|xmiddle|xbottom|vbelow)}] {
              lrange $line 0 4
          }]
} -result {{{.param unit_series   = 2}} {{xtop d g below b} {xbottom below g s b}}}

tcltest::test series3-files {units of three devices are written} -body {
    lrange [run series3 [file join $cases sizes_series3.tcl]] 0 0
} -result 0

tcltest::test series3-count {three devices for each of 5 + 6 units} -body {
    list [llength [lines [file join $runs series3 dac_cell.spice] {^XM1A_}]] \
         [llength [lines [file join $runs series3 dac_cell.spice] {^XM1B_}]]
} -result {15 18}

tcltest::test series3-sizes {every unit device is one 0.42/14 um device} -body {
    lsort -unique [lmap device [unit_devices series3] {lrange $device 4 end}]
} -result {{W=0.42 L=14 m=1 mult=1}}

tcltest::test series3-stack {one unit runs from its drain through two nodes to VSS} -body {
    lmap device [unit_devices series3] {
        expr {[string match XM1A_2_* [lindex $device 0]] ? [lrange $device 0 3] : [continue]}
    }
} -result {{XM1A_2_1 SA VBS SA_2_1} {XM1A_2_2 SA_2_1 VBS SA_2_2} {XM1A_2_3 SA_2_2 VBS VSS}}

tcltest::test series3-nodes {each unit has two inner nodes} -body {
    set counts [inner_nodes series3]
    list [dict size $counts] [lsort -unique [dict values $counts]]
} -result {22 2}

tcltest::test series3-dummies {two end dummies and five empty slots, three devices each} -body {
    set devices [dummy_devices series3]
    list [llength $devices] [lindex $devices end]
} -result {21 {XDUM_7_3 DUM_7_2 VBS VSS}}

tcltest::test series3-unit-source {the bench unit source is three devices in series} -body {
    lmap line [lines [file join $runs series3 sizes.spice] {^(xtop|xmiddle|xbottom|vbelow)}] {
        lrange $line 0 4
    }
} -result {{xtop d g below b} {xmiddle below g lower b} {xbottom lower g s b}}

# ----------------------------------------------------------------------------
# Bias blocks and loads
# ----------------------------------------------------------------------------

tcltest::test good-bias-files {the bias blocks and the loads are written} -body {
    lassign [run good [file join $cases sizes.tcl]] code output written
    list $code [lsearch -all -inline -regexp $written {^(bias|load)}]
} -result {0 {bias_global.spice bias_local.spice load.spice}}

# 32 units of one device, one cascode for each 8 units, and the tracking
# replica's copy, foot and clamp
tcltest::test good-local {the replica of the sizes file, its cascodes and the tracking replica} -body {
    set path [file join $runs good bias_local.spice]
    list [llength [lines $path {^XM1_}]] \
         [lmap line [lines $path {^XM[2-5]}] {lrange $line 0 end}]
} -result [list 32 [list \
    {XM2_1 VBS VBC S VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 m=1} \
    {XM2_2 VBS VBC S VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 m=1} \
    {XM2_3 VBS VBC S VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 m=1} \
    {XM2_4 VBS VBC S VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 m=1} \
    {XM3 VBC VBC T VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 m=1} \
    {XM4 T VBC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 m=1} \
    {XM5 T T VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.42 m=1}]]

# Four fingers of each VBS copy and two of each VBC copy, one diode finger
# in each branch, and the fingers of the three NMOS mirror devices
tcltest::test good-global {the global array's copies follow the finger rows} -body {
    set path [file join $runs good bias_global.spice]
    set counts {}
    foreach pattern {{^XN1} {^XN2R_} {^XPS0_} {^XPS3_} {^XPSR_} {^XPC1_} {^XPCR_}} {
        lappend counts [llength [lines $path $pattern]]
    }
    list $counts [lines $path {^\.subckt}] [lrange [lindex [lines $path {^XPS2_1 }] 0] 0 4]
} -result [list {3 8 4 4 1 2 1} \
    {{.subckt bias_global IREF VBS0 VBS1 VBS2 VBS3 VBC0 VBC1 VBC2 VBC3 OUTP OUTN CLK VDDA VDDD VSS}} \
    {XPS2_1 VBS2 PS VDDA VDDA}]

# 1900.5 ohm less 221.01 ohm of heads, over 325 ohm/sq on 1.409 um of
# width, less 0.247 um: 7.03 um
tcltest::test good-load {each output has its resistor at the length of the sizes' load} -body {
    lmap line [lines [file join $runs good load.spice] {^XR}] {join $line " "}
} -result {{XRP VDDA OUTP VSS sky130_fd_pr__res_high_po_1p41 l=7.03} {XRN VDDA OUTN VSS sky130_fd_pr__res_high_po_1p41 l=7.03}}

tcltest::test bad-replica {a replica that does not fill whole cascodes} -body {
    lassign [run replica [variant replica "replica_units   32" "replica_units   12"]] code output written
    list $code [string match "*replica_units *multiple of 8*'12'*" $output] $written
} -result {1 1 {}}

tcltest::test bad-load {a load under the kit's least length} -body {
    lassign [run load [variant load "load_ohm        1900.5" "load_ohm        392"]] code output written
    list $code [string match "*load_ohm *least length*" $output] $written
} -result {1 1 {}}

# A copy of the netlister beside a bias device file with one line replaced,
# for the checks of the finger rows
proc bias_variant {case old new} {
    set copy [file join $::runs $case root]
    file mkdir [file join $copy design synapse_dac]
    foreach name {netlist.tcl latch.tcl} {
        file copy -force [file join $::root design synapse_dac $name] [file join $copy design synapse_dac]
    }
    file copy -force [file join $::root fieldsizer] $copy
    set stream [open [file join $::root design synapse_dac bias.tcl]]
    set text [read $stream]
    close $stream
    set changed [string map [list $old $new] $text]
    if {$changed eq $text} {
        error "variant $case changes nothing"
    }
    set stream [open [file join $copy design synapse_dac bias.tcl] w]
    puts -nonewline $stream $changed
    close $stream
    set folder [file join $::runs $case out]
    set code [catch {
        exec [info nameofexecutable] [file join $copy design synapse_dac netlist.tcl] \
            [file join $::cases sizes.tcl] $folder 2>@1
    } output]
    list $code $output [glob -nocomplain -directory $folder *]
}

tcltest::test bad-rows-count {a VBS copy with three fingers} -body {
    lassign [bias_variant rows_count "{R 2 3 0 1 1 0 3 2 d}" "{R 2 3 0 1 d 0 3 2 d}"] code output written
    list $code [string match "*source rows must hold 4 fingers of group 1*" $output] $written
} -result {1 1 {}}

tcltest::test bad-rows-label {a finger labelled with no group} -body {
    lassign [bias_variant rows_label "{d 3 2 d 1 0 d}" "{d 3 2 x 1 0 d}"] code output written
    list $code [string match "*cascode rows hold a label other than*" $output] $written
} -result {1 1 {}}

tcltest::test bad-rows-diode {cascode rows without their diode} -body {
    lassign [bias_variant rows_diode "{d 0 1 R 2 3 d}" "{d 0 1 d 2 3 d}"] code output written
    list $code [string match "*cascode rows must hold one diode finger R*" $output] $written
} -result {1 1 {}}

# ----------------------------------------------------------------------------
# Bad cases
# ----------------------------------------------------------------------------
# Each must exit 1, name its cause and write nothing.

tcltest::test bad-missing-file {no sizes file} -body {
    lassign [run missing [file join $cases no_such_sizes.tcl]] code output written
    list $code [string match "*does not exist; run 'make size'*" $output] $written
} -result {1 1 {}}

tcltest::test bad-missing-key {a sizes file without cascode_l} -body {
    lassign [run no_key [variant no_key "cascode_l       2\n" ""]] code output written
    list $code [string match "*has no 'cascode_l'*" $output] $written
} -result {1 1 {}}

tcltest::test bad-switch-missing {a sizes file without switch_device} -body {
    lassign [run switch_missing [variant switch_missing "switch_device   sky130_fd_pr__nfet_01v8_lvt\n" ""]] \
        code output written
    list $code [string match "*has no 'switch_device'*" $output] $written
} -result {1 1 {}}

foreach {case value} {nokit sky130_fd_pr__nfet_nokit pfet sky130_fd_pr__pfet_01v8_hvt
                      short lvt} {
    tcltest::test bad-switch-$case "a switch_device of $value" -body {
        lassign [run switch_$case [variant switch_$case "sky130_fd_pr__nfet_01v8_lvt" $value]] \
            code output written
        list $code [string match "*switch_device *sky130_fd_pr__nfet_01v8 or sky130_fd_pr__nfet_01v8_lvt, not '$value'*" $output] \
             $written
    } -result {1 1 {}}
}

tcltest::test bad-garbled-size {a size with its unit glued on} -body {
    lassign [run garbled [variant garbled "unit_l          12" "unit_l          12um"]] code output written
    list $code [string match "*unit_l *'12um'*" $output] $written
} -result {1 1 {}}

tcltest::test bad-fraction-count {a unit count that is no integer} -body {
    lassign [run fraction [variant fraction "units_a         7" "units_a         7.5"]] code output written
    list $code [string match "*units_a *'7.5'*" $output] $written
} -result {1 1 {}}

foreach {case key value} {over_a units_a 9 over_b units_b 9} {
    tcltest::test bad-units-$case "$key of $value, one past the slots of a half" -body {
        set old [format "%-16s%s" $key [expr {$key eq "units_a" ? 7 : 8}]]
        lassign [run units_$case [variant units_$case $old [format "%-16s%s" $key $value]]] \
            code output written
        list $code [string match "*$key *at most 8*'$value'*" $output] $written
    } -result {1 1 {}}
}

tcltest::test bad-zero-size {a size of zero} -body {
    lassign [run zero [variant zero "switch_l        0.18" "switch_l        0"]] code output written
    list $code [string match "*switch_l *'0'*" $output] $written
} -result {1 1 {}}

tcltest::test bad-series-missing {a sizes file without unit_series} -body {
    lassign [run series_missing [variant series_missing "unit_series     1\n" ""]] code output written
    list $code [string match "*has no 'unit_series'*" $output] $written
} -result {1 1 {}}

foreach {case value} {zero 0 four 4 fraction 1.5 word abc} {
    tcltest::test bad-series-$case "a series count of $value" -body {
        lassign [run series_$case [variant series_$case "unit_series     1" "unit_series     $value"]] \
            code output written
        list $code [string match "*unit_series *from 1 to 3*'$value'*" $output] $written
    } -result {1 1 {}}
}

tcltest::test bad-output-missing {a sizes file without output_low} -body {
    lassign [run output_missing [variant output_missing "output_low      1.3\n" ""]] code output written
    list $code [string match "*has no 'output_low'*" $output] $written
} -result {1 1 {}}

foreach {case value} {garbled 1.3V supply 1.8 zero 0} {
    tcltest::test bad-output-$case "a lowest output of $value" -body {
        lassign [run output_$case [variant output_$case "output_low      1.3" "output_low      $value"]] \
            code output written
        list $code [string match "*output_low *'$value'*" $output] $written
    } -result {1 1 {}}
}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
