# ============================================================================
# load.tcl    Layout generator of the output loads
# ============================================================================
# Two res_high_po resistors from VDDA to OUTP and OUTN, drawn by the kit's
# generator at the length that bias.tcl gives for load_ohm of the sizes
# file, so that the layout and the netlist carry one length. The resistors
# lie along the cell, one over the other, between two P+ tap strips on VSS,
# which is also the resistors' body terminal, just under the rails of the
# row that they feed. The lower tap lies under the low shield, where
# dac_cell has its tap, so that their implants meet.

namespace eval load {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    set ::auto_path [linsert $::auto_path 0 $root]
    package require fieldsizer

    variable size_keys {load_ohm unit_l unit_series switch_w switch_l}

    # ------------------------------------------------------------------------
    # Floor plan, um
    # ------------------------------------------------------------------------
    variable slot_width      12.74  ;# width of dac_cell, the pitch of the row
    variable neighbour_inset 0.13   ;# N diffusion of a dac_cell to its side
    variable body_clearance  3.0    ;# resistor body to a neighbour's N diffusion
    variable head_length     2.16   ;# the kit's contact head past each body end
    variable body_shortening 0.16   ;# drawn body less the netlist's l
    variable rpm_reach       0.2    ;# resistor implant past the head
    variable resistor_space  0.48   ;# the kit's spacing of res_high_po bodies
    variable resistor_to_tap 0.48   ;# res_high_po to diffusion, rule poly.9
    variable tap_side        0.4    ;# tap strips to the cell sides
    variable column_width    0.26   ;# metal 1 VSS columns at the cell ends
    variable via_half        0.6    ;# half length of the via bars on a head
    variable rail_via_half   0.45   ;# half length of a rail's via bar
}

