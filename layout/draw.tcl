# ============================================================================
# draw.tcl    Drawing procedures shared by the layout generators
# ============================================================================

namespace eval draw {
    # ------------------------------------------------------------------------
    # Drawing rules, um
    # ------------------------------------------------------------------------
    variable contact_offset   0.145  ;# gate edge to diffusion contact centre
    variable diffusion_end    0.29   ;# gate edge to diffusion end
    variable contact_inset    0.06   ;# diffusion past a diffusion contact
    variable contact_size     0.17   ;# licon and mcon
    variable pad_half         0.115  ;# metal 1 on a diffusion contact
    variable gate_to_diff     0.275  ;# poly contact centre to diffusion
    variable gate_extension   0.13   ;# poly past diffusion
    variable contact_half     0.165  ;# poly past poly contact centre
    variable tap_half         0.085  ;# tap strip
    variable diffusion_space  0.27
    variable poly_space       0.21
    variable poly_to_diff     0.075
    variable poly_contact_gap 0.19   ;# poly contact to N diffusion
    variable tap_inset        0.05   ;# bottom tap strip inside the fingers, for the
                                     ;# 0.235 um from a poly contact to P+ tap
    variable li_extension     0.08   ;# li past a contact, in one direction
    variable npc_reach        0.1    ;# nitride cut past a poly contact
    variable strap_half       0.13   ;# metal 1 strap that carries a via 1
    variable strap_pitch      0.40
    variable via_shift        0.015  ;# gate via off the diffusion side
    variable implant_reach    0.125  ;# implant past its diffusion
    variable latchup_reach    14.9   ;# diffusion to p-tap, 0.1 um inside rule LU.2
    variable well_side        0.18   ;# n-well of the kit's PMOS past its diffusion
    variable well_gate        0.5    ;# the same, on the gate contact side
    variable well_end         0.31   ;# the same, on the other end
    variable pfet_gate_offset 0.32   ;# PMOS gate contact centre to diffusion

    # Steering band
    variable band_pitch        0.67   ;# line to line in the output group
    variable band_line_width   0.4    ;# OUTP, OUTN, VDDD and CLK
    variable band_narrow_width 0.34   ;# VBC and the shields, which carry no current
    variable band_line_pitch   0.7    ;# second VSS rail to the CLK line
    variable band_latch_gap    0.45   ;# switch gate contact to the latch's VSS rail
    variable band_switch_gap   0.27   ;# diffusion gap inside a switch pair

    # Rail plan
    variable array_bottom     0.8    ;# block bottom to the unit fingers
    variable rail_pitch       0.7    ;# VBS to VSS
    variable vdda_offset      4.4    ;# low shield to VDDA
    variable rail_end_gap     0.3    ;# group line to the side of a group-end block

