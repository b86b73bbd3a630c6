# ============================================================================
# row.test    Drawn row, top netlist and row bench of the synapse DAC
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set runs    [file join $root build tests row]
set cases   [file join $root tests cases row]
set sizes   [file join $root design synapse_dac sizes.tcl]
set spec    [file join $root design synapse_dac dac_spec.tcl]
set order   [file join $root design synapse_dac order.tcl]
set bench   [file join $root benches row_bench.tcl]
file delete -force $runs
file mkdir $runs

source [file join $root tests magic.tcl]
set auto_path [linsert $auto_path 0 $root]
package require fieldsizer

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# Blocks of a plan as kind, slot or group, and left side in pitches
proc plan_words {sequence} {
    lmap part $sequence {
        set kind [dict get $part kind]
        if {[dict exists $part slot]} {
            format %s:%d:%d $kind [dict get $part slot] [dict get $part x]
        } elseif {[dict exists $part group]} {
            format %s:g%d:%d $kind [dict get $part group] [dict get $part x]
        } else {
            format %s:%d $kind [dict get $part x]
        }
    }
}

# The message of a refusal of fieldsizer, or the script's result
proc refusal {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Row of 16 slots in four groups with the widths of the design
proc row16 {args} {
    fieldsizer::check_row [dict merge {
        bits 8 thermometer_bits 4 groups 4 local_width 1 global_width 2 load_width 1
        gradient_linear 0.01 gradient_quadratic 0.01 gradient_budget 0.2
    } $args]
}

proc order16 {lsb} {
    dict create slots 16 groups 4 lsb_slot $lsb \
        slot_groups {0 0 0 0 1 1 1 1 2 2 2 2 3 3 3 3}
}

# Draw the row in a case's folder from the blocks given; return the exit
# status, the output and whether a GDS was left
proc draw_row {case blocks {environment {}}} {
    global env root magicrc runs sizes spec order
    need magic
    set folder [file join $runs $case]
    file mkdir $folder
    set gds [file join $folder synapse_dac.gds]
    set settings [dict merge [list DAC_SIZES $sizes DAC_SPEC $spec DAC_ORDER $order \
                                   ROW_BLOCKS $blocks ROW_GDS $gds] $environment]
    dict for {key value} $settings {
        set env($key) $value
    }
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc [file join $root layout row.tcl] < /dev/null 2>@1
    } output options]
    foreach key [dict keys $settings] {
        unset env($key)
    }
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -code error "magic did not run: $output"
        }
        set code [lindex $error 2]
    }
    dict create code $code output $output gds [file exists $gds] path $gds
}

# Instances, labels and strap of a drawn row, from KLayout
proc view {gds} {
    global root
    need klayout
    set text [exec klayout -b -r [file join $root tests row_view.py] -rd gds=$gds -rd top=synapse_dac]
    set view [dict create instances {} labels {} straps {}]
    foreach line [split $text \n] {
        switch [lindex $line 0] {
            bbox     {dict set view bbox [lrange $line 1 end]}
            instance {dict lappend view instances [lrange $line 1 end]}
            label    {dict lappend view labels [lrange $line 1 end]}
            strap    {dict lappend view straps [lrange $line 1 end]}
        }
    }
    return $view
}

