#!/usr/bin/env tclsh
# ============================================================================
# netlist.tcl    Cell netlist and bench parameters from the sizes
# ============================================================================

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

if {[llength $argv] ni {2 3}} {
    fail "usage: netlist.tcl SIZES FOLDER ?ORDER?"
}
lassign $argv sizes_path folder order_path

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set auto_path [linsert $auto_path 0 $root]
package require fieldsizer

set keys {units_a units_b unit_w unit_l unit_series output_low cascode_w cascode_l
          switch_w switch_l splitter_w splitter_l replica_units load_ohm}
if {[catch {fieldsizer::read_sizes $sizes_path [concat $keys switch_device]} body]} {
    fail $body
}

# The switch device is a kit NMOS of 1.8 V, standard or low-threshold
set switch_devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt}
set switch_device [dict get $body switch_device]
if {$switch_device ni $switch_devices} {
    fail "switch_device in $sizes_path must be one of the kit devices [join $switch_devices { or }], not '$switch_device'"
}

# The series count and the lowest output have their own ranges
set value [dict get $body unit_series]
if {![regexp {^[1-3]$} $value]} {
    fail "unit_series in $sizes_path must be an integer from 1 to 3, not '$value'"
}
set value [dict get $body output_low]
if {![regexp {^[0-9]+(\.[0-9]+)?$} $value] || $value <= 0 || $value >= 1.8} {
    fail "output_low in $sizes_path must be a voltage above 0 and below 1.8 V, not '$value'"
}

foreach key $keys {
    set value [dict get $body $key]
    if {![regexp {^[0-9]+(\.[0-9]+)?$} $value] || $value <= 0} {
        fail "$key in $sizes_path must be a positive decimal number, not '$value'"
    }
    set size($key) $value
}
foreach key {units_a units_b replica_units} {
    if {![regexp {^[1-9][0-9]*$} $size($key)]} {
        fail "$key in $sizes_path must be a positive integer, not '$size($key)'"
    }
}
set series $size(unit_series)

source [file join $root design synapse_dac latch.tcl]
source [file join $root design synapse_dac bias.tcl]

# ----------------------------------------------------------------------------
# dac_cell
# ----------------------------------------------------------------------------

set ruler [string repeat = 76]
set device sky130_fd_pr__nfet_01v8
set unit    "W=$size(unit_w)  L=$size(unit_l)  m=1  mult=1"
set cascode "W=$size(cascode_w)  L=$size(cascode_l)  m=1"
set switch  "W=$size(switch_w)  L=$size(switch_l)  m=1"
set splitter "W=$size(splitter_w)  L=$size(splitter_l)  m=1"

# Instance lines with the name and the four nodes in aligned columns
proc align {rows} {
    set widths {0 0 0 0 0 0}
    foreach row $rows {
        set widths [lmap width $widths field [lrange $row 0 5] {
            expr {max($width, [string length $field])}
        }]
    }
    set lines {}
    foreach row $rows {
        set fields [lmap width $widths field [lrange $row 0 5] {format %-*s $width $field}]
        lappend lines [string trimright [join [concat $fields [lrange $row 6 end]] "  "]]
    }
    join $lines \n
}

# Latch and drivers of one switch pair: the input inverter gives DN, the
# pass transistors load LP from DN and LN from the line while CLK is high,
# and the drivers invert LP onto GP and LN onto GN
proc latch_rows {suffix line} {
    set nodes [dict create \
        input_p    [list DN$suffix $line  VDDD       VDDD] \
        input_n    [list DN$suffix $line  VSS        VSS]  \
        pass_p     [list LP$suffix CLK    DN$suffix  VSS]  \
        pass_n     [list LN$suffix CLK    $line      VSS]  \
        driver_p_p [list GP$suffix LP$suffix VDDD    VDDD] \
        driver_p_n [list GP$suffix LP$suffix VSS     VSS]  \
        driver_n_p [list GN$suffix LN$suffix VDDD    VDDD] \
        driver_n_n [list GN$suffix LN$suffix VSS     VSS]]
    set names {input_p IP input_n IN pass_p TP pass_n TN
               driver_p_p DPP driver_p_n DPN driver_n_p DNP driver_n_n DNN}
    set rows {}
    foreach {device type w l} $::latch::devices {
        set model [set ::latch::$type]
        lappend rows [list XL${suffix}_[dict get $names $device] {*}[dict get $nodes $device] \
                          $model "W=$w  L=$l  m=1"]
    }
    return $rows
}