    # Kit devices that a switch may be, from the switch_device of the sizes,
    # each with its kind for draw::mosfet
    variable switch_devices {
        sky130_fd_pr__nfet_01v8     nfet
        sky130_fd_pr__nfet_01v8_lvt nfet_lvt
    }
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

# Sizes file of the sizing engine, or the one that DAC_SIZES names
proc draw::sizes_path {root} {
    if {[info exists ::env(DAC_SIZES)] && $::env(DAC_SIZES) ne ""} {
        return [file normalize $::env(DAC_SIZES)]
    }
    file join $root build size sizes.tcl
}

# GDS target of a cell, or the file that the environment variable names
proc draw::gds_path {root cell variable} {
    if {[info exists ::env($variable)] && $::env($variable) ne ""} {
        return [file normalize $::env($variable)]
    }
    file join $root build layout $cell.gds
}

# Sizes of the keys given as numbers, each a size in um on the 0.01 um grid
# and at least the kit's least length
proc draw::grid_sizes {config keys} {
    foreach key $keys {
        set text [dict get $config $key]
        if {![regexp {^[0-9]+(\.[0-9]+)?$} $text] || [scan $text %f value] != 1
                || abs($value * 100.0 - round($value * 100.0)) > 1e-6 || $value < 0.15} {
            error "$key must be a size in um on the 0.01 um grid, not '$text'"
        }
        dict set config $key [expr {round($value * 100.0) / 100.0}]
    }
    return $config
}

# The sizes that the rail plan reads, checked as the cell generators check
# them, for a generator that reads them only for its rails
proc draw::rail_sizes {config} {
    set text [dict get $config unit_series]
    if {![regexp {^[1-3]$} $text]} {
        error "unit_series must be an integer from 1 to 3, not '$text'"
    }
    grid_sizes $config {unit_l switch_w switch_l}
}

# Kind of draw::mosfet of the switch_device of the sizes
proc draw::switch_kind {config} {
    variable switch_devices
    set device [dict get $config switch_device]
    if {![dict exists $switch_devices $device]} {
        error "switch_device must be one of the kit devices [join [dict keys $switch_devices] { or }], not '$device'"
    }
    dict get $switch_devices $device
}

# Write a cell beside its GDS target and move it there, so that a failed
# run leaves no GDS
proc draw::write_gds {cell gds} {
    file mkdir [file dirname $gds]
    set partial "$gds.partial"
    file delete $partial
    load $cell
    gds write $partial
    if {![file exists $partial]} {
        error "magic wrote no GDS"
    }
    file rename -force $partial $gds
}

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

proc draw::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc draw::um {value} {
    return "[format %.3f [grid $value]]um"
}

proc draw::internal {value} {
    return [expr {round($value / 0.005)}]
}

proc draw::rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
               [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Width rounded up to the 0.01 um grid
proc draw::ceiling {value} {
    return [expr {ceil($value * 100.0 - 1e-6) / 100.0}]
}

# ----------------------------------------------------------------------------
# Vias, taps and pins
# ----------------------------------------------------------------------------

# Via 1 of 0.26 um; each metal overlaps it by 0.03 um along one axis
proc draw::via1 {x y {m1_axis h} {m2_axis v}} {
    set x    [grid $x]
    set y    [grid $y]
    set half 0.13
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    foreach {layer axis} [list metal1 $m1_axis metal2 $m2_axis] {
        if {$axis eq "h"} {
            rect $layer [expr {$x - $half - 0.03}] [expr {$y - $half}] \
                        [expr {$x + $half + 0.03}] [expr {$y + $half}]
        } else {
            rect $layer [expr {$x - $half}] [expr {$y - $half - 0.03}] \
                        [expr {$x + $half}] [expr {$y + $half + 0.03}]
        }
    }
}

# Via 2 of 0.28 um
proc draw::via2 {x y {m2_axis v}} {
    set x    [grid $x]
    set y    [grid $y]
    set half 0.14
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$m2_axis eq "h"} {
        rect metal2 [expr {$x - $half - 0.045}] [expr {$y - $half}] \
                    [expr {$x + $half + 0.045}] [expr {$y + $half}]
    } else {
        rect metal2 [expr {$x - $half}] [expr {$y - $half - 0.045}] \
                    [expr {$x + $half}] [expr {$y + $half + 0.045}]
    }
    rect metal3 [expr {$x - $half - 0.025}] [expr {$y - $half - 0.025}] \
                [expr {$x + $half + 0.025}] [expr {$y + $half + 0.025}]
}

# Via 3 of 0.32 um; metal 3 overlaps it by 0.03 um along x
proc draw::via3 {x y} {
    set x    [grid $x]
    set y    [grid $y]
    set half 0.16
    rect via3   [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal3 [expr {$x - $half - 0.03}] [expr {$y - $half}] [expr {$x + $half + 0.03}] [expr {$y + $half}]
    rect metal4 [expr {$x - $half - 0.01}] [expr {$y - $half - 0.01}] \
                [expr {$x + $half + 0.01}] [expr {$y + $half + 0.01}]
}

# Tap strip with metal 1 over its whole length, a P+ tap to the substrate or
# an N+ tap to the n-well. Magic drops a licon under an mcon painted on it,
# so the two alternate along the strip.
proc draw::tap_strip {x0 x1 y {type p}} {
    variable tap_half
    variable contact_size
    set diffusion [dict get {p psubdiff n nsubdiff} $type]
    set contact   [dict get {p psubdiffcont n nsubdiffcont} $type]
    set y0 [expr {$y - $tap_half}]
    set y1 [expr {$y + $tap_half}]
    rect $diffusion $x0 $y0 $x1 $y1
    rect locali     $x0 $y0 $x1 $y1
    rect metal1     $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]

    set x   [expr {$x0 + 0.12}]
    set end [expr {$x1 - 0.12}]
    while {$end - $x >= $contact_size} {
        set licon_end [expr {min($x + 1.0, $end)}]
        rect $contact $x $y0 $licon_end $y1
        set x [expr {$licon_end + $contact_size}]
        if {$x > $x1 - 0.06} {
            break
        }
        rect mcon $licon_end $y0 $x $y1
    }
}

# Contact stack from li up to metal 2, centred on x y
proc draw::li_via {x y} {
    variable contact_size
    set half [expr {$contact_size / 2.0}]
    rect locali [expr {$x - $half - 0.08}] [expr {$y - $half}] \
                [expr {$x + $half + 0.08}] [expr {$y + $half}]
    rect mcon   [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    via1 $x $y h v
}

proc draw::pin {name index layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
    if {$name eq "VSS"} {
        port use ground
    } elseif {$name in {VDDA VDDD}} {
        port use power
    } else {
        port use signal
    }
    port class [expr {[string match OUT* $name] ? "output" : "input"}]
}

# ----------------------------------------------------------------------------
# Devices from the kit generator
# ----------------------------------------------------------------------------

# One device from the kit generator, without guard ring, with one gate
# contact on the side given. Where gate_via is set, the gate contact carries
# the smallest metal 1 pad; else it ends in li. Every PMOS is the
# high-threshold device; nfet_lvt is the low-threshold NMOS, which Magic
# writes with its LVTN implant.
proc draw::mosfet {model w l side {gate_via 1} {fingers 1}} {
    set device [dict get {
        nfet     sky130_fd_pr__nfet_01v8
        nfet_lvt sky130_fd_pr__nfet_01v8_lvt
        pfet     sky130_fd_pr__pfet_01v8_hvt
    } $model]
    set parameters [dict create w $w l $l m 1 nf $fingers guard 0 \
                        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] \
                        viagate [expr {$gate_via ? 1 : 0}] viasrc 100 viadrn 100]

    kit_cell $device $parameters
}

# A cell from the kit generator. The kit's check clamps a size silently, so
# a change of the width or length is an error here.
proc draw::kit_cell {device parameters} {
    set full    [dict merge [sky130::${device}_defaults] $parameters]
    set checked [sky130::${device}_check $full]
    foreach key {w l} {
        set value [magic::spice2float [dict get $checked $key]]
        if {abs($value - [dict get $parameters $key]) > 1e-6} {
            error "the kit generator refuses $device $key = [dict get $parameters $key]"
        }
    }

    # The kit's drawing procedures read the box in internal units
    set saved [units]
    units internal
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    units {*}$saved
    return $cell
}

# Place a device so that its diffusion spans y0 to y0 + w, centred on x. A
# PMOS comes with its own n-well, which sets its outline. A device of
# several fingers has a contact between each two gates.
proc draw::place {cell name x y0 w l side {model nfet} {fingers 1}} {
    variable gate_extension
    variable gate_to_diff
    variable contact_half
    variable contact_offset
    variable diffusion_end
    variable well_side
    variable well_gate
    variable well_end

    set half [expr {($fingers * $l + 2 * ($fingers - 1) * $contact_offset) / 2.0 + $diffusion_end}]
    if {$model eq "pfet"} {
        set half   [expr {$half + $well_side}]
        set height [expr {$w + $well_gate + $well_end}]
        set bottom [expr {$side eq "top" ? $y0 - $well_end : $y0 - $well_gate}]
    } else {
        set height [expr {$w + $gate_extension + $gate_to_diff + $contact_half}]
        if {$side eq "top"} {
            set bottom [expr {$y0 - $gate_extension}]
        } else {
            set bottom [expr {$y0 - $gate_to_diff - $contact_half}]
        }
    }

    units microns
    box values 0 0 0 0
    getcell $cell child ll parent [format %.3f [expr {$x - $half}]] [format %.3f $bottom]
    identify $name

    # Outline check
    lassign [box values] bx0 by0 bx1 by1
    if {abs($bx0 - ($x - $half)) > 0.003 || abs($bx1 - ($x + $half)) > 0.003
            || abs($by0 - $bottom) > 0.003 || abs($by1 - ($bottom + $height)) > 0.003} {
        error "device $name: outline $bx0 $by0 $bx1 $by1 differs from the plan"
    }
}

# A kit device with its gate contact on top, turned a quarter clockwise, so
# that its length runs up the cell, with its diffusion centred on x and its
# gate spanning y0 to y0 + l. Its gate contact runs along its right side
# with a metal 1 pad at mid length.
proc draw::rotated {cell name x y0 w l} {
    variable diffusion_end
    variable gate_extension

    set left   [expr {$x - $w / 2.0 - $gate_extension}]
    set height [expr {$l + 2 * $diffusion_end}]
    set top    [expr {$y0 + $l + $diffusion_end}]
    units microns
    box values 0 0 0 0
    getcell $cell 90 child ll parent [format %.3f $left] [format %.3f $top]
    identify $name

    lassign [box values] bx0 by0 bx1 by1
    if {abs($bx0 - $left) > 0.003 || abs($by1 - $top) > 0.003
            || abs(($by1 - $by0) - $height) > 0.003} {
        error "device $name: outline $bx0 $by0 $bx1 $by1 differs from the plan"
    }
}

# ----------------------------------------------------------------------------
# Finger array
# ----------------------------------------------------------------------------

# Outline of a finger array of count fingers of width w from x0: the x of
# its right side, the cell's width with the bars' gate contact and its
# nitride cut right of the last finger, and the array's axis
proc draw::footprint {x0 count w} {
    variable diffusion_space
    variable poly_contact_gap
    variable contact_size
    variable npc_reach
    set x_right [expr {$x0 + $count * ($w + $diffusion_space) - $diffusion_space}]
    dict create \
        x_right $x_right \
        width   [ceiling [expr {$x_right + $poly_contact_gap + $contact_size + $npc_reach}]] \
        x_axis  [expr {($x0 + $x_right) / 2.0}]
}

# Heights of a finger array whose fingers start at y0: the poly bars, the
# fingers' top, each strap, the two tap strips and the bars' gate via
proc draw::array_heights {y0 l series straps} {
    variable diffusion_end
    variable poly_space
    variable strap_half
    variable strap_pitch
    variable diffusion_space
    variable tap_half
    variable poly_contact_gap
    variable contact_size

    set bars_y0 [expr {$y0 + $diffusion_end}]
    set bars_y1 [expr {$bars_y0 + $series * $l + ($series - 1) * $poly_space}]
    set y_top   [expr {$bars_y1 + $diffusion_end}]
    set y_strap {}
    set y [expr {$y_top + $strap_half + 0.07}]
    foreach strap $straps {
        dict set y_strap $strap $y
        set y [expr {$y + $strap_pitch}]
    }
    dict create bars_y0 $bars_y0 bars_y1 $bars_y1 y_top $y_top y_strap $y_strap \
        y_tap_top $y y_tap_bottom [expr {$y0 - $diffusion_space - $tap_half}] \
        y_pad [expr {$y0 - $poly_contact_gap - 1.5 * $contact_size}]
}

# Vertical diffusion fingers under shared horizontal poly bars. Finger k
# starts at x0 + k * (w + 0.27) and carries the label k of labels. The
# fingers' sources at the bottom join one VSS bar over a tap strip. Each
# label of straps gets a metal 1 drain strap above the fingers, the first
# one lowest, and a finger labelled dummy runs on in li to the top tap
# strip, so both its ends are on VSS. A finger labelled open ends in li on
# its drain contact, for the caller to wire. The bars are joined by a poly spine
# right of the last finger, which ends below the fingers in a poly contact
# with a via 1 under it. The bottom tap strip spans the fingers, and the top
# one spans tap_x0 to tap_x1. Type p draws P fingers with N taps, for the
# caller to set in an n-well whose bar and taps it ties to the supply.
proc draw::finger_array {x0 y0 w l series labels straps tap_x0 tap_x1 {type n}} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    set diffusion [dict get {n ndiffusion p pdiffusion} $type]
    set contact   [dict get {n ndcontact  p pdcontact}  $type]
    set tap       [dict get {n p p n} $type]
    foreach label $labels {
        if {$label ni {dummy open} && $label ni $straps} {
            error "finger label '$label' has no drain strap"
        }
    }