# Run the row bench's Tcl on the arguments given
proc bench {args} {
    set code [catch {exec [info nameofexecutable] $::bench {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output
}

# ----------------------------------------------------------------------------
# Plan of the row
# ----------------------------------------------------------------------------

# Slots 3 and 11 end groups 0 and 2 beside the next group's first cell;
# slot 7 ends group 1 beside the loads, and slot 15 the row
tcltest::test plan-hand {a row of 16 slots, by hand} -body {
    lassign [fieldsizer::row_blocks [row16] [order16 5]] sequence width
    list $width [plan_words $sequence]
} -result {23 {dac_cell:0:0 dac_cell:1:1 bias_local:g0:2 dac_cell:2:3 dac_cell_end:3:4 dac_cell:4:5 lsb_cell:5:6 bias_local:g1:7 dac_cell:6:8 dac_cell:7:9 load:10 bias_global:11 dac_cell:8:13 dac_cell:9:14 bias_local:g2:15 dac_cell:10:16 dac_cell_end:11:17 dac_cell:12:18 dac_cell:13:19 bias_local:g3:20 dac_cell:14:21 dac_cell:15:22}}

tcltest::test plan-groups {local blocks serve the groups that the order gives their spans} -body {
    set regrouped [dict replace [order16 5] slot_groups {2 2 2 2 0 0 0 0 1 1 1 1 3 3 3 3}]
    lassign [fieldsizer::row_blocks [row16] $regrouped] sequence
    lmap part $sequence {expr {[dict get $part kind] eq "bias_local" ? [dict get $part group] : [continue]}}
} -result {2 0 1 3}

tcltest::test plan-lsb-group-end {the LSB cell in a group-end slot is refused} -body {
    list [refusal {fieldsizer::row_blocks [row16] [order16 3]}] \
         [refusal {fieldsizer::row_blocks [row16] [order16 11]}] \
         [refusal {lindex [fieldsizer::row_blocks [row16] [order16 7]] 1}]
} -result {{the order puts the LSB cell in slot 3, the last slot of a group beside the next group's first cell, where the row needs the group-end cell} {the order puts the LSB cell in slot 11, the last slot of a group beside the next group's first cell, where the row needs the group-end cell} 23}

tcltest::test plan-widths {block widths that are not whole slots are refused} -body {
    list [refusal {fieldsizer::row_blocks [row16 local_width 1.5] [order16 5]}] \
         [refusal {fieldsizer::row_blocks [row16 load_width 0] [order16 5]}] \
         [refusal {lindex [fieldsizer::row_blocks [row16 global_width 4] [order16 5]] 1}]
} -result {{local_width of the specification must be a whole number of slots, at least 1, to draw the row, not '1.5'} {load_width of the specification must be a whole number of slots, at least 1, to draw the row, not '0.0'} 25}

tcltest::test line-index {lines count the MSB cells from the left, past the LSB cell} -body {
    set index [fieldsizer::line_index [dict create lsb_slot 5 thermometer [lrepeat 15 0]]]
    list [dict size $index] [dict get $index 4] [dict exists $index 5] [dict get $index 6] [dict get $index 15]
} -result {15 4 0 5 14}

tcltest::test unit-counts {slot_units read as slots and counts, bad ones refused} -body {
    list [fieldsizer::unit_counts {40 15 3 2} 16] [fieldsizer::unit_counts {} 16] \
         [refusal {fieldsizer::unit_counts {40} 16}] \
         [refusal {fieldsizer::unit_counts {40 16} 16}] \
         [refusal {fieldsizer::unit_counts {40 1} 16}] \
         [refusal {fieldsizer::unit_counts {x 15} 16}] \
         [refusal {fieldsizer::unit_counts {40 15 40 14} 16}] \
         [string match "slot_units must be a list of slots*" [refusal {fieldsizer::unit_counts [format "40 %c15" 123] 16}]]
} -result {{40 15 3 2} {} {slot_units must be a list of slots each with its unit count, not '40'} {slot_units gives slot 40 the count '16', not an integer from 2 to 15} {slot_units gives slot 40 the count '1', not an integer from 2 to 15} {slot_units names a slot 'x' that is no slot number} {slot_units gives slot 40 twice} 1}

tcltest::test unit-split {half B gives up units first, down to half the count} -body {
    lmap count {15 14 9 3 2} {fieldsizer::unit_split $count 8 8}
} -result {{8 7} {7 7} {5 4} {2 1} {1 1}}

tcltest::test plan-counts {a slot of another count takes the variant, the LSB slot and slots past the row are refused} -body {
    lassign [fieldsizer::row_blocks [row16] [order16 5] {3 15 6 9}] sequence
    list [lmap part $sequence {expr {[dict exists $part slot] && [dict get $part slot] in {3 6} ? [dict get $part kind] : [continue]}}] \
         [refusal {fieldsizer::row_blocks [row16] [order16 5] {5 15}}] \
         [refusal {fieldsizer::row_blocks [row16] [order16 5] {16 15}}]
} -result {{dac_cell_end_u15 dac_cell_u9} {slot_units names slot 5, the LSB cell's, which has no unit count of its own} {slot_units names slot 16, past the row's 16 slots}}

tcltest::test plan-committed {the committed order: 70 blocks in 71 slots, the loads and the global array at the centre} -body {
    set row [fieldsizer::read_row $spec]
    set committed [fieldsizer::read_order $order $row]
    lassign [fieldsizer::row_blocks $row $committed] sequence width
    set kinds {}
    foreach part $sequence {
        dict incr kinds [dict get $part kind]
    }
    set centre [lmap part $sequence {
        expr {[dict get $part kind] in {load bias_global} ? [dict get $part x] : [continue]}
    }]
    set ends [lmap part $sequence {
        expr {[dict get $part kind] eq "dac_cell_end" ? [dict get $part slot] : [continue]}
    }]
    list $width [lsort -stride 2 $kinds] $centre $ends
} -result {71 {bias_global 1 bias_local 4 dac_cell 61 dac_cell_end 2 load 1 lsb_cell 1} {34 35} {15 47}}

# The gradient check's positions, in pitches from the row's centre, are
# those of the drawn slots and local blocks
tcltest::test plan-geometry {the order's geometry and the drawn plan agree, slot by slot} -body {
    set row [fieldsizer::read_row $spec]
    lassign [fieldsizer::row_blocks $row [fieldsizer::read_order $order $row]] sequence width
    set geometry [fieldsizer::row_geometry $row]
    set wrong {}
    set checked 0
    set blocks_seen 0
    foreach part $sequence {
        set centre [expr {[dict get $part x] + [dict get $part slots] / 2.0 - $width / 2.0}]
        if {[dict exists $part slot]} {
            set expected [lindex [dict get $geometry slot_x] [dict get $part slot]]
            incr checked
        } elseif {[dict get $part kind] eq "bias_local"} {
            set expected [lindex [dict get $geometry block_x] $blocks_seen]
            incr blocks_seen
            incr checked
        } else {
            continue
        }
        if {abs($centre - $expected) > 1e-9} {
            lappend wrong [dict get $part kind]
        }
    }
    list $checked $wrong
} -result {68 {}}

# ----------------------------------------------------------------------------
# Drawn row
# ----------------------------------------------------------------------------

set blocks [file join $runs blocks]
foreach cell {dac_cell lsb_cell bias_local bias_global load} {
    set result [generate blocks $cell $sizes]
    if {[dict get $result code] != 0 || ![dict get $result gds]} {
        error "$cell was not drawn: [dict get $result output]"
    }
}
set drawn [draw_row good $blocks]
if {[dict get $drawn code] != 0} {
    error "the row was not drawn: [dict get $drawn output]"
}
set pitch 12.74
set row_view [view [dict get $drawn path]]

tcltest::test drawn-outline {the row spans 71 slots and its tallest block} -body {
    lassign [dict get $row_view bbox] x0 y0 x1 y1
    list $x0 $y0 $x1 [expr {$y1 > 87.82 + 4}]
} -result {0.000 0.000 904.540 1}

tcltest::test drawn-instances {every block at its slot of the plan, none turned} -body {
    set row [fieldsizer::read_row $spec]
    lassign [fieldsizer::row_blocks $row [fieldsizer::read_order $order $row]] sequence
    set planned [lsort [lmap part $sequence {
        format "%s %.3f" [dict get $part kind] [expr {[dict get $part x] * $pitch}]
    }]]
    set placed [lsort [lmap instance [dict get $row_view instances] {
        lassign $instance cell x y mirror angle
        if {$mirror || $angle != 0} {
            continue
        }
        format "%s %.3f" $cell $x
    }]]
    set bases [lsort -unique [lmap instance [dict get $row_view instances] {lindex $instance 2}]]
    list [llength $placed] [expr {$placed eq $planned}] [llength $bases]
} -result {70 1 1}

# Every port of the sign-off configuration is a label on metal in the top
# cell, VSS three times, and no other label is there
tcltest::test drawn-pins {the top cell's labels are the ports, VSS at both ends and the centre} -body {
    set text [read_text [file join $root signoff synapse_dac.toml]]
    regexp {name\s*=\s*"synapse_dac"\s*\nparasitics\s*=\s*"rc"\s*\nports\s*=\s*"([^"]*)"} $text -> ports
    set names [lsort [lmap label [dict get $row_view labels] {lindex $label 1}]]
    set layers [lsort -unique [lmap label [dict get $row_view labels] {lindex $label 0}]]
    set vss [lsort -real [lmap label [dict get $row_view labels] {
        expr {[lindex $label 1] eq "VSS" ? [lindex $label 2] : [continue]}
    }]]
    list [llength $ports] [expr {$names eq [lsort [concat $ports VSS VSS]]}] $layers $vss
} -result {141 1 {69/5 70/5 71/5} {0.5 452.27 904.04}}

# The line of each cell in the layout is the one that the top netlist gives
# the instance of that slot
tcltest::test drawn-lines {TA and TB labels stand over the cells that the top netlist gives them} -body {
    set netlist [file join $runs netlist]
    exec [info nameofexecutable] [file join $root design synapse_dac netlist.tcl] $sizes $netlist $order
    set slot_of {}
    foreach line [split [read_text [file join $netlist synapse_dac.spice]] \n] {
        if {[regexp {^XSLOT([0-9]+)\s+\S+\s+\S+\s+TA\[([0-9]+)\]\s+TB\[([0-9]+)\]} $line -> slot a b]} {
            dict set slot_of TA$a [scan $slot %d]
            dict set slot_of TB$b [scan $slot %d]
        }
    }
    set row [fieldsizer::read_row $spec]
    lassign [fieldsizer::row_blocks $row [fieldsizer::read_order $order $row]] sequence
    set left {}
    foreach part $sequence {
        if {[dict exists $part slot]} {
            dict set left [dict get $part slot] [expr {[dict get $part x] * $pitch}]
        }
    }
    set wrong {}
    set count 0
    foreach label [dict get $row_view labels] {
        lassign $label layer name x y
        if {![regexp {^(T[AB])\[([0-9]+)\]$} $name -> bus k]} {
            continue
        }
        incr count
        set slot [dict get $slot_of $bus$k]
        set inside [expr {$x - [dict get $left $slot]}]
        set offset [expr {$bus eq "TA" ? 2.29 : 10.12}]
        if {abs($inside - $offset) > 0.005 || $layer ne "69/5"} {
            lappend wrong $name
        }
    }
    list $count $wrong
} -result {126 {}}

tcltest::test drawn-strap {a VSS strap of at least 1 um on metal 4 over the whole row} -body {
    set straps [dict get $row_view straps]
    set whole [lmap strap $straps {
        lassign $strap x0 y0 x1 y1
        expr {$x0 == 0 && abs($x1 - 904.54) < 0.001 && $y1 - $y0 >= 1.0 ? "$y0 $y1" : [continue]}
    }]
    llength $whole
} -result 1

# A cell of 15 units in slot 40: both views change, in step
set short_sizes [file join $runs sizes15.tcl]
write_text $short_sizes "[read_text $sizes]slot_units       {40 15}\n"

tcltest::test short-cell-views {a 15-unit cell in slot 40 in the layout and the top netlist} -body {
    set folder [file join $runs short_blocks]
    file mkdir $folder
    foreach name {lsb_cell bias_local bias_global load} {
        file copy -force [file join $blocks $name.gds] $folder
    }
    set result [generate short_blocks dac_cell $short_sizes]
    set drawn_short [draw_row short $folder [list DAC_SIZES $short_sizes]]
    set cells [lmap instance [dict get [view [dict get $drawn_short path]] instances] {
        expr {[string match dac_cell_u* [lindex $instance 0]] ? [lrange $instance 0 1] : [continue]}
    }]
    set netlist [file join $runs short_netlist]
    exec [info nameofexecutable] [file join $root design synapse_dac netlist.tcl] $short_sizes $netlist $order
    set text [read_text [file join $netlist synapse_dac.spice]]
    regexp {\n(XSLOT40 [^\n]*)} $text -> line
    regexp {\.subckt dac_cell_u15 .*?\.ends dac_cell_u15} $text variant
    set units [llength [regexp -all -inline -line {^XM1[AB]_} $variant]]
    list [dict get $result code] [dict get $drawn_short code] $cells [lindex $line end] $units
} -result {0 0 {{dac_cell_u15 586.040}} dac_cell_u15 30}

tcltest::test short-cell-missing {a row whose variant cell was not drawn} -body {
    set result [draw_row short_missing $blocks [list DAC_SIZES $short_sizes]]
    list [dict get $result code] [dict get $result gds] [string match "*row: block dac_cell_u15 has no layout*" [dict get $result output]]
} -result {1 0 1}

# ----------------------------------------------------------------------------
# Refusals of the row generator
# ----------------------------------------------------------------------------

tcltest::test bad-missing-block {a block without a layout} -body {
    set folder [file join $runs missing_blocks]
    file mkdir $folder
    foreach name {dac_cell dac_cell_end lsb_cell bias_local bias_global} {
        file copy -force [file join $blocks $name.gds] $folder
    }
    set result [draw_row missing $folder]
    list [dict get $result code] [dict get $result gds] [string match "*row: block load has no layout*" [dict get $result output]]
} -result {1 0 1}

# A local block two slots wide, drawn from the global array under the
# local block's name, against the specification's one slot
tcltest::test bad-block-width {a block wider than its slots} -body {
    need klayout
    set folder [file join $runs wide_blocks]
    file mkdir $folder
    foreach name {dac_cell dac_cell_end lsb_cell bias_global load} {
        file copy -force [file join $blocks $name.gds] $folder
    }
    set script [write_text [file join $runs rename.py] [join [list \
        "import klayout.db as db" \
        "layout = db.Layout()" \
        "layout.read(source)" \
        "layout.rename_cell(layout.cell('bias_global').cell_index(), 'bias_local')" \
        "layout.write(target)"] \n]]
    exec klayout -b -r $script -rd source=[file join $blocks bias_global.gds] -rd target=[file join $folder bias_local.gds]
    set result [draw_row wide $folder]
    list [dict get $result code] [dict get $result gds] \
        [string match "*row: block bias_local spans 0.000 to 25.480 um, not the 1 slots of 12.74 um*" [dict get $result output]]
} -result {1 0 1}

# The committed order with the LSB cell moved into slot 15, the last slot of
# group 0 beside group 1, and the element of slot 15 into the LSB's slot
tcltest::test bad-order-lsb {an order with the LSB cell in a group-end slot} -body {
    set committed [fieldsizer::read_order $order [fieldsizer::read_row $spec]]
    set lsb [dict get $committed lsb_slot]
    set elements [lmap slot [dict get $committed thermometer] {expr {$slot == 15 ? $lsb : $slot}}]
    set path [write_text [file join $runs bad_order order.tcl] [join [list \
        "slots        64" "groups       4" "lsb_slot     15" \
        "thermometer {$elements}" "slot_groups {[dict get $committed slot_groups]}"] \n]]
    set result [draw_row bad_order $blocks [list DAC_ORDER $path]]
    list [dict get $result code] [dict get $result gds] [string match "*row: the order puts the LSB cell in slot 15*" [dict get $result output]]
} -result {1 0 1}

# ----------------------------------------------------------------------------
# Top netlist
# ----------------------------------------------------------------------------

tcltest::test netlist-ports {the top netlist's ports are the configuration's} -body {
    set folder [file join $runs netlist_ports]
    exec [info nameofexecutable] [file join $root design synapse_dac netlist.tcl] $sizes $folder $order
    set text [read_text [file join $folder synapse_dac.spice]]
    regsub -all {\n\+} $text " " text
    regexp {\.subckt synapse_dac ([^\n]*)} $text -> netlist_ports
    regexp {name\s*=\s*"synapse_dac"\s*\nparasitics\s*=\s*"rc"\s*\nports\s*=\s*"([^"]*)"} \
        [read_text [file join $root signoff synapse_dac.toml]] -> ports
    list [llength $netlist_ports] [expr {[join $netlist_ports] eq $ports}]
} -result {141 1}

tcltest::test netlist-groups {each cell is on the lines of its slot's group, each block once} -body {
    set text [read_text [file join $runs netlist_ports synapse_dac.spice]]
    set groups [dict get [fieldsizer::read_order $order [fieldsizer::read_row $spec]] slot_groups]
    set wrong {}
    set kinds {}
    foreach line [split $text \n] {
        if {![regexp {^X} $line]} {
            continue
        }
        dict incr kinds [lindex $line end]
        if {[regexp {^XSLOT([0-9]+)} $line -> slot]} {
            set g [lindex $groups [scan $slot %d]]
            if {[lindex $line 6] ne "VBS$g" || [lindex $line 7] ne "VBC$g"} {
                lappend wrong $slot
            }
        }
    }
    list [lsort -stride 2 $kinds] $wrong
} -result {{bias_global 1 bias_local 4 dac_cell 61 dac_cell_end 2 load 1 lsb_cell 1} {}}

tcltest::test netlist-without-order {without an order the netlister writes the cells only} -body {
    set folder [file join $runs netlist_cells]
    exec [info nameofexecutable] [file join $root design synapse_dac netlist.tcl] $sizes $folder
    file exists [file join $folder synapse_dac.spice]
} -result 0

tcltest::test netlist-bad-order {a missing order fails and writes nothing} -body {
    set folder [file join $runs netlist_bad]
    set code [catch {exec [info nameofexecutable] [file join $root design synapse_dac netlist.tcl] \
        $sizes $folder [file join $runs none.tcl] 2>@1} output]
    list $code [string match "*order file * does not exist*" $output] [file exists $folder]
} -result {1 1 0}

# ----------------------------------------------------------------------------
# Row bench
# ----------------------------------------------------------------------------

tcltest::test bench-probes {the unit stacks lead to the VSS pieces under them, not to bulk or latch pieces} -body {
    set folder [file join $runs bench_deck]
    file mkdir $folder
    lassign [bench deck [file join $cases tiny.spice] header.spice [file join $folder row.sp] \
                 [file join $folder probes.tcl]] code output
    list $code [lindex [read_text [file join $folder probes.tcl]] 0]
} -result {0 {local0 {group 0 vss vss__label9xt3 outp {}} slot00 {group 0 vss vss__label9xt2 outp outp__a_7t0}}}

tcltest::test bench-deck-ports {each port driven as its kind, in the netlist's order} -body {
    set text [read_text [file join $runs bench_deck row.sp]]
    regexp {\nxdut\s+([^\n]*)} $text -> line
    list $line [regexp {save i\(voutp\) i\(voutn\) i\(vdda\) v\(outp\) } $text]
} -result {{outp outn high high high clk iref vdda vddd vss synapse_dac} 1}

tcltest::test bench-unknown-port {a port that the bench does not drive} -body {
    set path [write_text [file join $runs bench_port tiny.spice] \
        [string map {"+ LA\[3\] CLK" "+ LA\[3\] CLK TEST"} [read_text [file join $cases tiny.spice]]]]
    bench deck $path header.spice [file join $runs bench_port row.sp] [file join $runs bench_port probes.tcl]
} -result {1 {row_bench: synapse_dac has a port 'TEST' that the bench does not drive}}

tcltest::test bench-no-row {a netlist without synapse_dac} -body {
    set path [write_text [file join $runs bench_none none.spice] "* nothing\n.subckt other a b\n.ends\n"]
    lindex [bench deck $path header.spice [file join $runs bench_none row.sp] [file join $runs bench_none probes.tcl]] 0
} -result 1

# The hand log: two cells of group 0 at 2.0 and 1.0 mV above the VSS port
# and its local block at 1.2 mV, so the farthest reads 2.0 and the largest
# difference to the block 0.8 mV; the cells' OUTP pieces sit 4 and 2 mV
# under the 1.24 V port
proc hand_log {first second} {
    set lines [list "probe ifs 254.0" "probe idda 600.0" "probe outp_port 1.24"]
    foreach {slot vss outp} [concat $first $second] {
        lappend lines "probe $slot vss $vss" "probe $slot outp $outp"
    }
    lappend lines "probe local0 vss 0.0012" \
        "Netlist loading time = 1.5" "Subckt and Param expansion time = 2.0" \
        "Netlist parsing time = 0.5" "Total iterations = 40" "Matrix load time = 3.0" \
        "Matrix factor time = 1.0" "Matrix solve time = 0.5" "Matrix reorder time = 0.25" \
        "Total analysis time (seconds) = 5.0" "Maximum ngspice program size =   3034.7 MB."
    join $lines \n
}
set hand_probes {slot00 {group 0 vss a outp b} slot01 {group 0 vss c outp d} local0 {group 0 vss e outp {}}}

proc figures_of {case log {probes ""}} {
    if {$probes eq ""} {
        set probes $::hand_probes
    }
    set folder [file join $::runs $case]
    write_text [file join $folder row.log] $log
    write_text [file join $folder probes.tcl] "[list $probes]\n"
    bench figures [file join $folder row.log] [file join $folder probes.tcl]
}

tcltest::test bench-figures {drops and cost from a hand log, in both orders of the cells} -body {
    set a [figures_of hand_ab [hand_log {slot00 0.0020 1.236} {slot01 0.0010 1.238}]]
    set b [figures_of hand_ba [hand_log {slot00 0.0010 1.238} {slot01 0.0020 1.236}]]
    list [expr {[lindex $a 1] eq [lindex $b 1]}] {*}[split [lindex $a 1] \n]
} -result {1 {ifs_ua = 254.0000} {idda_ua = 600.000} {vss_local0_mv = 1.2000} {vss_far0_mv = 2.0000} {vss_span_mv = 0.8000} {outp_drop_mv = 4.0000} {load_s = 1.500} {expand_s = 2.500} {iterations = 40} {newton_s = 4.500} {reorder_s = 0.250} {op_s = 5.000} {memory_mb = 3034.7}}

tcltest::test bench-garbled {an unparsed probe line fails} -body {
    figures_of garbled [string map {"probe slot01 vss 0.0010" "probe slot01 vss 0.00x10"} \
        [hand_log {slot00 0.0020 1.236} {slot01 0.0010 1.238}]]
} -result {1 {row_bench: unparsed probe line 'probe slot01 vss 0.00x10'}}

tcltest::test bench-missing-probe {a probe missing from the log fails} -body {
    figures_of missing [string map {"probe slot01 vss 0.0010\n" ""} \
        [hand_log {slot00 0.0020 1.236} {slot01 0.0010 1.238}]]
} -result {1 {row_bench: the log gives 0 of the 1 vss probes of slot01}}

tcltest::test bench-no-usage {a log cut before ngspice's usage fails} -body {
    set log [hand_log {slot00 0.0020 1.236} {slot01 0.0010 1.238}]
    figures_of cut [string range $log 0 [string first "Netlist loading" $log]-1]
} -match glob -result {1 {*row_bench: no number for 'Netlist loading time' in the log}}

tcltest::test bench-no-full-scale {a log without the full-scale current fails} -body {
    figures_of no_ifs [string map {"probe ifs 254.0\n" ""} [hand_log {slot00 0.0020 1.236} {slot01 0.0010 1.238}]]
} -result {1 {row_bench: the log gives no ifs}}

tcltest::test bench-missing-log {a missing log fails} -body {
    write_text [file join $runs no_log probes.tcl] "[list $hand_probes]\n"
    bench figures [file join $runs no_log row.log] [file join $runs no_log probes.tcl]
} -match glob -result {1 {row_bench: cannot read *row.log}}

tcltest::cleanupTests
