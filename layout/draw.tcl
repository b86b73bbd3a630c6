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
    variable latchup_reach    14.9   ;# diffusion to p-tap, 0.1 um inside rule LU.2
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
    box values [um $x0] [um $y0] [um $x1] [um $y1]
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

# Substrate tap strip with metal 1 over its whole length. Magic drops a
# licon under an mcon painted on it, so the two alternate along the strip.
proc draw::tap_strip {x0 x1 y} {
    variable tap_half
    variable contact_size
    set y0 [expr {$y - $tap_half}]
    set y1 [expr {$y + $tap_half}]
    rect psubdiff $x0 $y0 $x1 $y1
    rect locali   $x0 $y0 $x1 $y1
    rect metal1   $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]

    set x   [expr {$x0 + 0.12}]
    set end [expr {$x1 - 0.12}]
    while {$end - $x >= $contact_size} {
        set licon_end [expr {min($x + 1.0, $end)}]
        rect psubdiffcont $x $y0 $licon_end $y1
        set x [expr {$licon_end + $contact_size}]
        if {$x > $x1 - 0.06} {
            break
        }
        rect mcon $licon_end $y0 $x $y1
    }
}

proc draw::pin {name index layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
    port use [expr {$name eq "VSS" ? "ground" : "signal"}]
    port class [expr {[string match OUT* $name] ? "output" : "input"}]
}

# ----------------------------------------------------------------------------
# Devices from the kit generator
# ----------------------------------------------------------------------------

# One nfet_01v8 from the kit generator, without guard ring, with one gate
# contact on the side given and the smallest metal pad on that contact.
proc draw::nfet {w l side} {
    set parameters [dict create w $w l $l m 1 nf 1 guard 0 \
                        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] \
                        viagate 1 viasrc 100 viadrn 100]

    # The kit's check clamps a size silently, so a change is an error here
    set full    [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] $parameters]
    set checked [sky130::sky130_fd_pr__nfet_01v8_check $full]
    foreach key {w l} {
        if {abs([dict get $checked $key] - [dict get $parameters $key]) > 1e-6} {
            error "the kit generator refuses nfet_01v8 $key = [dict get $parameters $key]"
        }
    }

    # The kit's drawing procedures read the box in internal units
    set saved [units]
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}$parameters]
    units {*}$saved
    return $cell
}

# Place a device so that its diffusion spans y0 to y0 + w, centred on x
proc draw::place {cell name x y0 w l side} {
    variable gate_extension
    variable gate_to_diff
    variable contact_half
    variable diffusion_end

    set height [expr {$w + $gate_extension + $gate_to_diff + $contact_half}]
    if {$side eq "top"} {
        set bottom [expr {$y0 - $gate_extension}]
    } else {
        set bottom [expr {$y0 - $gate_to_diff - $contact_half}]
    }
    set half [expr {$l / 2.0 + $diffusion_end}]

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

# ----------------------------------------------------------------------------
# Finger array
# ----------------------------------------------------------------------------

# Vertical diffusion fingers under shared horizontal poly bars. Finger k
# starts at x0 + k * (w + 0.27) and carries the label k of labels. The
# fingers' sources at the bottom join one VSS bar over a tap strip. Each
# label of straps gets a metal 1 drain strap above the fingers, the first
# one lowest, and a finger labelled dummy runs on in li to the top tap
# strip, so both its ends are on VSS. The bars are joined by a poly spine
# right of the last finger, which ends below the fingers in a poly contact
# with a via 1 under it. The bottom tap strip spans the fingers, and the top
# one spans tap_x0 to tap_x1.
proc draw::finger_array {x0 y0 w l series labels straps tap_x0 tap_x1} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    foreach label $labels {
        if {$label ne "dummy" && $label ni $straps} {
            error "finger label '$label' has no drain strap"
        }
    }

    set pitch   [expr {$w + $diffusion_space}]
    set count   [llength $labels]
    set x_right [expr {$x0 + ($count - 1) * $pitch + $w}]
    set bars_y0 [expr {$y0 + $diffusion_end}]
    set bars_y1 [expr {$bars_y0 + $series * $l + ($series - 1) * $poly_space}]
    set y_top   [expr {$bars_y1 + $diffusion_end}]

    # Strap and tap heights
    set y_strap {}
    set y [expr {$y_top + $strap_half + 0.07}]
    foreach strap $straps {
        dict set y_strap $strap $y
        set y [expr {$y + $strap_pitch}]
    }
    set y_tap_top    $y
    set y_tap_bottom [expr {$y0 - $diffusion_space - $tap_half}]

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
        rect ndiffusion $x $y0 [expr {$x + $w}] $y_top
        rect ndcontact  $c0 [expr {$y0 + $contact_inset}] \
                        $c1 [expr {$y0 + $contact_inset + $contact_size}]
        rect ndcontact  $c0 [expr {$y_top - $contact_inset - $contact_size}] \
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
    tap_strip [expr {$x0 + $tap_inset}] [expr {$x_right - $tap_inset}] $y_tap_bottom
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

    tap_strip $tap_x0 $tap_x1 $y_tap_top
    foreach label $labels x $x_fingers centre $x_contacts {
        set column_y0 [expr {$y_top - $contact_inset - $contact_size - $li_extension}]
        if {$label eq "dummy"} {
            set column_y1 $y_tap_top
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
        y_top      $y_top \
        y_strap    $y_strap \
        y_tap_top  $y_tap_top \
        vss_bar    [list $x0 $bar_bottom $x_right $bar_top] \
        pad        [list $pad_x $via_y] \
        x_pad_edge [expr {$pad_x1 + $npc_reach}]]
}