    set pitch   [expr {$w + $diffusion_space}]
    set count   [llength $labels]
    set x_right [expr {$x0 + ($count - 1) * $pitch + $w}]
    set heights [array_heights $y0 $l $series $straps]
    foreach key {bars_y0 bars_y1 y_top y_strap y_tap_top y_tap_bottom} {
        set $key [dict get $heights $key]
    }

    # The fingers have taps at their ends only, so their middles must lie
    # within the latch-up reach of the two tap strips
    set reach [expr {(($y_tap_top - $tap_half) - ($y_tap_bottom + $tap_half)) / 2.0}]
    if {$reach > $latchup_reach} {
        error [format "fingers of %.2f um leave %.2f um to the nearest tap, over the %.1f um allowed by the kit's latch-up rule" \
                   [expr {$y_top - $y0}] $reach $latchup_reach]
    }

    # ---- Fingers and contacts ----------------------------------------------

    set x_fingers {}
    set x_contacts {}
    for {set index 0} {$index < $count} {incr index} {
        set x  [expr {$x0 + $index * $pitch}]
        set c0 [expr {$x + $contact_inset}]
        set c1 [expr {$x + $w - $contact_inset}]
        lappend x_fingers $x
        lappend x_contacts [expr {$x + $w / 2.0}]
        rect $diffusion $x $y0 [expr {$x + $w}] $y_top
        rect $contact   $c0 [expr {$y0 + $contact_inset}] \
                        $c1 [expr {$y0 + $contact_inset + $contact_size}]
        rect $contact   $c0 [expr {$y_top - $contact_inset - $contact_size}] \
                        $c1 [expr {$y_top - $contact_inset}]
    }