# Unit sources of one current: device k of unit u is XM1<half>_u_k, counted
# from the drain, and <drain>_u_k is the node under it
proc unit_rows {half drain numbers} {
    global series device unit
    set rows {}
    foreach number $numbers {
        set above $drain
        for {set index 1} {$index <= $series} {incr index} {
            set below [expr {$index < $series ? "${drain}_${number}_$index" : "VSS"}]
            lappend rows [list XM1${half}_${number}_$index $above VBS $below VSS $device $unit]
            set above $below
        }
    }
    return $rows
}

# Cascode, switch pair and latch of one current
proc steer_rows {suffix drain cascode line} {
    global device switch switch_device
    concat \
        [list [list XM2$suffix  X$suffix VBC         $drain   VSS $device        $cascode] \
              [list XM3P$suffix OUTP     GP$suffix   X$suffix VSS $switch_device $switch] \
              [list XM3N$suffix OUTN     GN$suffix   X$suffix VSS $switch_device $switch]] \
        [latch_rows $suffix $line]
}

# Dummy fingers of the unit array: one at each end, and one for each slot
# of the 16 that a half leaves empty. Each is a stack like a unit, gated by
# VBS under the shared bars, with both ends on VSS.
set footprint 8
foreach key {units_a units_b} {
    if {$size($key) > $footprint} {
        fail "$key in $sizes_path must be at most $footprint, the slots of a half, not '$size($key)'"
    }
}
proc dummy_lines {count} {
    global series device unit
    set rows {}
    for {set number 1} {$number <= $count} {incr number} {
        set above VSS
        for {set index 1} {$index <= $series} {incr index} {
            set below [expr {$index < $series ? "DUM_${number}_$index" : "VSS"}]
            lappend rows [list XDUM_${number}_$index $above VBS $below VSS $device $unit]
            set above $below
        }
    }
    align $rows
}
# Halves A and B and the dummy fingers of a cell of the unit counts given,
# and the count of dummies
proc cell_body {units_a units_b} {
    global cascode footprint
    set halves {}
    foreach {half line units} [list A TA $units_a B TB $units_b] {
        set numbers {}
        for {set number 1} {$number <= $units} {incr number} {
            lappend numbers $number
        }
        set rows [unit_rows $half S$half $numbers]
        lappend rows {*}[steer_rows $half S$half $cascode $line]
        lappend halves [align $rows]
    }
    set dummies [expr {2 + 2 * $footprint - $units_a - $units_b}]
    list {*}$halves [dummy_lines $dummies] $dummies
}
lassign [cell_body $size(units_a) $size(units_b)] half_a half_b dummy_lines dummies

if {$series == 1} {
    set stack "one device"
    set names "XM1A_u_1 is unit u of half A."
} else {
    set stack "$series devices in series"
    set names "XM1A_u_k is device k of unit u of half A,\n* counted from the drain, and SA_u_k the node under it."
}