source [file join $load::root layout draw.tcl]
source [file join $load::root design synapse_dac bias.tcl]
source [file join $load::root design synapse_dac latch.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

proc load::settings {} {
    variable size_keys
    variable root

    set path   [draw::sizes_path $root]
    set config [fieldsizer::read_sizes $path $size_keys]

    # The same test as the netlister's, so that both views refuse alike
    set text [dict get $config load_ohm]
    if {![regexp {^[0-9]+(\.[0-9]+)?$} $text] || [scan $text %f ohm] != 1 || $ohm <= 0} {
        error "load_ohm in $path must be a positive decimal number, not '$text'"
    }
    if {[catch {bias::load_length $text} length]} {
        error "load_ohm in $path: $length"
    }
    dict set config load_ohm $ohm
    dict set config length   $length
    set config [draw::rail_sizes $config]

    dict set config gds [draw::gds_path $root load LOAD_GDS]
    return $config
}

# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------

# One res_high_po resistor from the kit generator, without guard ring
proc load::resistor {length} {
    set device $bias::load_device
    set parameters [dict create w $bias::load_width l $length m 1 nx 1 guard 0]
    draw::kit_cell $device $parameters
}

# Place a resistor turned a quarter, so that its length runs along x, with
# its centre at x y
proc load::place {cell name x y length} {
    variable head_length
    variable body_shortening

    set half_length [expr {($length - $body_shortening) / 2.0 + $head_length}]
    set half_width  [expr {$bias::load_width / 2.0}]
    units microns
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [format %.3f $x] [format %.3f $y]
    identify $name

    lassign [box values] bx0 by0 bx1 by1
    if {abs($bx0 - ($x - $half_length)) > 0.003 || abs($bx1 - ($x + $half_length)) > 0.003
            || abs($by0 - ($y - $half_width)) > 0.003 || abs($by1 - ($y + $half_width)) > 0.003} {
        error "resistor $name: outline $bx0 $by0 $bx1 $by1 differs from the plan"
    }
}

# Bar of via 1 along x on a resistor head or a tap strip, with a bar of via
# 2 over it where up is set; magic cuts each bar into an array of vias
proc load::via_bar {x0 x1 y {up 1}} {
    draw::rect via1   $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    draw::rect metal1 [expr {$x0 - 0.03}] [expr {$y - 0.13}] [expr {$x1 + 0.03}] [expr {$y + 0.13}]
    draw::rect metal2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
    if {$up} {
        draw::rect via2   $x0 [expr {$y - 0.14}] $x1 [expr {$y + 0.14}]
        draw::rect metal2 [expr {$x0 - 0.045}] [expr {$y - 0.14}] [expr {$x1 + 0.045}] [expr {$y + 0.14}]
        draw::rect metal3 [expr {$x0 - 0.025}] [expr {$y - 0.165}] [expr {$x1 + 0.025}] [expr {$y + 0.165}]
    }
}

# Bar of via 2 along x, from metal 2 up to a rail
proc load::rail_bar {x0 x1 y} {
    draw::rect via2   $x0 [expr {$y - 0.14}] $x1 [expr {$y + 0.14}]
    draw::rect metal2 [expr {$x0 - 0.045}] [expr {$y - 0.14}] [expr {$x1 + 0.045}] [expr {$y + 0.14}]
    draw::rect metal3 [expr {$x0 - 0.025}] [expr {$y - 0.165}] [expr {$x1 + 0.025}] [expr {$y + 0.165}]
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc load::draw {config} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    foreach name {tap_half} {
        namespace upvar ::draw $name $name
    }
    dict with config {}
    set plan [draw::rail_plan $config]
    set rails [dict get $plan rails]

    # ---- Width --------------------------------------------------------------

    # The body must stand body_clearance from the N diffusion of a dac_cell
    # on either side, and the cell takes as many slots of the row as that
    # needs, one for the loads of the sizes file
    set body   [expr {$length - $body_shortening}]
    set needed [expr {$body + 2 * ($body_clearance - $neighbour_inset)}]
    set slots  [expr {max(1, int(ceil($needed / $slot_width - 1e-9)))}]
    set width  [expr {$slots * $slot_width}]
    set x_axis [expr {$width / 2.0}]
    set x_head [expr {$body / 2.0 + $head_length / 2.0}]
    set x_in   [draw::grid [expr {$x_axis - $x_head}]]
    set x_out  [draw::grid [expr {$x_axis + $x_head}]]

    # ---- Heights ------------------------------------------------------------

    set half_w [expr {$bias::load_width / 2.0}]
    set y_low  [dict get $rails SHIELD_LOW y]
    set y_rp   [expr {$y_low + $tap_half + $resistor_to_tap + $half_w}]
    set y_rn   [expr {$y_rp + $bias::load_width + $resistor_space}]
    set y_top  [expr {$y_rn + $half_w + $resistor_to_tap + $tap_half}]
    set height [dict get $plan height]
    if {$y_rp < [dict get $rails OUTP y] || $y_rn < [dict get $rails OUTN y]
            || $y_top > [dict get $rails VDDA y] + 0.2} {
        error "the resistors do not lie just under the rails that they feed"
    }

    cellname create load
    load load
    units microns

    # ---- Resistors ----------------------------------------------------------

    set cell [resistor $length]
    place $cell RP $x_axis $y_rp $length
    place $cell RN $x_axis $y_rn $length
    set x_end [expr {$x_axis - $body / 2.0 - $head_length - $rpm_reach}]
    if {$x_end < 0} {
        error "the resistors' implant runs past the cell side"
    }

    # ---- Taps and VSS -------------------------------------------------------

    # Two tap strips along the resistors, away from the sides, where a
    # neighbour's N diffusion comes within 0.13 um. Metal 1 columns at the
    # ends join them, and metal 2 columns over those take them down to the
    # VSS rail and up to both shields.
    set x0_tap $tap_side
    set x1_tap [expr {$width - $tap_side}]
    draw::tap_strip $x0_tap $x1_tap $y_low
    draw::tap_strip $x0_tap $x1_tap $y_top
    set y_vss [dict get $rails VSS y]
    foreach x [list $x0_tap [expr {$x1_tap - $column_width}]] {
        set x_column [expr {$x + $column_width / 2.0}]
        draw::rect metal1 $x [expr {$y_low - 0.115}] [expr {$x + $column_width}] [expr {$y_top + 0.115}]
        draw::rect metal2 [expr {$x_column - 0.13}] $y_vss [expr {$x_column + 0.13}] $y_top
        foreach y [list $y_low $y_top] {
            draw::via1 $x_column $y h v
        }
        foreach y [list $y_vss $y_low [dict get $rails SHIELD_HIGH y]] {
            draw::via2 $x_column $y v
        }
    }

    # ---- Heads --------------------------------------------------------------

    # VDDA from both inner heads by one metal 2 plate up to its rail, which
    # passes over the top tap on metal 2 alone. OUTP and OUTN from the outer
    # heads down to their rails.
    set x0 [draw::grid [expr {$x_in - $via_half}]]
    set x1 [draw::grid [expr {$x_in + $via_half}]]
    via_bar $x0 $x1 $y_rp 0
    via_bar $x0 $x1 $y_rn 0
    set y_vdda [dict get $rails VDDA y]
    draw::rect metal2 $x0 [expr {$y_rp - 0.16}] $x1 [expr {$y_vdda + 0.14}]
    rail_bar [expr {$x_in - $rail_via_half}] [expr {$x_in + $rail_via_half}] $y_vdda

    set x0 [draw::grid [expr {$x_out - $via_half}]]
    set x1 [draw::grid [expr {$x_out + $via_half}]]
    foreach {y_head rail} [list $y_rp OUTP $y_rn OUTN] {
        set y_rail [dict get $rails $rail y]
        via_bar $x0 $x1 $y_head 0
        draw::rect metal2 $x0 [expr {$y_rail - 0.14}] $x1 [expr {$y_head + 0.16}]
        rail_bar [expr {$x_out - $rail_via_half}] [expr {$x_out + $rail_via_half}] $y_rail
    }

    # ---- Rails and ports ----------------------------------------------------

    set boxes [draw::rail_lines $plan [draw::row_rails $plan] $width]
    set index 0
    foreach name {OUTP OUTN CLK VDDA VDDD VSS} {
        incr index
        draw::pin $name $index metal3 {*}[dict get $boxes $name]
    }

    # The lower tap's implant runs out to the sides, as dac_cell's does
    set hints [lmap value [draw::side_hints $y_low 0 $x0_tap $x1_tap $width] {draw::internal $value}]
    units internal
    property MASKHINTS_PSDM $hints
    property FIXED_BBOX "0 0 [draw::internal $width] [draw::internal $height]"
    units microns
    return [list $width $height $slots]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc load::main {} {
    set config [settings]
    lassign [draw $config] width height slots

    set gds [dict get $config gds]
    draw::write_gds load $gds

    set length [dict get $config length]
    puts [format "load: %.2f x %.2f um, %d slot%s, two res_high_po of %.2f x %.2f um for %.1f ohm at 30 C, %s" \
              $width $height $slots [expr {$slots == 1 ? "" : "s"}] $bias::load_width $length \
              [bias::load_ohm $length] $gds]
}

if {[catch {load::main} message]} {
    puts stderr "load: $message"
    exit 1
}
exit 0