    # ---- Bars, spine and gate contact ----------------------------------------

    set spine_x0 [expr {$x_right + $poly_to_diff}]
    set spine_x1 [expr {$spine_x0 + 0.15}]
    for {set index 0} {$index < $series} {incr index} {
        set bar_y0 [expr {$bars_y0 + $index * ($l + $poly_space)}]
        rect poly [expr {$x0 - $gate_extension}] $bar_y0 $spine_x1 [expr {$bar_y0 + $l}]
    }

    set pad_x0 [expr {$x_right + $poly_contact_gap}]
    set pad_x1 [expr {$pad_x0 + $contact_size}]
    set pad_y1 [expr {$y0 - $poly_contact_gap}]
    set pad_y0 [expr {$pad_y1 - $contact_size}]
    set pad_x  [expr {($pad_x0 + $pad_x1) / 2.0}]
    rect poly      $spine_x0 [expr {$pad_y0 - 0.08}] $spine_x1 $bars_y1
    rect poly      [expr {$pad_x0 - 0.05}] [expr {$pad_y0 - 0.08}] \
                   [expr {$pad_x1 + 0.05}] [expr {$pad_y1 + 0.08}]
    rect pc $pad_x0 $pad_y0 $pad_x1 $pad_y1

    # The mcon sits below the poly contact, not on it, for the same reason
    # as in a tap strip
    set via_y [expr {$pad_y0 - $contact_size / 2.0}]
    rect locali $pad_x0 [expr {$pad_y0 - $contact_size}] $pad_x1 [expr {$pad_y1 + $li_extension}]
    rect mcon   $pad_x0 [expr {$pad_y0 - $contact_size}] $pad_x1 $pad_y0
    via1 $pad_x $via_y v v

    # ---- Sources --------------------------------------------------------------

    # The li over the source contacts runs over the bar's edge, so that it
    # passes the outer contacts by 0.08 um. Its mcons lie between the fingers.
    tap_strip [expr {$x0 + $tap_inset}] [expr {$x_right - $tap_inset}] $y_tap_bottom $tap
    rect locali $x0 [expr {$y0 + $contact_inset - $li_extension}] \
                $x_right [expr {$y0 + $contact_inset + $contact_size + $li_extension}]
    foreach x [lrange $x_contacts 0 end-1] {
        set x [expr {$x + $pitch / 2.0}]
        rect mcon [expr {$x - $contact_size / 2.0}] [expr {$y0 + $contact_inset}] \
                  [expr {$x + $contact_size / 2.0}] [expr {$y0 + $contact_inset + $contact_size}]
    }
    set bar_bottom [expr {$y_tap_bottom - 0.115}]
    set bar_top    [expr {$y0 + $contact_inset + $contact_size + 0.03}]
    rect metal1 $x0 $bar_bottom $x_right $bar_top

    # ---- Drains -------------------------------------------------------------

    tap_strip $tap_x0 $tap_x1 $y_tap_top $tap
    foreach label $labels x $x_fingers centre $x_contacts {
        set column_y0 [expr {$y_top - $contact_inset - $contact_size - $li_extension}]
        if {$label eq "dummy"} {
            set column_y1 $y_tap_top
        } elseif {$label eq "open"} {
            set column_y1 [expr {$y_top - $contact_inset + $li_extension}]
        } else {
            set y         [dict get $y_strap $label]
            set column_y1 [expr {$y + $contact_size / 2.0}]
            rect mcon [expr {$centre - $contact_size / 2.0}] [expr {$y - $contact_size / 2.0}] \
                      [expr {$centre + $contact_size / 2.0}] [expr {$y + $contact_size / 2.0}]
        }
        rect locali [expr {$x + $contact_inset}] $column_y0 \
                    [expr {$x + $w - $contact_inset}] $column_y1
    }
    foreach strap $straps {
        set y [dict get $y_strap $strap]
        rect metal1 $x0 [expr {$y - $strap_half}] $x_right [expr {$y + $strap_half}]
    }

    return [dict create \
        x_right    $x_right \
        x_fingers  $x_contacts \
        y_top      $y_top \
        y_strap    $y_strap \
        y_tap_top  $y_tap_top \
        vss_bar    [list $x0 $bar_bottom $x_right $bar_top] \
        pad        [list $pad_x $via_y] \
        x_pad_edge [expr {$pad_x1 + $npc_reach}]]
}