set cell [subst {* $ruler
* dac_cell.spice    16-unit current cell, halves A and B
* $ruler
* Generated by design/synapse_dac/netlist.tcl from the sizes file; do not edit.

* ----------------------------------------------------------------------------
* dac_cell
* ----------------------------------------------------------------------------
* Each half is M1 (its unit sources), the cascode M2, the switch pair M3P
* and M3N, and the latch and drivers XL. SA and SB are the unit drains, XA
* and XB the common switch nodes, GPA and GNA the switch gates of half A.
* Every switch is $switch_device, the switch_device of the sizes file.
* Half A has $size(units_a) units and half B $size(units_b), each unit $stack. Every
* device has its own line, so that each draws its own mismatch and LVS meets
* the drawn devices one for one. $names
* The latch of half A passes TA while CLK is high: DNA is TA inverted, and
* the pass transistors load LPA from DNA and LNA from TA, so GPA follows TA.
* The $dummies dummy fingers of the unit array follow, XDUM_d_k being device k of
* dummy d, each with both ends on VSS and its gates on VBS. VDDA only
* passes through the cell on the row's rail.

.subckt dac_cell OUTP OUTN TA TB CLK VBS VBC VDDA VDDD VSS

$half_a

$half_b

$dummy_lines

.ends dac_cell}]

# ----------------------------------------------------------------------------
# lsb_cell
# ----------------------------------------------------------------------------

# Units of each binary bit in one half, counted from unit 1; the unit of bit
# 0 is split by two equal cascodes into bit 0 and a dummy to VDDA
set bit_units {3 {1 2 3 4} 2 {5 6} 1 {7} 0 {8}}
set halves {}
foreach half {A B} {
    set rows {}
    foreach {bit numbers} $bit_units {
        lappend rows {*}[unit_rows $half S$half$bit $numbers]
    }
    foreach {bit numbers} $bit_units {
        set suffix $half$bit
        if {$bit > 0} {
            set length [expr {$size(cascode_l) * $footprint / [llength $numbers]}]
            set bit_cascode "W=$size(cascode_w)  L=[format %g $length]  m=1"
        } else {
            set bit_cascode $splitter
        }
        lappend rows {*}[steer_rows $suffix S$suffix $bit_cascode L$suffix]
    }
    lappend rows [list XM2${half}D  XD$half VBC  S${half}0 VSS $device $splitter] \
                 [list XM3${half}D  VDDA    VDDD XD$half   VSS $switch_device $switch]
    lappend halves [align $rows]
}
set lsb_dummy_lines [dummy_lines 2]

set lsb [subst {* $ruler
* lsb_cell.spice    Binary cell of the four LSBs, halves A and B
* $ruler
* Generated by design/synapse_dac/netlist.tcl from the sizes file; do not edit.

* ----------------------------------------------------------------------------
* lsb_cell
* ----------------------------------------------------------------------------
* The unit array of dac_cell with 8 units a half. In half A, units 1 to 4
* feed bit 3 at node SA3, units 5 and 6 bit 2, unit 7 bit 1 and unit 8 bit
* 0. Each bit has its cascode XM2A<bit>, its switch pair and its latch, as a
* half of dac_cell has. The cascodes of bits 3 to 1 keep the current density
* of the MSB cascode, so their length grows as their current falls. Node SA0
* is split by two equal cascodes: XM2A0 feeds bit 0 and XM2AD takes the
* other half of the unit to VDDA, through a switch XM3AD held on, so that
* both cascodes see the drain voltage of an on switch. The line of bit k of
* half A is LAk. Every switch, XM3AD too, is $switch_device.

.subckt lsb_cell OUTP OUTN LA3 LA2 LA1 LA0 LB3 LB2 LB1 LB0 CLK VBS VBC VDDA VDDD VSS

[lindex $halves 0]

[lindex $halves 1]

$lsb_dummy_lines

.ends lsb_cell}]

# ----------------------------------------------------------------------------
# bias_local
# ----------------------------------------------------------------------------

# The replica is drawn as the unit array of a cell, so its units fill whole
# cells' worth of slots, and it has one cascode for each 8 units, as a cell
# has for each half
set replica $size(replica_units)
if {$replica % $footprint != 0} {
    fail "replica_units in $sizes_path must be a multiple of $footprint, the units under one cascode, not '$replica'"
}
set numbers {}
for {set number 1} {$number <= $replica} {incr number} {
    lappend numbers $number
}
set rows [unit_rows "" S $numbers]
set cascodes [expr {$replica / $footprint}]
for {set index 1} {$index <= $cascodes} {incr index} {
    lappend rows [list XM2_$index VBS VBC S VSS $device $cascode]
}
lassign $bias::foot  foot_w  foot_l
lassign $bias::clamp clamp_w clamp_l
lappend rows \
    [list XM3 VBC VBC T   VSS $device $cascode] \
    [list XM4 T   VBC VSS VSS $device "W=$foot_w  L=$foot_l  m=1"] \
    [list XM5 T   T   VSS VSS $device "W=$clamp_w  L=$clamp_l  m=1"]
