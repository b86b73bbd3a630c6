# ============================================================================
# lsb_cell.tcl    Layout generator of the binary LSB cell
# ============================================================================

namespace eval lsb_cell {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    set ::auto_path [linsert $::auto_path 0 $root]
    package require fieldsizer

    variable size_keys {unit_w unit_l unit_series cascode_w cascode_l switch_w switch_l
                        splitter_w splitter_l switch_device}
    variable footprint 8

    # Unit slots from the left. Half A lies left of the axis and half B is
    # its mirror. Bits 3 take the drain straps, the two units of bit 2 are
    # joined in li, and bits 1, 0 and 2 rise on metal 2 from one finger each.
    variable order {A3 A1 A3 A2 A2 A3 A0 A3 B3 B0 B3 B2 B2 B3 B1 B3}
    variable risers {A1 1 A2 4 A0 6 B0 9 B2 11 B1 14}
    variable joins  {3 4 11 12}

    # Bits from the lowest band up
    variable bits {3 2 1 0}

    # ------------------------------------------------------------------------
    # Floor plan, um
    # ------------------------------------------------------------------------
    variable left_margin     0.13   ;# first finger to cell side
    variable side_inset      0.135  ;# tap strip to cell side
    variable line_width      0.4    ;# metal 3 lines
    variable top_margin      0.2
    variable riser_drop      0.5    ;# drain contact to the via of a riser
    variable strap_column    0.7    ;# x of the column from strap A3
    variable riser_offset    3.005  ;# cell axis to the common node of half A
    variable supply_offset   4.785  ;# cell axis to the band's CLK and VDDD via stacks
    variable cascode_pitch   1.2    ;# diffusion centres of the rotated cascodes
    variable jog_space       0.65   ;# metal 3 jog to the line it passes

    # Line channels of the bits whose bands lie lower, x from the cell's left
    # side in half A
    variable channels {3 0.35 2 0.89 1 5.1}
}