# ----------------------------------------------------------------------------
# Latch and drivers
# ----------------------------------------------------------------------------

# Heights of the latch rows above the VSS rail at y0. From the bottom: the
# driver NMOS (row n1), the driver PMOS (p1), the VDDD rail, the input PMOS
# (p2), the input and pass NMOS (n2) with the CLK track over their gate
# contacts, and a second VSS rail. A PMOS's n-well reaches well_gate below
# its diffusion on the gate side, and must stay 0.34 um from N diffusion.
# Facing gate contacts of the two types keep 0.17 um between their licons.
proc draw::latch_plan {y0} {
    variable tap_half
    variable diffusion_space
    variable gate_to_diff
    variable well_gate
    variable pfet_gate_offset
    variable contact_size
    set row    0.42
    set n_to_p [expr {max($well_gate + 0.34, $gate_to_diff + $pfet_gate_offset + 2 * $contact_size)}]
    set gap    [expr {$tap_half + $diffusion_space}]

    # The driver PMOS may be wider than the other devices, and sets the
    # height of its row
    set driver_row $row
    foreach {device type w l} $::latch::devices {
        if {$device in {driver_p_p driver_n_p}} {
            set driver_row [expr {max($driver_row, $w)}]
        }
    }

    set n1    [expr {$y0 + $gap}]
    set p1    [expr {$n1 + $row + $n_to_p}]
    set vddd  [expr {$p1 + $driver_row + $gap}]
    set p2    [expr {$vddd + $gap}]
    set n2    [expr {$p2 + $row + $n_to_p}]
    set clk   [expr {$n2 + $row + $gate_to_diff}]
    set vss   [expr {$clk + 0.42}]
    dict create vss_low $y0 n1 $n1 p1 $p1 vddd $vddd p2 $p2 n2 $n2 clk $clk vss_high $vss \
        driver_gates [expr {($n1 + $row + $p1) / 2.0}] \
        input_gates  [expr {($p2 + $row + $n2) / 2.0}] \
        well [list [expr {$p1 - $well_gate}] [expr {$p2 + $row + $well_gate}]]
}

# Kind, width and length of a device of latch.tcl
proc draw::latch_size {device} {
    foreach {name type w l} $::latch::devices {
        if {$name eq $device} {
            return [list $type $w $l]
        }
    }
    error "latch.tcl has no device $device"
}

# Cell of a latch device with its gate contact on the side given, made once
# for each size and contact side
proc draw::latch_cell {device side gate_via} {
    variable latch_cells
    lassign [latch_size $device] type w l
    set key [list $type $w $l $side $gate_via]
    if {![info exists latch_cells] || ![dict exists $latch_cells $key]} {
        dict set latch_cells $key [mosfet $type $w $l $side $gate_via]
    }
    list [dict get $latch_cells $key] $type $w $l
}

# A latch device's centre to its diffusion contacts, and to its ends
proc draw::latch_contact {device} {
    variable contact_offset
    expr {[lindex [latch_size $device] 2] / 2.0 + $contact_offset}
}

proc draw::latch_extent {device} {
    variable diffusion_end
    expr {[lindex [latch_size $device] 2] / 2.0 + $diffusion_end}
}

# An offset along the half of latch_half that calls it, from its x_gn
# towards its x_gp
proc draw::along {offset} {
    upvar 1 x_gn x_gn sign sign
    expr {$x_gn + $sign * $offset}
}