set local_rows [align $rows]
set local_dummy_lines [dummy_lines 2]

set local [subst {* $ruler
* bias_local.spice    Local bias block of one group of cells
* $ruler
* Generated by design/synapse_dac/netlist.tcl from the sizes file; do not edit.

* ----------------------------------------------------------------------------
* bias_local
* ----------------------------------------------------------------------------
* The replica of $replica unit sources XM1 is a diode on VBS through its $cascodes
* cascodes XM2, which run at the current density of the cell's cascode, so
* the replica's units see the drain voltage of the cell's units. XM3, a
* copy of the cell's cascode, is a diode on VBC over the foot XM4 and the
* clamp XM5, so the unit drains of the cells sit at the drop across the
* foot. The global array feeds VBS with the units' current and VBC with
* one cascode's current. XM1_u_k is device k of unit u, counted from the
* drain, and S_u_k the node under it. The 2 dummy fingers of the unit
* array follow. OUTP, OUTN, CLK, VDDA and VDDD only pass through the block
* on the row's rails.

.subckt bias_local OUTP OUTN CLK VBS VBC VDDA VDDD VSS

$local_rows

$local_dummy_lines

.ends bias_local}]

# ----------------------------------------------------------------------------
# bias_global
# ----------------------------------------------------------------------------

# One NMOS mirror device: the bottom device under the fingers of the top one
proc mirror_rows {suffix drain middle} {
    global device
    lassign $bias::mirror_bottom bottom_w bottom_l
    lassign $bias::mirror_top    top_w    top_l
    set rows [list [list XN1$suffix $middle IREF VSS VSS $device "W=$bottom_w  L=$bottom_l  m=1"]]
    for {set finger 1} {$finger <= $bias::mirror_fingers} {incr finger} {
        lappend rows [list XN2${suffix}_$finger $drain IREF $middle VSS $device "W=$top_w  L=$top_l  m=1"]
    }
    return $rows
}

# PMOS fingers of one gate line from the finger rows: the diode, a copy
# line for each group, and the dummies with both ends on VDDA
proc copy_rows {suffix gate lines unit rows} {
    lassign $unit w l
    set size "W=$w  L=$l  m=1"
    set model $bias::pfet
    set counts [dict create]
    set dummy 0
    set result {}
    foreach row $rows {
        foreach label $row {
            if {$label eq "d"} {
                incr dummy
                lappend result [list XPD${suffix}_$dummy VDDA $gate VDDA VDDA $model $size]
            } elseif {$label eq "R"} {
                dict incr counts R
                lappend result [list XP${suffix}R_[dict get $counts R] $gate $gate VDDA VDDA $model $size]
            } else {
                dict incr counts $label
                lappend result [list XP${suffix}${label}_[dict get $counts $label] \
                                    [lindex $lines $label] $gate VDDA VDDA $model $size]
            }
        }
    }
    return $result
}

foreach {name rows unit copy} [list \
        source  $bias::source_rows  $bias::source_unit  $bias::source_copy \
        cascode $bias::cascode_rows $bias::cascode_unit $bias::cascode_copy] {
    set counts [dict create]
    foreach label [concat {*}$rows] {
        dict incr counts $label
    }
    for {set group 0} {$group < $bias::groups} {incr group} {
        if {![dict exists $counts $group] || [dict get $counts $group] != $copy} {
            fail "bias.tcl: the $name rows must hold $copy fingers of group $group"
        }
    }
    if {![dict exists $counts R] || [dict get $counts R] != 1} {
        fail "bias.tcl: the $name rows must hold one diode finger R"
    }
    if {[dict size $counts] != $bias::groups + 1 + [dict exists $counts d]} {
        fail "bias.tcl: the $name rows hold a label other than a group, R or d"
    }
}