source [file join $lsb_cell::root layout draw.tcl]
source [file join $lsb_cell::root design synapse_dac latch.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

proc lsb_cell::settings {} {
    variable size_keys
    variable root

    set config [fieldsizer::read_sizes [draw::sizes_path $root] $size_keys]

    set text [dict get $config unit_series]
    if {![regexp {^[1-3]$} $text]} {
        error "unit_series must be an integer from 1 to 3, not '$text'"
    }
    set config [draw::grid_sizes $config [lsearch -all -inline -not -regexp [lrange $size_keys 1 end] \
                                             {^(unit_series|switch_device)$}]]
    dict set config switch_kind [draw::switch_kind $config]

    dict set config gds [draw::gds_path $root lsb_cell LSB_GDS]
    return $config
}

# ----------------------------------------------------------------------------
# Mirror and jog
# ----------------------------------------------------------------------------

# Mirror of x about the x_axis of the calling procedure
proc lsb_cell::mirror {x} {
    upvar 1 x_axis x_axis
    expr {2 * $x_axis - $x}
}

# Metal 3 jog along y from x0 to x1, at least long enough for the layer's
# least area
proc lsb_cell::jog {x0 x1 y} {
    set left  [expr {min($x0, $x1) - 0.165}]
    set right [expr {max($x0, $x1) + 0.165}]
    set short [expr {0.82 - ($right - $left)}]
    if {$short > 0} {
        set left  [expr {$left - $short / 2.0}]
        set right [expr {$right + $short / 2.0}]
    }
    draw::rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc lsb_cell::draw {config} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    foreach name {contact_size diffusion_end diffusion_space contact_inset li_extension
                  pad_half band_line_width array_bottom} {
        namespace upvar ::draw $name $name
    }
    dict with config {}

    # ---- Outline and unit array ---------------------------------------------

    set labels [list dummy]
    foreach label $order {
        lappend labels [expr {$label in {A3 B3} ? $label : "open"}]
    }
    lappend labels dummy
    set x0 $left_margin
    set outline [draw::footprint $x0 [llength $labels] $unit_w]
    dict with outline {}

    cellname create lsb_cell
    load lsb_cell
    units microns

    set side_in  $side_inset
    set side_out [expr {$width - $side_inset}]
    set array [draw::finger_array $x0 $array_bottom $unit_w $unit_l $unit_series \
                   $labels {A3 B3} $side_in $side_out]
    set top_tap [dict get $array y_tap_top]
    set y_top   [dict get $array y_top]
    set fingers [lrange [dict get $array x_fingers] 1 end-1]

    # Risers from single fingers, each from a via on li below its contact
    set y_riser [expr {$y_top - $riser_drop}]
    set riser_x {}
    foreach {net slot} $risers {
        set x [lindex $fingers $slot]
        draw::rect locali [expr {$x - 0.15}] [expr {$y_riser - $contact_size / 2.0 - $li_extension}] \
                          [expr {$x + 0.15}] [expr {$y_top - $contact_inset}]
        draw::rect mcon   [expr {$x - $contact_size / 2.0}] [expr {$y_riser - $contact_size / 2.0}] \
                          [expr {$x + $contact_size / 2.0}] [expr {$y_riser + $contact_size / 2.0}]
        draw::via1 $x $y_riser v v
        dict set riser_x $net $x
    }
    foreach {first second} $joins {
        foreach slot [list $first $second] {
            set x [lindex $fingers $slot]
            draw::rect locali [expr {$x - 0.15}] [expr {$y_riser - 0.15}] \
                              [expr {$x + 0.15}] [expr {$y_top - $contact_inset}]
        }
        draw::rect locali [expr {[lindex $fingers $first] - 0.15}] [expr {$y_riser - 0.15}] \
                          [expr {[lindex $fingers $second] + 0.15}] [expr {$y_riser + 0.15}]
    }

    # ---- Standard lines -----------------------------------------------------

    # The rails of the row, so that cells side by side join them. Here they
    # pass over the cascodes.
    set row_plan [draw::rail_plan $config]
    set standard [draw::band_geometry $top_tap $switch_w $switch_l]
    dict with standard {}
    lassign [dict get $array pad] x_pad y_vbs
    set y_vss  [dict get $row_plan rails VSS y]
    set y_vdda [dict get $row_plan rails VDDA y]
    if {abs([dict get $row_plan rails OUTP y] - $outp) > 1e-6
            || abs([dict get $row_plan rails VBS y] - $y_vbs) > 1e-6} {
        error "the cell's lines differ from the rail plan"
    }
    set lines [draw::rail_lines $row_plan [dict keys [dict get $row_plan rails]] $width]

    # VBS from the bars' gate contact
    set x_vbs_via [expr {$x_right - 0.2}]
    draw::via2 $x_vbs_via $y_vbs v
    draw::rect metal2 [expr {$x_vbs_via - 0.14}] [expr {$y_vbs - 0.13}] \
                      [expr {$x_pad + 0.13}] [expr {$y_vbs + 0.13}]

    # ---- Cascodes -------------------------------------------------------------

    # Ten devices turned upright, centred on one height, so that their gate
    # pads line up on one metal 1 bus. The bit cascodes keep the current
    # density of dac_cell's cascode, and bit 0's unit is split by two equal
    # devices into bit 0 and the dummy.
    set lengths [dict create \
        3 [expr {$cascode_l * $footprint / 4}] \
        2 [expr {$cascode_l * $footprint / 2}] \
        1 [expr {$cascode_l * $footprint}]]
    set devices [dict create]
    foreach bit {3 2 1} {
        set length [dict get $lengths $bit]
        dict set devices $bit [draw::mosfet nfet $cascode_w [format %g $length] top]
    }
    set splitter [draw::mosfet nfet $splitter_w $splitter_l top]
    set longest [expr {max([dict get $lengths 1], $splitter_l)}]
    set y_centre [expr {$top_tap + 0.085 + $diffusion_space + $longest / 2.0 + $diffusion_end}]

    # From the left in half A: bit 3, 1, 2, 0 and the dummy
    set places {}
    foreach {key position} {3 0 1 1 2 2 0 3 D 4} {
        lappend places $key [expr {$strap_column + $position * $cascode_pitch}]
    }
    set ends {}
    foreach half {A B} {
        foreach {key x} $places {
            if {$half eq "B"} {
                set x [mirror $x]
            }
            if {$key in {0 D}} {
                set cell $splitter
                set device_w $splitter_w
                set length $splitter_l
            } else {
                set cell [dict get $devices $key]
                set device_w $cascode_w
                set length [dict get $lengths $key]
            }
            set y0 [expr {$y_centre - $length / 2.0}]
            draw::rotated $cell cascode_$half$key $x $y0 $device_w $length
            dict set ends $half$key [list $x [expr {$y0 - 0.145}] [expr {$y0 + $length + 0.145}]]
        }
    }

    # Gate bus, and its column down to VBC in each half
    set bus_x0 [expr {$strap_column + 0.485 - 0.145}]
    set bus_x1 [expr {[mirror $strap_column] + 0.485 + 0.145}]
    draw::rect metal1 $bus_x0 [expr {$y_centre - 0.115}] $bus_x1 [expr {$y_centre + 0.115}]
    foreach x [list [expr {$strap_column + 1.9}] [mirror [expr {$strap_column + 1.9}]]] {
        draw::via1 $x $y_centre h v
        draw::via2 $x $vbc v
        draw::rect metal2 [expr {$x - 0.13}] $vbc [expr {$x + 0.13}] $y_centre
    }

    # Sources. Strap A3 and B3 rise in their own columns; bits 2 and 1 reach
    # over from their risers; bit 0 and the dummy share a bar.
    foreach half {A B} {
        set sign [expr {$half eq "A" ? 1 : -1}]
        lassign [dict get $ends ${half}3] x y_low
        set y_strap [dict get [dict get $array y_strap] ${half}3]
        draw::via1 $x $y_strap h v
        draw::via1 $x $y_low v v
        draw::rect metal2 [expr {$x - 0.13}] $y_strap [expr {$x + 0.13}] $y_low

        foreach bit {2 1 0} {
            set x_riser [dict get $riser_x $half$bit]
            lassign [dict get $ends $half$bit] x y_low
            draw::via1 $x_riser $y_low v v
            draw::rect metal2 [expr {$x_riser - 0.13}] $y_riser [expr {$x_riser + 0.13}] $y_low
            draw::rect metal1 [expr {min($x - 0.21, $x_riser - 0.13)}] [expr {$y_low - 0.115}] \
                              [expr {max($x + 0.21, $x_riser + 0.13)}] [expr {$y_low + 0.115}]
        }
        lassign [dict get $ends ${half}D] x y_low
        draw::rect metal1 [expr {min($x, [lindex [dict get $ends ${half}0] 0]) - 0.21}] [expr {$y_low - 0.115}] \
                          [expr {max($x, [lindex [dict get $ends ${half}0] 0]) + 0.21}] [expr {$y_low + 0.115}]
    }

    # Dummy switches held on, each above its dummy cascode: the source on
    # the cascode's drain, the drain down to VDDA, and the gate over to a
    # column down to VDDD
    set dummy_switch [draw::mosfet $switch_kind $switch_w $switch_l top]
    namespace upvar ::draw contact_offset contact_offset gate_to_diff gate_to_diff
    set switch_pad [expr {$switch_l / 2.0 + $contact_offset}]
    foreach half {A B} sign {1 -1} {
        lassign [dict get $ends ${half}D] x - y_high
        set y0 [expr {$y_high + 0.145 + $diffusion_space}]
        draw::place $dummy_switch dummy_switch_$half $x $y0 $switch_w $switch_l top
        set x_source [expr {$x - $sign * $switch_pad}]
        set x_drain  [expr {$x + $sign * $switch_pad}]
        draw::rect metal1 [expr {$x_source - 0.115}] [expr {$y_high - 0.115}] \
                          [expr {$x_source + 0.115}] [expr {$y0 + 0.1}]
        draw::via1 $x_drain [expr {$y0 + $switch_w / 2.0}] v v
        draw::via2 $x_drain $y_vdda v
        draw::rect metal2 [expr {$x_drain - 0.13}] $y_vdda [expr {$x_drain + 0.13}] [expr {$y0 + $switch_w / 2.0}]
        set y_gate  [expr {$y0 + $switch_w + $gate_to_diff}]
        set x_tie   [expr {$x - $sign * 0.45}]
        draw::rect metal1 [expr {min($x, $x_tie) - 0.16}] [expr {$y_gate - 0.115}] \
                          [expr {max($x, $x_tie) + 0.16}] [expr {$y_gate + 0.115}]
        draw::via1 $x_tie $y_gate h v
        draw::via2 $x_tie $vddd_line v
        draw::rect metal2 [expr {$x_tie - 0.13}] $vddd_line [expr {$x_tie + 0.13}] $y_gate
    }

    # ---- Bands ----------------------------------------------------------------

    # One band for each bit, as dac_cell's, from bit 3 up. Each bit's common
    # nodes rise to its band: bit 3 on metal 2 with a metal 3 jog, the others
    # on metal 4 from a stack over their cascodes. Each band's lines come
    # down from the top side in a channel beside the bands above it.
    set x_riser_a [expr {$x_axis - $riser_offset}]
    set pairs [list $x_riser_a 1 A [mirror $x_riser_a] -1 B]
    set supply_x [list [expr {$x_axis - $supply_offset}] [mirror [expr {$x_axis - $supply_offset}]]]

    # Each gap between bands holds the line jog of the band below and the
    # common node jog of the band above; the first gap holds the stacks up
    # to metal 4 instead of a line jog.
    set y_stack [expr {$clk_line + $band_line_width / 2.0 + $jog_space}]
    set y_jog   [expr {$y_stack + $jog_space}]
    set y_low   [expr {$y_jog + $jog_space}]
    set band_top {}
    set psdm [draw::side_hints $top_tap 0 $side_in $side_out $width]
    set nsdm {}
    set hvtp {}
    set line_columns {}
    foreach bit $bits {
        set geometry [draw::band_geometry $y_low $switch_w $switch_l]
        set drawn [draw::band $geometry $width $side_in $side_out $x_axis $supply_x $pairs _$bit \
                       $switch_kind]
        lappend psdm {*}[dict get $drawn psdm]
        lappend nsdm {*}[dict get $drawn nsdm]
        lappend hvtp {*}[dict get $drawn hvtp]
        dict set band_top $bit [dict get $geometry clk_line]
        dict set band_n2 $bit [dict get $drawn n2]
        dict set band_lines $bit $geometry
        foreach half {A B} x [dict get $drawn line_x] {
            dict set line_columns $half$bit $x
        }

        # Common nodes from the jog below the band up to the switch pairs
        foreach half {A B} riser [list $x_riser_a [mirror $x_riser_a]] {
            lassign [dict get $ends $half$bit] x_drain - y_high
            draw::via1 $x_drain $y_high v v
            if {$bit == [lindex $bits 0]} {
                draw::via2 $x_drain $y_jog v
                draw::rect metal2 [expr {$x_drain - 0.13}] $y_high [expr {$x_drain + 0.13}] $y_jog
            } else {
                draw::via2 $x_drain $y_stack v
                draw::via3 $x_drain $y_stack
                jog $x_drain $x_drain $y_stack
                draw::rect metal2 [expr {$x_drain - 0.13}] $y_high [expr {$x_drain + 0.13}] $y_stack
                draw::via3 $x_drain $y_jog
                draw::rect metal4 [expr {$x_drain - 0.17}] $y_stack [expr {$x_drain + 0.17}] $y_jog
            }
            jog $x_drain $riser $y_jog
            draw::via2 $riser $y_jog v
            draw::via1 $riser [dict get $geometry switch_middle] h v
            draw::rect metal2 [expr {$riser - 0.13}] $y_jog [expr {$riser + 0.13}] \
                              [dict get $geometry switch_middle]
        }

        set y_line [expr {[dict get $geometry clk_line] + $band_line_width / 2.0 + $jog_space}]
        set y_jog  [expr {$y_line + $jog_space}]
        set y_low  [expr {$y_jog + $jog_space}]
    }
    set height [draw::ceiling [expr {[dict get $band_top [lindex $bits end]] + $line_width / 2.0 + $top_margin}]]

    # Lines. The top band's lines rise straight to the top side; each lower
    # band's line jogs on metal 3 over its CLK line to its channel.
    set pins {}
    foreach bit $bits {
        foreach half {A B} {
            set x [dict get $line_columns $half$bit]
            set y0 [expr {[dict get $band_n2 $bit] + 0.21}]
            if {![dict exists $channels $bit]} {
                draw::rect metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $height
                dict set pins L$half$bit $x
                continue
            }
            set channel [dict get $channels $bit]
            if {$half eq "B"} {
                set channel [mirror $channel]
            }
            set y_line [expr {[dict get $band_top $bit] + $band_line_width / 2.0 + $jog_space}]
            draw::rect metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y_line
            draw::via2 $x $y_line v
            draw::via2 $channel $y_line v
            jog $x $channel $y_line
            draw::rect metal2 [expr {$channel - 0.13}] $y_line [expr {$channel + 0.13}] $height
            dict set pins L$half$bit $channel
        }
    }

    # ---- Vertical straps ------------------------------------------------------

    # VSS rises in the axis spine through every band. The other nets of the
    # bands reach the standard lines on metal 4, one strap each, with a via
    # on every line of its net.
    lassign [dict get $array vss_bar] - bar_y0 - bar_y1
    set y_bar [expr {($bar_y0 + $bar_y1) / 2.0}]
    draw::via1 $x_axis $y_bar h v
    draw::via2 $x_axis $y_vss v
    foreach y [list $shield_low $shield_high] {
        draw::via1 $x_axis $y h h
        draw::via2 $x_axis $y h
    }
    set last [dict get $band_lines [lindex $bits end]]
    draw::rect metal2 [expr {$x_axis - 0.13}] $y_bar [expr {$x_axis + 0.13}] [dict get $last shield_low]

    set straps [dict create \
        outp      [expr {$strap_column - 0.1}] \
        outn      [mirror [expr {$strap_column - 0.1}]] \
        clk_line  [expr {$x_axis - 0.75}] \
        vddd_line [mirror [expr {$x_axis - 0.75}]]]
    dict for {key x} $straps {
        set ys [list [set $key]]
        foreach bit $bits {
            lappend ys [dict get [dict get $band_lines $bit] $key]
        }
        foreach y $ys {
            draw::via3 $x $y
        }
        draw::rect metal4 [expr {$x - 0.17}] [lindex $ys 0] [expr {$x + 0.17}] [lindex $ys end]
    }

    # ---- Ports ----------------------------------------------------------------

    set index 0
    foreach name {OUTP OUTN LA3 LA2 LA1 LA0 LB3 LB2 LB1 LB0 CLK VBS VBC VDDA VDDD VSS} {
        incr index
        if {[dict exists $pins $name]} {
            set x [dict get $pins $name]
            draw::pin $name $index metal2 [expr {$x - 0.13}] [expr {$height - 0.32}] \
                                          [expr {$x + 0.13}] $height
        } else {
            draw::pin $name $index metal3 {*}[dict get $lines $name]
        }
    }

    # ---- Implant and outline ------------------------------------------------

    namespace upvar ::draw implant_reach implant_reach
    set hints [list 0 [expr {$array_bottom - $implant_reach}] \
                    $width [expr {$y_top + $implant_reach}] {*}$nsdm]
    units internal
    property MASKHINTS_NSDM [lmap value $hints {draw::internal $value}]
    property MASKHINTS_PSDM [lmap value $psdm {draw::internal $value}]
    property MASKHINTS_HVTP [lmap value $hvtp {draw::internal $value}]
    property FIXED_BBOX "0 0 [draw::internal $width] [draw::internal $height]"
    units microns
    return [list $width $height]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc lsb_cell::main {} {
    set config [settings]
    lassign [draw $config] width height

    set gds [dict get $config gds]
    draw::write_gds lsb_cell $gds
    puts [format "lsb_cell: %.2f x %.2f um, %s" $width $height $gds]
}

if {[catch {lsb_cell::main} message]} {
    puts stderr "lsb_cell: $message"
    exit 1
}
exit 0