# One latch with its drivers, as in latch.tcl. The drains of the drivers
# lie over the switch gates at x_gn and x_gp, and sign 1 builds the half
# whose GN lies left of GP. Returns the x of the line's metal 2 column, which
# the caller runs up to the top edge. The rails, the CLK track and the wells
# across the cell are the caller's.
proc draw::latch_half {plan x_gn x_gp sign {name ""}} {
    variable contact_offset
    variable diffusion_end
    variable diffusion_space
    variable strap_half
    variable contact_size
    variable gate_to_diff
    variable pfet_gate_offset
    dict with plan {}

    # Offsets across the half, from x_gn towards x_gp
    set span [expr {abs($x_gp - $x_gn)}]
    set at [dict create]
    dict set at driver_n_n [expr {-[latch_contact driver_n_n]}]
    dict set at driver_p_n [expr {$span + [latch_contact driver_p_n]}]
    dict set at driver_n_p [expr {-[latch_contact driver_n_p]}]
    dict set at driver_p_p [expr {$span + [latch_contact driver_p_p]}]
    set x_ln [expr {min(-2 * [latch_contact driver_n_n], -2 * [latch_contact driver_n_p]) - 0.41}]
    set x_lp [expr {max($span + 2 * [latch_contact driver_p_n], $span + 2 * [latch_contact driver_p_p]) + 0.41}]
    dict set at pass_n  [expr {$x_ln + [latch_contact pass_n]}]
    set x_line [expr {[dict get $at pass_n] + [latch_contact pass_n]}]
    dict set at input_n [expr {[dict get $at pass_n] + [latch_extent pass_n] + 0.35 + [latch_extent input_n]}]
    dict set at input_p [dict get $at input_n]
    dict set at pass_p  [expr {[dict get $at input_n] + [latch_extent input_n] + $diffusion_space + [latch_extent pass_p]}]
    set x_dn [expr {[dict get $at input_n] + [latch_contact input_n]}]
    set x_dp [expr {[dict get $at pass_p] + [latch_contact pass_p]}]
    set x_tap [expr {[dict get $at input_n] - [latch_contact input_n]}]
    set x_t_via [expr {[dict get $at input_n] - [latch_extent input_n] + 0.015}]

    # ---- Devices ------------------------------------------------------------

    foreach {device row side gate_via} [list \
            driver_n_n $n1 top    0 \
            driver_p_n $n1 top    0 \
            driver_n_p $p1 bottom 0 \
            driver_p_p $p1 bottom 0 \
            input_p    $p2 top    0 \
            input_n    $n2 bottom 0 \
            pass_n     $n2 top    1 \
            pass_p     $n2 top    1] {
        lassign [latch_cell $device $side $gate_via] cell type w l
        place $cell latch_${device}_[expr {$sign > 0 ? "l" : "r"}]_[format %.0f [expr {$x_gn * 1000}]]$name \
            [along [dict get $at $device]] $row $w $l $side $type
    }

    # Facing gate heads of one net are joined in poly, since apart they
    # would stand closer than the poly spacing
    foreach {n_device p_device y0_head y1_head} [list \
            driver_n_n driver_n_p [expr {$n1 + 0.42 + $gate_to_diff}] [expr {$p1 - $pfet_gate_offset}] \
            driver_p_n driver_p_p [expr {$n1 + 0.42 + $gate_to_diff}] [expr {$p1 - $pfet_gate_offset}] \
            input_p    input_n    [expr {$p2 + 0.42 + $pfet_gate_offset}] [expr {$n2 - $gate_to_diff}]] {
        set edges {}
        foreach device [list $n_device $p_device] {
            set head [expr {max([lindex [latch_size $device] 2] / 2.0, $contact_size / 2.0 + 0.08)}]
            lappend edges [expr {[dict get $at $device] - $head}] [expr {[dict get $at $device] + $head}]
        }
        lassign $edges n0 n1_edge p0 p1_edge
        rect poly [along [expr {max($n0, $p0)}]] $y0_head [along [expr {min($n1_edge, $p1_edge)}]] $y1_head
    }

    # ---- Drivers ------------------------------------------------------------

    # Sources down to the VSS rail and up to the VDDD rail
    foreach {device rail row} [list driver_n_n $vss_low $n1 driver_p_n $vss_low $n1] {
        set x [along [expr {[dict get $at $device] + ($device eq "driver_n_n" ? -1 : 1) * [latch_contact $device]}]]
        rect metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] [expr {$row + 0.1}]
    }
    foreach device {driver_n_p driver_p_p} {
        set x [along [expr {[dict get $at $device] + ($device eq "driver_n_p" ? -1 : 1) * [latch_contact $device]}]]
        rect metal1 [expr {$x - 0.115}] [expr {$p1 + 0.3}] [expr {$x + 0.115}] $vddd
    }

    # Drains on the switch gate columns
    foreach x [list $x_gn $x_gp] {
        via1 $x [expr {$n1 + 0.21}] v v
        via1 $x [expr {$p1 + 0.21}] v v
    }

    # Gate boxes of LN and LP in li, each with a stack up to its column
    set y0_box [expr {$n1 + 0.42 + $gate_to_diff - $contact_size / 2.0}]
    set y1_box [expr {$p1 - $pfet_gate_offset + $contact_size / 2.0}]
    foreach {x_via near_n near_p} [list $x_ln driver_n_n driver_n_p $x_lp driver_p_n driver_p_p] {
        set inner [expr {$x_via < 0 ? max([dict get $at $near_n] + 0.25, [dict get $at $near_p] + 0.165) \
                                    : min([dict get $at $near_n] - 0.25, [dict get $at $near_p] - 0.165)}]
        set outer [expr {$x_via + ($x_via < 0 ? -0.165 : 0.165)}]
        rect locali [along $inner] $y0_box [along $outer] $y1_box
        li_via [along $x_via] $driver_gates
    }

    # ---- Input inverter and pass transistors --------------------------------

    # Sources of the input inverter to the rails
    set x [along $x_tap]
    rect locali [expr {$x - 0.085}] [expr {$n2 + 0.3}] [expr {$x + 0.085}] $vss_high
    rect metal1 [expr {$x - 0.115}] $vddd [expr {$x + 0.115}] [expr {$p2 + 0.1}]

    # Gate box of the line, reached from the line's column by a metal 2 jog
    set gate_y0 [expr {$p2 + 0.42 + $pfet_gate_offset - $contact_size / 2.0}]
    set gate_y1 [expr {$n2 - $gate_to_diff + $contact_size / 2.0}]
    rect locali [along [expr {$x_t_via - 0.165}]] $gate_y0 [along [expr {[dict get $at input_n] + 0.165}]] $gate_y1
    li_via [along $x_t_via] $input_gates
    rect metal2 [along $x_line] [expr {$input_gates - 0.13}] [along $x_t_via] [expr {$input_gates + 0.13}]
    via1 [along $x_line] [expr {$n2 + 0.21}] v v
    rect metal2 [expr {[along $x_line] - 0.13}] $input_gates [expr {[along $x_line] + 0.13}] [expr {$n2 + 0.21}]

    # DN from the inverter's drains to the source of the pass transistor of LP
    via1 [along $x_dn] [expr {$n2 + 0.21}] v v
    via1 [along $x_dn] [expr {$p2 + 0.21}] v v
    rect metal2 [expr {[along $x_dn] - 0.13}] [expr {$p2 + 0.21}] [expr {[along $x_dn] + 0.13}] [expr {$n2 + 0.21}]
    set x_source [along [expr {[dict get $at pass_p] - [latch_contact pass_p]}]]
    rect metal1 [along $x_dn] $n2 $x_source [expr {$n2 + 0.42}]

    # LN and LP from the pass transistors down to the gate boxes
    via1 [along $x_ln] [expr {$n2 + 0.21}] v v
    rect metal2 [expr {[along $x_ln] - 0.13}] $driver_gates [expr {[along $x_ln] + 0.13}] [expr {$n2 + 0.21}]
    via1 [along $x_dp] [expr {$n2 + 0.21}] v v
    rect metal2 [expr {[along $x_dp] - 0.13}] $input_gates [expr {[along $x_dp] + 0.13}] [expr {$n2 + 0.21}]
    rect metal2 [along $x_dp] [expr {$input_gates - 0.13}] [along $x_lp] [expr {$input_gates + 0.13}]
    rect metal2 [expr {[along $x_lp] - 0.13}] $driver_gates [expr {[along $x_lp] + 0.13}] $input_gates

    return [along $x_line]
}