set source_lines {}
set cascode_lines {}
for {set group 0} {$group < $bias::groups} {incr group} {
    lappend source_lines VBS$group
    lappend cascode_lines VBC$group
}
set global_rows [concat \
    [mirror_rows R IREF MR] [mirror_rows S PS MS] [mirror_rows C PC MC]]
set source_copy_rows  [copy_rows S PS $source_lines  $bias::source_unit  $bias::source_rows]
set cascode_copy_rows [copy_rows C PC $cascode_lines $bias::cascode_unit $bias::cascode_rows]
lassign $bias::mirror_bottom bottom_w bottom_l
lassign $bias::mirror_top    top_w    top_l

set global [subst {* $ruler
* bias_global.spice    Global bias array at the centre of the row
* $ruler
* Generated by design/synapse_dac/netlist.tcl from the sizes file; do not edit.

* ----------------------------------------------------------------------------
* bias_global
* ----------------------------------------------------------------------------
* IREF is sunk by the reference XN1R under XN2R, whose gates are on IREF.
* Each mirror device is a bottom device of $bottom_w/$bottom_l um under a top device of
* $bias::mirror_fingers fingers of $top_w/$top_l um, which holds the bottom one at the same low
* drain voltage in the reference and in the copies. The copy XN1S and XN2S
* sinks IREF's current from the PMOS diode XPSR on PS, whose copies XPS<g>
* feed VBS<g> of local block g. The copy XN1C and XN2C does the same for
* the diode XPCR on PC, whose copies XPC<g> feed VBC<g>. XPS<g>_k is finger
* k of the copy of group g, and the XPD fingers are dummies with both ends
* on VDDA. OUTP, OUTN, CLK and VDDD only pass through the array on the
* row's rails.

.subckt bias_global IREF [join $source_lines] [join $cascode_lines] OUTP OUTN CLK VDDA VDDD VSS

[align $global_rows]

[align $source_copy_rows]

[align $cascode_copy_rows]

.ends bias_global}]

# ----------------------------------------------------------------------------
# load
# ----------------------------------------------------------------------------

if {[catch {bias::load_length $size(load_ohm)} load_length]} {
    fail "load_ohm in $sizes_path: $load_length"
}
set load_size "l=[format %.2f $load_length]"
set load [subst {* $ruler
* load.spice    Output loads of the synapse DAC
* $ruler
* Generated by design/synapse_dac/netlist.tcl from the sizes file; do not edit.

* ----------------------------------------------------------------------------
* load
* ----------------------------------------------------------------------------
* One res_high_po resistor from VDDA to each output, drawn $bias::load_width um wide
* and [format %.2f $load_length] um long for [format %.1f [bias::load_ohm $load_length]] ohm at 30 C, against the
* $size(load_ohm) ohm of the sizes file. CLK and VDDD only pass through the
* cell on the row's rails.

.subckt load OUTP OUTN CLK VDDA VDDD VSS

[align [list \
    [list XRP VDDA OUTP VSS $bias::load_device $load_size] \
    [list XRN VDDA OUTN VSS $bias::load_device $load_size]]]

.ends load}]

# ----------------------------------------------------------------------------
# synapse_dac
# ----------------------------------------------------------------------------

