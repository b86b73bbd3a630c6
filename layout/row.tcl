# ============================================================================
# row.tcl    Layout generator of the synapse DAC row
# ============================================================================

namespace eval row {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    set ::auto_path [linsert $::auto_path 0 $root]
    package require fieldsizer

    variable size_keys {unit_l unit_series switch_w switch_l units_a units_b}
    variable blocks    {dac_cell dac_cell_end lsb_cell bias_local bias_global load}

    # Labels of the blocks that the row wires to
    variable labels {
        dac_cell    {TA TB}
        lsb_cell    {LA3 LA2 LA1 LA0 LB3 LB2 LB1 LB0}
        bias_global {IREF VBS0 VBS1 VBS2 VBS3 VBC0 VBC1 VBC2 VBC3}
    }

    # ------------------------------------------------------------------------
    # Floor plan, um
    # ------------------------------------------------------------------------
    # The group lines of the global array run under the blocks on metal 3
    # and rise to the local blocks on metal 4. The VSS strap lies under
    # them, so that no metal 4 line crosses it. The extraction gives VSS
    # one port node at one of its three pins, so the strap is wide enough
    # that a group stays within 0.3 mV when the row is fed at one end.
    variable strap_width    5.0    ;# VSS strap on metal 4
    variable track_width    0.34   ;# group lines under the blocks, metal 3
    variable track_pitch    0.7
    variable strap_gap      0.45   ;# strap to the first track, 0.4 um from metal 4 over 3 um wide
    variable track_gap      0.3    ;# last track to the blocks' lowest rail
    variable drop_width     0.34   ;# metal 4 risers
    variable drop_pitch     0.7
    variable global_drop    1.0    ;# global array side to its outermost riser
    variable vbs_riser      8.0    ;# local block side to its VBS riser
    variable vbc_riser      9.4    ;# local block side to its VBC riser
    variable tie_offset     5.0    ;# slot side to its VSS tie
    variable line_width     0.26   ;# metal 2 input lines up to the top edge
    variable pin_depth      0.32
    variable end_pin        1.0    ;# length of the VSS pins at the row's ends
}