# ----------------------------------------------------------------------------
# Steering band
# ----------------------------------------------------------------------------

# Heights and offsets of one band of switch pairs with their latches, above
# the low shield line at y_low. The lines run from the bottom: a VSS shield,
# OUTP, VBC, OUTN and a VSS shield over the switch pairs, so that both
# outputs have the same neighbours, then VDDD and CLK over the latches.
proc draw::band_geometry {y_low switch_w switch_l} {
    variable gate_to_diff
    variable diffusion_end
    variable contact_offset
    variable band_pitch
    variable band_line_pitch
    variable band_latch_gap
    variable band_switch_gap

    set outp   [expr {$y_low + $band_pitch}]
    set vbc    [expr {$outp + $band_pitch}]
    set outn   [expr {$vbc + $band_pitch}]
    set high   [expr {$outn + $band_pitch}]
    set y0     [expr {$high - $switch_w / 2.0}]
    set gate   [expr {$y0 + $switch_w + $gate_to_diff}]
    set half   [expr {$switch_l / 2.0 + $diffusion_end}]
    set plan   [latch_plan [expr {$gate + $band_latch_gap}]]
    set clk    [expr {[dict get $plan vss_high] + $band_line_pitch}]
    dict create \
        shield_low $y_low  outp $outp  vbc $vbc  outn $outn  shield_high $high \
        switch_w   $switch_w  switch_l $switch_l \
        vddd_line  [dict get $plan vddd]  clk_line $clk \
        switch_y0  $y0  switch_y1 [expr {$y0 + $switch_w}]  switch_middle $high \
        switch_gate $gate  switch_half $half \
        switch_pad [expr {$switch_l / 2.0 + $contact_offset}] \
        spread     [expr {$half + $band_switch_gap / 2.0}] \
        plan       $plan
}

# One band across a cell of the width given: its lines, unless lines is 0,
# a switch pair at each riser of pairs (x, sign, suffix), the latch of each
# pair, the rails and the taps. sign 1 puts the pair's OUTN switch left of
# its OUTP switch, and switch_kind is the switches' kind of draw::mosfet,
# from draw::switch_kind. The common node of each pair is a metal 1 strap
# between the inner contacts at switch_middle, which the caller feeds.
# Returns the x of each pair's line column, which starts at the latch and
# which the caller runs on up, and the n-well and high-threshold implant
# boxes.
proc draw::band {geometry width side_in side_out x_spine supply_x pairs name switch_kind {lines 1}} {
    variable pad_half
    variable via_shift
    variable diffusion_space
    variable band_line_width
    variable band_narrow_width
    dict with geometry {}

    # ---- Lines ---------------------------------------------------------------

    # A band on the row's rails leaves its lines to draw::rail_lines
    if {$lines} {
        foreach {y thickness} [list \
                $shield_low  $band_narrow_width  $outp      $band_line_width \
                $vbc         $band_narrow_width  $outn      $band_line_width \
                $shield_high $band_narrow_width  $vddd_line $band_line_width \
                $clk_line    $band_line_width] {
            rect metal3 0 [expr {$y - $thickness / 2.0}] $width [expr {$y + $thickness / 2.0}]
        }
    }

    # ---- Switches -----------------------------------------------------------

    set switch [mosfet $switch_kind $switch_w $switch_l top]
    set gates {}
    set edges {}
    foreach {riser sign suffix} $pairs {
        set x_n [expr {$riser - $sign * $spread}]
        set x_p [expr {$riser + $sign * $spread}]
        place $switch switch_${suffix}N$name $x_n $switch_y0 $switch_w $switch_l top
        place $switch switch_${suffix}P$name $x_p $switch_y0 $switch_w $switch_l top
        lappend edges [expr {$riser - $spread - $switch_half}] [expr {$riser + $spread + $switch_half}]

        # Common node strap
        rect metal1 [expr {min($x_n, $x_p) + $switch_pad - $pad_half}] $switch_y0 \
                    [expr {max($x_n, $x_p) - $switch_pad + $pad_half}] $switch_y1

        # Outputs. The OUTN stub runs on down to OUTP, so that both outputs
        # pass VBC and the riser alike.
        foreach {x rail} [list \
                [expr {$x_n - $sign * $switch_pad}] $outn \
                [expr {$x_p + $sign * $switch_pad}] $outp] {
            via1 $x $switch_middle v v
            via2 $x $rail v
            rect metal2 [expr {$x - 0.13}] $outp [expr {$x + 0.13}] $switch_middle
        }

        # Gates up to the drivers of the latch
        foreach x [list $x_p $x_n] {
            set via_y [expr {$switch_gate + $via_shift}]
            via1 $x $via_y h h
            rect metal2 [expr {$x - 0.13}] [expr {$via_y - 0.13}] \
                        [expr {$x + 0.13}] [expr {[dict get $plan p1] + 0.21}]
        }
        lappend gates $x_n $x_p $sign
    }

    # Taps under the high shield beside the pairs and between them
    set edges [lsort -real $edges]
    set x0_tap $side_in
    foreach {left right} $edges {
        tap_strip $x0_tap [expr {$left - $diffusion_space}] $shield_high
        set x0_tap [expr {$right + $diffusion_space}]
    }
    tap_strip $x0_tap $side_out $shield_high

    # ---- Latches and drivers ------------------------------------------------

    set line_x {}
    foreach {x_n x_p sign} $gates {
        lappend line_x [latch_half $plan $x_n $x_p $sign $name]
    }
    dict with plan {}

    # Rails and the CLK track across the cell. The n-well and the high-
    # threshold implant run out to both sides, so that cells side by side
    # join them. One implant box covers both PMOS rows, whose own boxes
    # would stand 0.35 um apart.
    tap_strip $side_in $side_out $vss_low
    tap_strip $side_in $side_out $vss_high
    tap_strip [expr {$side_in + 0.1}] [expr {$side_out - 0.1}] $vddd n
    rect metal1 0 [expr {$clk - 0.115}] $width [expr {$clk + 0.115}]
    rect nwell  0 [lindex $well 0] $width [lindex $well 1]

    # VSS spine from the low shield up to the second rail
    foreach y [list $shield_low $shield_high] {
        via1 $x_spine $y h h
        via2 $x_spine $y h
    }
    foreach y [list $vss_low $vss_high] {
        via1 $x_spine $y h v
    }
    rect metal2 [expr {$x_spine - 0.13}] $shield_low [expr {$x_spine + 0.13}] $vss_high

    # CLK and VDDD up to their lines
    foreach x $supply_x {
        via1 $x $clk h v
        via2 $x $clk_line v
        rect metal2 [expr {$x - 0.13}] $clk [expr {$x + 0.13}] $clk_line
        via1 $x $vddd h v
        via2 $x $vddd v
    }

    # Implant hints that carry the taps' implants out to the cell sides
    set psdm {}
    foreach y [list $shield_high $vss_low $vss_high] {
        lappend psdm {*}[side_hints $y 0 $side_in $side_out $width]
    }
    set nsdm [side_hints $vddd 0 [expr {$side_in + 0.1}] [expr {$side_out - 0.1}] $width]

    dict create line_x $line_x n2 $n2 psdm $psdm nsdm $nsdm \
        hvtp [list 0 [expr {$p1 - 0.18}] $width [expr {$p2 + 0.6}]]
}