# The row from the placement order, with the blocks in the order that
# layout/row.tcl draws them. The specification gives the slot counts of the
# blocks, so both views take the row from fieldsizer::row_blocks.
set row_text ""
if {$order_path ne ""} {
    set spec_path [file join $root design synapse_dac dac_spec.tcl]
    if {[info exists env(DAC_SPEC)] && $env(DAC_SPEC) ne ""} {
        set spec_path $env(DAC_SPEC)
    }
    set full [expr {$size(units_a) + $size(units_b)}]
    set text [expr {[dict exists $body slot_units] ? [dict get $body slot_units] : {}}]
    if {[catch {
        set row    [fieldsizer::read_row $spec_path]
        set order  [fieldsizer::read_order $order_path $row]
        set counts [fieldsizer::unit_counts $text $full]
        lassign [fieldsizer::row_blocks $row $order $counts] blocks
    } message]} {
        fail $message
    }
    set index [fieldsizer::line_index $order]
    set cells [dict size $index]
    set thermometer [dict get $order thermometer]

    set rows {}
    set variants {}
    foreach block $blocks {
        set kind [dict get $block kind]
        switch $kind {
            load {
                lappend rows [list XLOAD OUTP OUTN CLK VDDA VDDD VSS load]
            }
            bias_global {
                set lines {}
                foreach prefix {VBS VBC} {
                    for {set g 0} {$g < [dict get $row groups]} {incr g} {
                        lappend lines $prefix$g
                    }
                }
                lappend rows [list XGLOBAL IREF {*}$lines OUTP OUTN CLK VDDA VDDD VSS bias_global]
            }
            bias_local {
                set g [dict get $block group]
                lappend rows [list XLOCAL$g OUTP OUTN CLK VBS$g VBC$g VDDA VDDD VSS bias_local]
            }
            lsb_cell {
                set g [dict get $block group]
                lappend rows [list XLSB OUTP OUTN {LA[3]} {LA[2]} {LA[1]} {LA[0]} \
                                  {LB[3]} {LB[2]} {LB[1]} {LB[0]} CLK VBS$g VBC$g VDDA VDDD VSS lsb_cell]
            }
            default {
                if {[regexp {^(dac_cell(_end)?)_u([0-9]+)$} $kind -> base - count]} {
                    dict set variants $kind [list $base $count]
                }
                set slot [dict get $block slot]
                set g [dict get $block group]
                set k [dict get $index $slot]
                lappend rows [list [format XSLOT%02d $slot] OUTP OUTN "TA\[$k\]" "TB\[$k\]" \
                                  CLK VBS$g VBC$g VDDA VDDD VSS $kind]
            }
        }
    }

    # Line of each thermometer element, in switching order
    set element_lines {}
    foreach slot $thermometer {
        lappend element_lines [dict get $index $slot]
    }
    set table {}
    for {set first 0} {$first < [llength $element_lines]} {incr first 16} {
        lappend table "*   [join [lmap value [lrange $element_lines $first [expr {$first + 15}]] {format %2d $value}] { }]"
    }

    set ports [list OUTP OUTN]
    foreach bus {TA TB} {
        for {set k [expr {$cells - 1}]} {$k >= 0} {incr k -1} {
            lappend ports "$bus\[$k\]"
        }
    }
    foreach bus {LA LB} {
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            lappend ports "$bus\[$bit\]"
        }
    }
    lappend ports CLK IREF VDDA VDDD VSS
    set port_lines {}
    for {set first 0} {$first < [llength $ports]} {incr first 12} {
        lappend port_lines "+ [join [lrange $ports $first [expr {$first + 11}]] { }]"
    }

    # Cells of another unit count than the sizes', from slot_units
    set variant_text ""
    dict for {kind variant} $variants {
        lassign $variant base count
        lassign [fieldsizer::unit_split $count $size(units_a) $size(units_b)] a b
        lassign [cell_body $a $b] variant_a variant_b variant_dummies
        append variant_text [subst {

* ----------------------------------------------------------------------------
* $kind
* ----------------------------------------------------------------------------
* $base with $count units, $a in half A and $b in half B, from slot_units of
* the sizes file. The units it lacks are dummy fingers.

.subckt $kind OUTP OUTN TA TB CLK VBS VBC VDDA VDDD VSS

$variant_a

$variant_b

$variant_dummies

.ends $kind}]
    }

    set row_text [subst {* $ruler
* synapse_dac.spice    Row of the 10-bit synapse DAC
* $ruler
* Generated by design/synapse_dac/netlist.tcl from the sizes file and the
* placement order; do not edit.

* ----------------------------------------------------------------------------
* synapse_dac
* ----------------------------------------------------------------------------
* The blocks in the order that layout/row.tcl draws them from the left. The
* cell in slot s is XSLOTs, and its lines TA\[k\] and TB\[k\] are those of the
* k-th MSB cell from the left, k counting every slot but the LSB cell's
* slot [dict get $order lsb_slot]. A group-end cell stands in the last slot of a group
* wherever the next group's first cell abuts it. Local block g
* feeds VBSg and VBCg of its group from the global array. The thermometer
* elements 0 to [expr {[llength $element_lines] - 1}] in switching order drive these lines:
[join $table \n]

.subckt synapse_dac
[join $port_lines \n]

[align $rows]

.ends synapse_dac$variant_text}]
}

