# ============================================================================
# dac_cell.tcl    Layout generator of the 16-unit current cell
# ============================================================================

namespace eval dac_cell {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    set ::auto_path [linsert $::auto_path 0 $root]
    package require fieldsizer

    variable size_keys {units_a units_b unit_w unit_l unit_series cascode_w cascode_l
                        switch_w switch_l}
    variable footprint 8
    variable most_series 3

    # Slots from the bottom. Each group of four starts and ends with the
    # same half, so both halves share the centre and hold as many mirrored
    # units as upright ones.
    variable order {A B B A A B B A A B B A A B B A}

    # Slots that turn into dummies first when a half has fewer units
    variable dummy_order {
        A {15 0 12 3 11 4 8 7}
        B {14 1 13 2 10 5 9 6}
    }

    # ------------------------------------------------------------------------
    # Drawing rules, um
    # ------------------------------------------------------------------------
    variable edge_margin     0.16   ;# diffusion to cell side
    variable contact_offset  0.145  ;# gate edge to diffusion contact centre
    variable diffusion_end   0.29   ;# gate edge to diffusion end
    variable pad_half        0.115  ;# metal 1 on a diffusion contact
    variable gate_to_diff    0.275  ;# poly contact centre to diffusion
    variable gate_extension  0.13   ;# poly past diffusion
    variable contact_half    0.165  ;# poly past poly contact centre
    variable tap_half        0.085  ;# tap strip
    variable tap_to_gate     0.42   ;# tap centre to poly contact centre
    variable pair_gap        0.47   ;# diffusion gap inside a pair of units
    variable stack_gap       0.27   ;# diffusion gap between the devices of a unit
    variable riser_offset    0.3    ;# cascode drain contact to its riser
    variable switch_gap      0.27   ;# diffusion gap inside a switch pair
    variable strap_half      0.1    ;# drain strap of a unit
    variable line_width      0.4    ;# metal 3 lines
    variable narrow_width    0.34   ;# VBC and the shields, which carry no current
    variable narrow_pitch    0.67   ;# output line to VBC or a shield
    variable metal_space     0.14   ;# metal 1 and metal 2
    variable poly_space      0.21
    variable tap_space       0.27   ;# diffusion to tap
    variable via_shift       0.015  ;# gate via off the diffusion side
    variable top_margin      0.2
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

proc dac_cell::settings {} {
    variable size_keys
    variable footprint
    variable most_series
    variable root

    # Sizes file of the sizing engine
    if {[info exists ::env(DAC_SIZES)] && $::env(DAC_SIZES) ne ""} {
        set path [file normalize $::env(DAC_SIZES)]
    } else {
        set path [file join $root build size sizes.tcl]
    }
    set config [fieldsizer::read_sizes $path $size_keys]

    # Environment overrides
    set names {
        units_a      DAC_UNITS_A        units_b    DAC_UNITS_B
        unit_w       DAC_UNIT_W         unit_l     DAC_UNIT_L
        unit_series  DAC_UNIT_SERIES
        cascode_w    DAC_CASCODE_W      cascode_l  DAC_CASCODE_L
        switch_w     DAC_SWITCH_W       switch_l   DAC_SWITCH_L
    }
    foreach {key variable} $names {
        if {[info exists ::env($variable)]} {
            dict set config $key [string trim $::env($variable)]
        }
    }

    # Numbers are read with scan, so that a leading zero is not octal
    foreach key {units_a units_b} {
        set text [dict get $config $key]
        if {![regexp {^[0-9]+$} $text] || [scan $text %d count] != 1
                || $count < 1 || $count > $footprint} {
            error "$key must be an integer from 1 to $footprint, not '$text'"
        }
        dict set config $key $count
    }
    set text [dict get $config unit_series]
    if {![regexp {^[0-9]+$} $text] || [scan $text %d count] != 1
            || $count < 1 || $count > $most_series} {
        error "unit_series must be an integer from 1 to $most_series, not '$text'"
    }
    dict set config unit_series $count

    # Sizes on a 0.01 um grid keep centred devices on the 0.005 um grid
    foreach {key least} {
        unit_w     0.42    unit_l     0.15
        cascode_w  0.42    cascode_l  0.15
        switch_w   0.42    switch_l   0.15
    } {
        set text [dict get $config $key]
        if {![regexp {^[0-9]+(\.[0-9]+)?$} $text] || [scan $text %f value] != 1} {
            error "$key must be a size in um, not '$text'"
        }
        set hundredths [expr {round($value * 100.0)}]
        if {abs($value * 100.0 - $hundredths) > 1e-6} {
            error "$key must be a multiple of 0.01 um, not '$text'"
        }
        if {$hundredths < round($least * 100)} {
            error "$key must be at least $least um, not '$text'"
        }
        dict set config $key [expr {$hundredths / 100.0}]
    }
    if {[dict get $config unit_l] < 2.0} {
        error "unit_l must be at least 2 um to leave room for the drain and gate columns"
    }

    if {[info exists ::env(DAC_GDS)] && $::env(DAC_GDS) ne ""} {
        dict set config gds [file normalize $::env(DAC_GDS)]
    } else {
        dict set config gds [file join $root build layout dac_cell.gds]
    }
    return $config
}

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

proc dac_cell::grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc dac_cell::um {value} {
    return "[format %.3f [grid $value]]um"
}

proc dac_cell::internal {value} {
    return [expr {round($value / 0.005)}]
}

proc dac_cell::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Via 1 of 0.26 um; each metal overlaps it by 0.03 um along one axis
proc dac_cell::via1 {x y {m1_axis h} {m2_axis v}} {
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
proc dac_cell::via2 {x y {m2_axis v}} {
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

# Substrate tap strip with metal 1 over its whole length
proc dac_cell::tap_strip {x0 x1 y} {
    variable tap_half
    set y0 [expr {$y - $tap_half}]
    set y1 [expr {$y + $tap_half}]
    rect psubdiff      $x0                   $y0 $x1                   $y1
    rect psubdiffcont  [expr {$x0 + 0.12}]   $y0 [expr {$x1 - 0.12}]   $y1
    rect locali        $x0                   $y0 $x1                   $y1
    rect mcon          [expr {$x0 + 0.18}]   $y0 [expr {$x1 - 0.18}]   $y1
    rect metal1        $x0 [expr {$y - 0.115}] $x1 [expr {$y + 0.115}]
}

proc dac_cell::pin {name index layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
    port use [expr {$name eq "VSS" ? "ground" : "signal"}]
    port class [expr {[string match OUT* $name] ? "output" : "input"}]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# One nfet_01v8 from the kit generator, without guard ring, with one gate
# contact on the side given and the smallest metal pad on that contact.
proc dac_cell::nfet {w l side} {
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
proc dac_cell::place {cell name x y0 w l side} {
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
# Cell
# ----------------------------------------------------------------------------

proc dac_cell::draw {config} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    dict with config {}
    set unit_half [expr {$unit_l / 2.0}]

    # Dummies
    set dummies {}
    foreach {half units} [list A $units_a B $units_b] {
        lappend dummies {*}[lrange [dict get $dummy_order $half] 0 \
                                [expr {$footprint - $units - 1}]]
    }

    # Outline. A unit is a row of devices in series along x, which grows
    # the cell in x.
    set device_span [expr {$unit_l + 2 * $diffusion_end}]
    set unit_span   [expr {$unit_series * $device_span + ($unit_series - 1) * $stack_gap}]
    set width       [expr {ceil(($unit_span + 2 * $edge_margin) * 100.0 - 1e-6) / 100.0}]
    set x_centre    [expr {$width / 2.0}]
    set pitch       [expr {2 * ($tap_to_gate + $gate_to_diff + $unit_w) + $pair_gap}]
    set first_tap   0.115

    # Device centres of a unit from the drain end, the top device first
    set x_devices {}
    for {set index 0} {$index < $unit_series} {incr index} {
        lappend x_devices [expr {$x_centre + ($index - ($unit_series - 1) / 2.0)
                                            * ($device_span + $stack_gap)}]
    }
    set x_top    [lindex $x_devices 0]
    set x_bottom [lindex $x_devices end]

    # Columns. Both drain columns lie over the top device, so the drain
    # strap stops before its inner contact.
    set x_drain  [expr {$x_top - $unit_half - $contact_offset}]
    set x_source [expr {$x_bottom + $unit_half + $contact_offset}]
    set x_sa     $x_drain
    set x_sb     [expr {$x_top + $unit_half - 0.45}]

    cellname create dac_cell
    load dac_cell
    units microns

    set unit_up   [nfet $unit_w $unit_l top]
    set unit_down [nfet $unit_w $unit_l bottom]

    # ---- Unit sources -------------------------------------------------------

    set drains    {A {} B {} dummy {}}
    set diff_rows {}
    set gate_vias {}
    for {set slot 0} {$slot < 2 * $footprint} {incr slot} {
        set tap [expr {$first_tap + ($slot / 2) * $pitch}]
        if {$slot % 2 == 0} {
            set side   bottom
            set gate_y [expr {$tap + $tap_to_gate}]
            set y0     [expr {$gate_y + $gate_to_diff}]
            set near   $tap
        } else {
            set side   top
            set y0     [expr {$tap + $tap_to_gate + $gate_to_diff + $unit_w + $pair_gap}]
            set gate_y [expr {$y0 + $unit_w + $gate_to_diff}]
            set near   [expr {$tap + $pitch}]
        }
        set y1 [expr {$y0 + $unit_w}]
        lappend diff_rows $y0 $y1

        set half [lindex $order $slot]
        set name "unit_${half}_$slot"
        if {$slot in $dummies} {
            set half dummy
            set name "dummy_$slot"
        }
        set index 0
        foreach x $x_devices {
            place [expr {$side eq "top" ? $unit_up : $unit_down}] ${name}_[incr index] \
                  $x $y0 $unit_w $unit_l $side
        }

        # Drain strap along the top device's channel, the same on every
        # unit. It is kept narrow because it couples the drain to the gate
        # below.
        set middle [expr {($y0 + $y1) / 2.0}]
        rect metal1 $x_drain [expr {$middle - $strap_half}] $x_sb [expr {$middle + $strap_half}]
        dict lappend drains $half $middle

        # Inner straps, each from one device's source contact to the next
        # one's drain contact. A dummy's run on to its tap.
        foreach x [lrange $x_devices 0 end-1] next [lrange $x_devices 1 end] {
            set strap_y0 $y0
            set strap_y1 $y1
            if {$half eq "dummy"} {
                set strap_y0 [expr {min($near, $y0)}]
                set strap_y1 [expr {max($near, $y1)}]
            }
            rect metal1 [expr {$x + $unit_half + $contact_offset - $pad_half}] $strap_y0 \
                        [expr {$next - $unit_half - $contact_offset + $pad_half}] $strap_y1
        }

        # Each gate to VBS, or every terminal of a dummy to its tap. A
        # dummy's drain strap goes to the tap at the top device's centre,
        # because the top tap stops short of the drain column.
        foreach x $x_devices {
            if {$half eq "dummy"} {
                set end [expr {$x == $x_top ? $middle : $gate_y}]
                rect metal1 [expr {$x - 0.145}] [expr {min($near, $end)}] \
                            [expr {$x + 0.145}] [expr {max($near, $end)}]
            } else {
                set via_y [expr {$gate_y + ($near < $gate_y ? -0.01 : 0.01)}]
                via1 $x $via_y h v
                lappend gate_vias $via_y
            }
        }
    }

    # Tap strips below the top one, and the source spine
    set top_tap [expr {$first_tap + $footprint * $pitch}]
    for {set pair 0} {$pair < $footprint} {incr pair} {
        tap_strip 0 $width [expr {$first_tap + $pair * $pitch}]
    }
    rect metal1 [expr {$x_source - $pad_half}] $first_tap \
                [expr {$x_source + $pad_half}] $top_tap

    # Drain columns up to the cascodes, which sit beside the top tap as
    # close to the top unit gates as poly spacing allows
    set cascode_y0     [expr {$top_tap - $tap_to_gate + $contact_half + $poly_space + $gate_extension}]
    set cascode_y1     [expr {$cascode_y0 + $cascode_w}]
    set cascode_middle [expr {($cascode_y0 + $cascode_y1) / 2.0}]
    set cascode_gate   [expr {$cascode_y1 + $gate_to_diff}]
    foreach {half x} [list A $x_sa B $x_sb] {
        foreach y [dict get $drains $half] {
            via1 $x $y v v
        }
        set lowest [tcl::mathfunc::min {*}[dict get $drains $half]]
        rect metal2 [expr {$x - 0.13}] $lowest [expr {$x + 0.13}] $cascode_middle
    }

    # ---- Rails and rows -----------------------------------------------------

    # VBC runs between OUTP and OUTN, and a VSS shield runs outside each
    # output, so that both outputs have the same neighbours. The low shield
    # lies over the top tap and hides the unit gates and drain columns from
    # OUTP; the top one lies over the switch pairs and hides their gates
    # from OUTN.
    set y_shield_low $top_tap
    set y_outp       [expr {$y_shield_low + $narrow_pitch}]
    set y_vbc        [expr {$y_outp + $narrow_pitch}]
    set y_outn       [expr {$y_vbc + $narrow_pitch}]
    set y_shield_top [expr {$y_outn + $narrow_pitch}]

    set switch_y0     [expr {$y_shield_top - $switch_w / 2.0}]
    set switch_y1     [expr {$switch_y0 + $switch_w}]
    set switch_middle [expr {($switch_y0 + $switch_y1) / 2.0}]
    set switch_gate   [expr {$switch_y1 + $gate_to_diff}]
    set switch_half   [expr {$switch_l / 2.0 + $diffusion_end}]
    set switch_pad    [expr {$switch_l / 2.0 + $contact_offset}]
    set spread        [expr {$switch_half + $switch_gap / 2.0}]
    set height [expr {ceil(($switch_gate + $contact_half + $top_margin) * 100.0 - 1e-6) / 100.0}]

    # ---- Cascodes -----------------------------------------------------------

    # Each riser is placed so that the OUTN stub beside it clears the
    # cascode's gate via
    set cascode_half [expr {$cascode_l / 2.0 + $contact_offset}]
    set x_cascode_a  [expr {$x_sa + $cascode_half}]
    set x_cascode_b  [expr {$x_sb - $cascode_half}]
    set x_xa         [expr {$x_cascode_a + $cascode_half}]
    set x_xb         [expr {$x_cascode_b - $cascode_half}]
    set stub_offset  [expr {0.16 + $metal_space + 0.13 + $switch_pad + $spread}]
    set x_riser_a    [expr {max($x_xa + $riser_offset, $x_cascode_a + $stub_offset)}]
    set x_riser_b    [expr {min($x_xb - $riser_offset, $x_cascode_b - $stub_offset)}]

    # The cascodes and switch pairs of both halves must fit between the
    # drain columns, with the top tap between the risers under the dummy
    # column at the centre
    set pair_a_left  [expr {$x_riser_a - $spread - $switch_half}]
    set pair_a_right [expr {$x_riser_a + $spread + $switch_half}]
    set pair_b_left  [expr {$x_riser_b - $spread - $switch_half}]
    set pair_b_right [expr {$x_riser_b + $spread + $switch_half}]
    set tap_left     [expr {$x_riser_a + $pad_half + $metal_space}]
    set tap_right    [expr {$x_riser_b - $pad_half - $metal_space}]
    if {$pair_a_left < $edge_margin || $pair_b_right > $width - $edge_margin
            || $pair_a_right + $tap_space > $pair_b_left
            || $tap_left > $x_top - 0.5 || $tap_right < $x_top + 0.5} {
        error "the cascodes and switches do not fit beside units of L = $unit_l um"
    }
    tap_strip $tap_left $tap_right $top_tap

    # Past cascode B the top tap runs on over the lower devices of a stack,
    # for the gates and inner straps of the top dummy
    if {$unit_series > 1} {
        tap_strip [expr {$x_sb + $diffusion_end - $contact_offset + $tap_space}] $width $top_tap
    }

    # Taps under the top shield beside the pairs
    set shield_taps [list 0 [expr {$pair_a_left - $tap_space}] \
                          [expr {$pair_b_right + $tap_space}] $width]
    if {$pair_b_left - $pair_a_right > 2 * $tap_space + 0.5} {
        lappend shield_taps [expr {$pair_a_right + $tap_space}] [expr {$pair_b_left - $tap_space}]
    }
    foreach {x0 x1} $shield_taps {
        tap_strip $x0 $x1 $y_shield_top
    }

    set cascode [nfet $cascode_w $cascode_l top]
    place $cascode cascode_A $x_cascode_a $cascode_y0 $cascode_w $cascode_l top
    place $cascode cascode_B $x_cascode_b $cascode_y0 $cascode_w $cascode_l top

    foreach {x column x_drain_pad riser} [list \
            $x_cascode_a $x_sa $x_xa $x_riser_a \
            $x_cascode_b $x_sb $x_xb $x_riser_b] {
        via1 $column $cascode_middle v v
        set via_y [expr {$cascode_gate + $via_shift}]
        via1 $x $via_y h h
        via2 $x $y_vbc v
        rect metal2 [expr {$x - 0.13}] [expr {min($via_y, $y_vbc)}] \
                    [expr {$x + 0.13}] [expr {max($via_y, $y_vbc)}]
        rect metal1 [expr {min($x_drain_pad, $riser) - $pad_half}] $cascode_y0 \
                    [expr {max($x_drain_pad, $riser) + $pad_half}] $cascode_y1
    }

    # ---- Switches -----------------------------------------------------------

    set switch [nfet $switch_w $switch_l top]
    set gate_lines {}
    foreach {half riser sign outp_gate outn_gate} [list \
            A $x_riser_a  1 GAP GAN \
            B $x_riser_b -1 GBP GBN] {
        set x_n [expr {$riser - $sign * $spread}]
        set x_p [expr {$riser + $sign * $spread}]
        place $switch switch_${half}N $x_n $switch_y0 $switch_w $switch_l top
        place $switch switch_${half}P $x_p $switch_y0 $switch_w $switch_l top

        # Common node strap and riser from the cascode drain
        rect metal1 [expr {min($x_n, $x_p) + $switch_pad - $pad_half}] $switch_y0 \
                    [expr {max($x_n, $x_p) - $switch_pad + $pad_half}] $switch_y1
        rect metal1 [expr {$riser - $pad_half}] $cascode_y0 \
                    [expr {$riser + $pad_half}] $switch_y1

        # Outputs. The OUTN stub runs on down to OUTP, so that both outputs
        # pass VBC and the riser alike.
        foreach {x rail} [list \
                [expr {$x_n - $sign * $switch_pad}] $y_outn \
                [expr {$x_p + $sign * $switch_pad}] $y_outp] {
            via1 $x $switch_middle v v
            via2 $x $rail v
            rect metal2 [expr {$x - 0.13}] $y_outp [expr {$x + 0.13}] $switch_middle
        }

        # Gate lines from the top side
        foreach {x name} [list $x_p $outp_gate $x_n $outn_gate] {
            set via_y [expr {$switch_gate + $via_shift}]
            via1 $x $via_y h h
            rect metal2 [expr {$x - 0.16}] [expr {$via_y - 0.13}] [expr {$x + 0.16}] $height
            lappend gate_lines $name $x
        }
    }

    # ---- Bias and supply lines ----------------------------------------------

    set y_vss [expr {$first_tap + ($footprint / 2) * $pitch}]
    set y_vbs [expr {$y_vss - $pitch / 2.0}]

    set strap_low  [expr {min($y_vbs, [tcl::mathfunc::min {*}$gate_vias]) - 0.16}]
    set strap_high [expr {max($y_vbs, [tcl::mathfunc::max {*}$gate_vias]) + 0.16}]
    foreach x $x_devices {
        rect metal2 [expr {$x - 0.13}] $strap_low [expr {$x + 0.13}] $strap_high
        via2 $x $y_vbs v
    }

    foreach x [list [expr {($x_sa + $x_top) / 2.0}] [expr {($x_top + $x_sb) / 2.0}]] {
        via1 $x $y_vss h h
        via2 $x $y_vss h
    }

    # Shields to the source spine and to the tap beside it
    foreach y [list $y_shield_low $y_shield_top] {
        via1 $x_source $y h h
        via2 $x_source $y h
    }

    # Lines as centre and half width
    set lines [dict create \
        OUTP [list $y_outp [expr {$line_width / 2.0}]] \
        OUTN [list $y_outn [expr {$line_width / 2.0}]] \
        VBS  [list $y_vbs  [expr {$line_width / 2.0}]] \
        VBC  [list $y_vbc  [expr {$narrow_width / 2.0}]] \
        VSS  [list $y_vss  [expr {$line_width / 2.0}]]]
    set shields [list \
        [list $y_shield_low [expr {$narrow_width / 2.0}]] \
        [list $y_shield_top [expr {$narrow_width / 2.0}]]]
    foreach line [list {*}[dict values $lines] {*}$shields] {
        lassign $line y half
        rect metal3 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }

    # ---- Ports --------------------------------------------------------------

    set index 0
    foreach name {OUTP OUTN GAP GAN GBP GBN VBS VBC VSS} {
        incr index
        if {[dict exists $gate_lines $name]} {
            set x [dict get $gate_lines $name]
            pin $name $index metal2 [expr {$x - 0.16}] [expr {$height - 0.32}] \
                                    [expr {$x + 0.16}] $height
        } else {
            lassign [dict get $lines $name] y half
            pin $name $index metal3 0 [expr {$y - $half}] $width [expr {$y + $half}]
        }
    }

    # ---- Implant and outline ------------------------------------------------

    # The N+ implant of each pair of unit rows is run out to both sides,
    # and across the gaps between the devices of a stack. Otherwise the
    # implants of two cells side by side, or of two devices, stay apart by
    # less than the 0.38 um that the kit's deck allows.
    set edges [list 0]
    foreach x $x_devices {
        lappend edges [internal [expr {$x - $unit_half - $diffusion_end + 0.125}]] \
                      [internal [expr {$x + $unit_half + $diffusion_end - 0.125}]]
    }
    lappend edges [internal $width]
    set hints {}
    foreach {y0 - - y1} $diff_rows {
        set bottom [internal [expr {$y0 - 0.125}]]
        set top    [internal [expr {$y1 + 0.125}]]
        foreach {x_left x_right} $edges {
            lappend hints $x_left $bottom $x_right $top
        }
    }

    units internal
    property MASKHINTS_NSDM $hints
    property FIXED_BBOX "0 0 [internal $width] [internal $height]"
    units microns
    return [list $width $height]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc dac_cell::main {} {
    set config [settings]
    lassign [draw $config] width height

    # Write beside the target and move, so that a failed run leaves no GDS
    set gds [dict get $config gds]
    file mkdir [file dirname $gds]
    set partial "$gds.partial"
    file delete $partial
    load dac_cell
    gds write $partial
    if {![file exists $partial]} {
        error "magic wrote no GDS"
    }
    file rename -force $partial $gds

    set series [dict get $config unit_series]
    puts [format "dac_cell: %.2f x %.2f um, %d + %d units of %s, %s" \
              $width $height [dict get $config units_a] [dict get $config units_b] \
              [expr {$series == 1 ? "one device" : "$series devices in series"}] $gds]
}

if {[catch {dac_cell::main} message]} {
    puts stderr "dac_cell: $message"
    exit 1
}
exit 0