# Implant boxes from the cell sides to a tap strip at y that stops at x1
# and x2, so that the taps of cells side by side share one implant
proc draw::side_hints {y x0 x1 x2 x3} {
    variable tap_half
    variable implant_reach
    set y0 [expr {$y - $tap_half - $implant_reach}]
    set y1 [expr {$y + $tap_half + $implant_reach}]
    list $x0 $y0 $x1 $y1 $x2 $y0 $x3 $y1
}

# ----------------------------------------------------------------------------
# Rail plan
# ----------------------------------------------------------------------------

# Lines that the blocks of the row carry from side to side at the heights of
# dac_cell, so that neighbours join them by abutment. Each rail has its net,
# layer, centre and width; the heights follow the unit array and the
# switches of the sizes, and height is that of dac_cell. VBS and VBC are
# the lines of one group, which the global array and the loads do not carry.
proc draw::rail_plan {config} {
    variable array_bottom
    variable rail_pitch
    variable vdda_offset
    variable band_line_width
    variable band_narrow_width
    foreach key {unit_l unit_series switch_w switch_l} {
        set $key [dict get $config $key]
    }

    set heights [array_heights $array_bottom $unit_l $unit_series {A B}]
    set band    [band_geometry [dict get $heights y_tap_top] $switch_w $switch_l]
    set y_vbs   [dict get $heights y_pad]
    set line    $band_line_width
    set narrow  $band_narrow_width

    set rails [dict create]
    foreach {name net y width} [list \
            VBS         VBS   $y_vbs                                       $line   \
            VSS         VSS   [expr {$y_vbs + $rail_pitch}]                $line   \
            SHIELD_LOW  VSS   [dict get $band shield_low]                  $narrow \
            OUTP        OUTP  [dict get $band outp]                        $line   \
            VBC         VBC   [dict get $band vbc]                         $narrow \
            OUTN        OUTN  [dict get $band outn]                        $line   \
            SHIELD_HIGH VSS   [dict get $band shield_high]                 $narrow \
            VDDA        VDDA  [expr {[dict get $band shield_low] + $vdda_offset}] $line \
            VDDD        VDDD  [dict get $band vddd_line]                   $line   \
            CLK         CLK   [dict get $band clk_line]                    $line] {
        dict set rails $name [dict create net $net layer metal3 y $y width $width]
    }
    dict create rails $rails group {VBS VBC} \
        height [ceiling [expr {[dict get $band clk_line] + $line / 2.0 + 0.2}]]
}

# The rails of the plan that a block carries but does not group
proc draw::row_rails {plan} {
    set names {}
    dict for {name rail} [dict get $plan rails] {
        if {$name ni [dict get $plan group]} {
            lappend names $name
        }
    }
    return $names
}

# Paint the rails named across a block of the width given. Those listed in
# short stop rail_end_gap short of the right side, for a block at the end of
# a group. Returns the box of each rail, for its pin.
proc draw::rail_lines {plan names width {short {}}} {
    variable rail_end_gap
    set boxes [dict create]
    foreach name $names {
        set rail [dict get $plan rails $name]
        set half [expr {[dict get $rail width] / 2.0}]
        set x1   [expr {$name in $short ? $width - $rail_end_gap : $width}]
        set box  [list 0 [expr {[dict get $rail y] - $half}] $x1 [expr {[dict get $rail y] + $half}]]
        rect [dict get $rail layer] {*}$box
        dict set boxes $name $box
    }
    return $boxes
}