# ----------------------------------------------------------------------------
# Bench parameters
# ----------------------------------------------------------------------------

# The unit source of the benches: count units in parallel, each of
# unit_series devices from the top one at the drain to the bottom one at s
set stack_names [dict get {
    1 {xtop}
    2 {xtop xbottom}
    3 {xtop xmiddle xbottom}
} $series]
set stack_nodes [lrange {d below lower} 0 [expr {$series - 1}]]
set rows {}
foreach name $stack_names above $stack_nodes below [lrange [concat $stack_nodes s] 1 end] {
    if {$series == 1} {
        set below below
    }
    lappend rows [list $name $above g $below b $device \
                      "w={unit_w}  l={unit_l}  m={count}  mult={count}"]
}
if {$series == 1} {
    lappend rows {vbelow below s 0}
}
set stack_lines [align $rows]

set parameters [subst {* $ruler
* sizes.spice    Device sizes of the synapse DAC for the benches
* $ruler
* Generated by design/synapse_dac/netlist.tcl from the sizes file; do not edit.

.param unit_w        = $size(unit_w)
.param unit_l        = $size(unit_l)
.param unit_series   = $size(unit_series)
.param cascode_w     = $size(cascode_w)
.param cascode_l     = $size(cascode_l)
.param switch_w      = $size(switch_w)
.param switch_l      = $size(switch_l)
.param splitter_w    = $size(splitter_w)
.param splitter_l    = $size(splitter_l)
.param replica_units = $size(replica_units)
.param load_ohm      = $size(load_ohm)
.param output_low    = $size(output_low)

* ----------------------------------------------------------------------------
* unit_source
* ----------------------------------------------------------------------------
* For the benches only: count unit sources in parallel, each of unit_series
* devices in series with their gates on g. The top device xtop is at the
* drain d and the node under it is below, joined to s by a 0 V source when a
* unit is one device, so that a bench can name it in every case. Each device
* repeats its m in mult, which scales the kit's mismatch draw.

.subckt unit_source d g s b count=1
$stack_lines
.ends unit_source}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# Each file is written beside its target and moved, so a failed run leaves
# no partial netlist.

# The group-end cell differs from dac_cell only in the length of its VBS
# and VBC lines, so its netlist is dac_cell's under its own name
set cell_end [string map [list \
    "dac_cell.spice    16-unit current cell, halves A and B" \
    "dac_cell_end.spice    Group-end variant of the 16-unit current cell" \
    "* dac_cell\n" "* dac_cell_end\n" \
    ".subckt dac_cell " ".subckt dac_cell_end " \
    ".ends dac_cell" ".ends dac_cell_end"] $cell]

set files [list dac_cell.spice $cell dac_cell_end.spice $cell_end \
               lsb_cell.spice $lsb bias_local.spice $local \
               bias_global.spice $global load.spice $load sizes.spice $parameters]
if {$row_text ne ""} {
    lappend files synapse_dac.spice $row_text
}
file mkdir $folder
foreach {name text} $files {
    set path [file join $folder $name]
    set stream [open $path.partial w]
    puts $stream $text
    close $stream
    file rename -force $path.partial $path
}