source [file join $row::root layout draw.tcl]
source [file join $row::root design synapse_dac latch.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

proc row::env_path {variable default} {
    if {[info exists ::env($variable)] && $::env($variable) ne ""} {
        return [file normalize $::env($variable)]
    }
    return $default
}

proc row::settings {} {
    variable size_keys
    variable root

    set config [fieldsizer::read_sizes [draw::sizes_path $root] $size_keys]
    set config [draw::rail_sizes $config]

    set spec  [env_path DAC_SPEC  [file join $root design synapse_dac dac_spec.tcl]]
    set order [env_path DAC_ORDER [file join $root build order order.tcl]]
    set row   [fieldsizer::read_row $spec]
    dict set config row   $row
    dict set config order [fieldsizer::read_order $order $row]

    # Cells of other unit counts
    set full [expr {[dict get $config units_a] + [dict get $config units_b]}]
    set text [expr {[dict exists $config slot_units] ? [dict get $config slot_units] : {}}]
    dict set config counts [fieldsizer::unit_counts $text $full]
    dict set config blocks [env_path ROW_BLOCKS [file join $root build layout]]
    dict set config gds    [draw::gds_path $root synapse_dac ROW_GDS]
    return $config
}

# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

# Tracks under the blocks: each side of the global array carries the lines
# of its own groups, two tracks a group, the first track nearest the strap.
# Returns the track and side of each line.
proc row::tracks {local_x global_x} {
    set tracks {}
    set count {left 0 right 0}
    foreach {g x} [lsort -stride 2 -index 1 -real $local_x] {
        set side [expr {$x < $global_x ? "left" : "right"}]
        set t [dict get $count $side]
        dict set tracks VBS$g [list $t $side]
        dict set tracks VBC$g [list [expr {$t + 1}] $side]
        dict incr count $side 2
    }
    return $tracks
}

# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

# Read each block's GDS read-only, so that the row writes them as drawn,
# and take its extent and the centres of the labels that the row needs,
# in um. Magic finds a label only in a cell that no other cell places yet.
proc row::read_blocks {folder blocks} {
    variable labels
    gds readonly true
    set found {}
    foreach block $blocks {
        set path [file join $folder $block.gds]
        if {![file exists $path]} {
            error "block $block has no layout $path; run 'make layout'"
        }
        gds read $path
        if {[cellname list exists $block] eq 0} {
            error "$path holds no cell $block"
        }
        load $block
        select top cell
        units microns
        dict set found $block extent [lmap value [box values] {expr {round($value * 1000.0) / 1000.0}}]
        foreach name [expr {[dict exists $labels $block] ? [dict get $labels $block] : {}}] {
            box values 0 0 0 0
            if {[catch {findlabel $name}] || [box values] eq "0 0 0 0"} {
                error "block $block has no label $name"
            }
            lassign [box values] x0 y0 x1 y1
            dict set found $block $name [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] $y1]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------

proc row::draw {config} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    set plan  [draw::rail_plan $config]
    set rails [dict get $plan rails]
    set row   [dict get $config row]
    set order [dict get $config order]
    set groups [dict get $row groups]

    lassign [fieldsizer::row_blocks $row $order [dict get $config counts]] sequence slot_count
    set kinds [lsort -unique [concat $blocks [lmap part $sequence {dict get $part kind}]]]
    set found [read_blocks [dict get $config blocks] $kinds]
    set extents [dict create]
    dict for {block values} $found {
        dict set extents $block [dict get $values extent]
    }
    lassign [dict get $extents dac_cell] - - pitch
    set width [expr {$slot_count * $pitch}]

    # ---- Block sides and tops ------------------------------------------------

    set top 0.0
    foreach part $sequence {
        set block [dict get $part kind]
        set slots [dict get $part slots]
        lassign [dict get $extents $block] x0 - x1 y1
        if {abs($x0) > 0.003 || abs($x1 - $slots * $pitch) > 0.003} {
            error [format "block %s spans %.3f to %.3f um, not the %d slots of %.2f um that the specification gives" \
                       $block $x0 $x1 $slots $pitch]
        }
        set top [expr {max($top, $y1)}]
    }

    # ---- Heights --------------------------------------------------------------

    set vbs_bottom [expr {[dict get $rails VBS y] - [dict get $rails VBS width] / 2.0}]
    set track_y {}
    set y [expr {$strap_width + $strap_gap + $track_width / 2.0}]
    for {set t 0} {$t < $groups} {incr t} {
        lappend track_y $y
        set y [expr {$y + $track_pitch}]
    }
    set last_top [expr {[lindex $track_y end] + $track_width / 2.0}]
    set base [draw::ceiling [expr {$last_top + $track_gap - $vbs_bottom}]]
    set top  [expr {$base + $top}]

    # ---- Placement ------------------------------------------------------------

    load synapse_dac
    units microns
    set global_x ""
    set local_x  {}
    set load_x   ""
    set cells    {}
    foreach part $sequence {
        set kind [dict get $part kind]
        set x [expr {[dict get $part x] * $pitch}]
        switch $kind {
            bias_global {
                set name global
                set global_x $x
            }
            load {
                set name load
                set load_x $x
            }
            bias_local {
                set name local[dict get $part group]
                dict set local_x [dict get $part group] $x
            }
            default {
                set name [format slot%02d [dict get $part slot]]
                lappend cells [list $kind [dict get $part slot] $x]
            }
        }
        box values 0 0 0 0
        getcell $kind child 0 0 parent [format %.3f $x] [format %.3f $base]
        identify $name
    }

    # ---- VSS strap and ties ---------------------------------------------------

    draw::rect metal4 0 0 $width $strap_width
    set y_vss [expr {$base + [dict get $rails VSS y]}]
    foreach part $sequence {
        for {set s 0} {$s < [dict get $part slots]} {incr s} {
            set x [expr {([dict get $part x] + $s) * $pitch + $tie_offset}]
            draw::rect metal4 [expr {$x - $drop_width / 2.0}] 0 [expr {$x + $drop_width / 2.0}] $y_vss
            draw::via3 $x $y_vss
        }
    }

    # ---- Group lines ------------------------------------------------------------

    # Risers in the global array, the lines of the left groups at its left
    # side and those of the right groups at its right side
    set tracks [tracks $local_x $global_x]
    set global_w [expr {[dict get $row global_width] * $pitch}]
    set risers {}
    dict for {line track} $tracks {
        lassign $track t side
        set step [expr {$global_drop + $t * $drop_pitch}]
        dict set risers $line [expr {$side eq "left" ? $global_x + $step : $global_x + $global_w - $step}]
    }

    dict for {line x_global} $risers {
        regexp {^(VBS|VBC)([0-9]+)$} $line -> kind g
        set y_track [lindex $track_y [lindex [dict get $tracks $line] 0]]
        if {![dict exists $found bias_global $line]} {
            error "block bias_global has no label $line"
        }
        lassign [dict get $found bias_global $line] - y_line
        set y_line [expr {$base + $y_line}]

        # Down from the global array's line
        draw::rect metal4 [expr {$x_global - $drop_width / 2.0}] $y_track \
                          [expr {$x_global + $drop_width / 2.0}] $y_line
        draw::via3 $x_global $y_line
        draw::via3 $x_global $y_track

        # Along the track and up into the local block
        set offset [expr {$kind eq "VBS" ? $vbs_riser : $vbc_riser}]
        set x_local [expr {[dict get $local_x $g] + $offset}]
        set y_rail [expr {$base + [dict get $rails $kind y]}]
        draw::rect metal3 [expr {min($x_local, $x_global) - 0.19}] [expr {$y_track - $track_width / 2.0}] \
                          [expr {max($x_local, $x_global) + 0.19}] [expr {$y_track + $track_width / 2.0}]
        draw::via3 $x_local $y_track
        draw::rect metal4 [expr {$x_local - $drop_width / 2.0}] $y_track \
                          [expr {$x_local + $drop_width / 2.0}] $y_rail
        draw::via3 $x_local $y_rail
    }

    # ---- Input lines ------------------------------------------------------------

    set lines [dict create]
    foreach name {TA TB} {
        lassign [dict get $found dac_cell $name] x - cell_top
        dict set lines $name $x
    }
    set lsb_pins [dict create]
    foreach name [dict get $labels lsb_cell] {
        dict set lsb_pins $name [lindex [dict get $found lsb_cell $name] 0]
    }
    lassign [dict get $found bias_global IREF] - y_iref

    set index [fieldsizer::line_index $order]
    set pins {}
    foreach cell $cells {
        lassign $cell kind slot x0
        if {$kind eq "lsb_cell"} {
            dict for {name x} $lsb_pins {
                regexp {^(L[AB])([0-3])$} $name -> bus bit
                lappend pins [list "$bus\[$bit\]" metal2 [expr {$x0 + $x}] $top]
            }
            continue
        }
        foreach name {TA TB} {
            set x [expr {$x0 + [dict get $lines $name]}]
            draw::rect metal2 [expr {$x - $line_width / 2.0}] [expr {$base + $cell_top - $pin_depth}] \
                              [expr {$x + $line_width / 2.0}] $top
            lappend pins [list "$name\[[dict get $index $slot]\]" metal2 $x $top]
        }
    }

    # IREF up from its line to the top edge
    set x_iref [expr {$global_x + $global_w / 2.0}]
    set y_iref [expr {$base + $y_iref}]
    draw::via3 $x_iref $y_iref
    draw::rect metal4 [expr {$x_iref - $drop_width / 2.0}] $y_iref [expr {$x_iref + $drop_width / 2.0}] $top
    lappend pins [list IREF metal4 $x_iref $top]

    # ---- Pins -------------------------------------------------------------------

    set port 0
    foreach pin [lsort -dictionary -index 0 $pins] {
        lassign $pin name layer x y
        set half [expr {($layer eq "metal4" ? $drop_width : $line_width) / 2.0}]
        draw::pin $name [incr port] $layer [expr {$x - $half}] [expr {$y - $pin_depth}] [expr {$x + $half}] $y
    }

    # Rails over the loads, at the row's centre
    foreach name {OUTP OUTN CLK VDDA VDDD} {
        set rail [dict get $rails $name]
        set y [expr {$base + [dict get $rail y]}]
        set h [expr {[dict get $rail width] / 2.0}]
        draw::pin $name [incr port] metal3 [expr {$load_x + 1.0}] [expr {$y - $h}] \
                                           [expr {$load_x + $pitch - 1.0}] [expr {$y + $h}]
    }

    # VSS on the strap at both ends and at the centre, one port
    incr port
    set centre [expr {$width / 2.0}]
    foreach {x0 x1} [list 0 $end_pin [expr {$centre - $end_pin / 2.0}] [expr {$centre + $end_pin / 2.0}] \
                          [expr {$width - $end_pin}] $width] {
        draw::pin VSS $port metal4 $x0 0 $x1 $strap_width
    }

    units internal
    property FIXED_BBOX "0 0 [draw::internal $width] [draw::internal $top]"
    units microns
    return [list $width $top [llength $sequence]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc row::main {} {
    set config [settings]
    lassign [draw $config] width height count
    draw::write_gds synapse_dac [dict get $config gds]
    puts [format "synapse_dac: %.2f x %.2f um, %d blocks, %s" $width $height $count [dict get $config gds]]
}

if {[catch {row::main} message]} {
    puts stderr "row: $message"
    exit 1
}
exit 0
