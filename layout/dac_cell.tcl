# ============================================================================
# dac_cell.tcl    Layout generator of the 16-unit current cell
# ============================================================================

namespace eval dac_cell {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    set ::auto_path [linsert $::auto_path 0 $root]
    package require fieldsizer

    variable size_keys {units_a units_b unit_w unit_l unit_series cascode_w cascode_l
                        switch_w switch_l switch_device}
    variable footprint 8
    variable most_series 3

    # Unit slots from the left, ABBA in every group of four, so the order is
    # symmetric about the cell's centre and both halves have their centroid
    # there.
    variable order {A B B A A B B A A B B A A B B A}

    # Slots that turn into dummies first when a half has fewer units
    variable dummy_order {
        A {15 0 12 3 11 4 8 7}
        B {14 1 13 2 10 5 9 6}
    }

    # ------------------------------------------------------------------------
    # Floor plan, um
    # ------------------------------------------------------------------------
    variable left_margin     0.13   ;# first finger to cell side
    variable side_inset      0.135  ;# tap strip to cell side
    variable column_offset   4.8    ;# cell axis to the cascode source columns
    variable riser_offset    0.3    ;# cascode drain contact to its riser
    variable metal_space     0.14   ;# metal 1 and metal 2
    variable supply_offset   0.7    ;# cell axis to the via stacks of CLK and VDDD

    # Cells that one run draws, each with the rails that stop short of its
    # right side. The group-end cell sits left of the seam between two
    # groups, so that VBS and VBC of the two groups stay apart.
    variable variants {
        dac_cell     {}
        dac_cell_end {VBS VBC}
    }
}

source [file join $dac_cell::root layout draw.tcl]
source [file join $dac_cell::root design synapse_dac latch.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

proc dac_cell::settings {} {
    variable size_keys
    variable footprint
    variable most_series
    variable root

    set config [fieldsizer::read_sizes [draw::sizes_path $root] $size_keys]

    # Environment overrides
    set names {
        units_a      DAC_UNITS_A        units_b    DAC_UNITS_B
        unit_w       DAC_UNIT_W         unit_l     DAC_UNIT_L
        unit_series  DAC_UNIT_SERIES
        cascode_w    DAC_CASCODE_W      cascode_l  DAC_CASCODE_L
        switch_w     DAC_SWITCH_W       switch_l   DAC_SWITCH_L
        switch_device DAC_SWITCH_DEVICE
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

    dict set config switch_kind [draw::switch_kind $config]

    dict set config gds [draw::gds_path $root dac_cell DAC_GDS]
    return $config
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

proc dac_cell::draw {config cell short} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    foreach name {contact_offset contact_size diffusion_end diffusion_space gate_to_diff
                  contact_half tap_half pad_half via_shift
                  implant_reach array_bottom} {
        namespace upvar ::draw $name $name
    }
    dict with config {}

    # Fingers from the left: a dummy at each end, and the unit slots
    set dummies {}
    foreach {half units} [list A $units_a B $units_b] {
        lappend dummies {*}[lrange [dict get $dummy_order $half] 0 \
                                [expr {$footprint - $units - 1}]]
    }
    set labels [list dummy]
    for {set slot 0} {$slot < 2 * $footprint} {incr slot} {
        lappend labels [expr {$slot in $dummies ? "dummy" : [lindex $order $slot]}]
    }
    lappend labels dummy

    # Outline. The gate contact of the bars lies right of the last finger,
    # with its nitride cut inside the cell.
    set x0 $left_margin
    set outline [draw::footprint $x0 [llength $labels] $unit_w]
    dict with outline {}

    set plan [draw::rail_plan $config]

    cellname create $cell
    load $cell
    units microns

    # ---- Unit array ---------------------------------------------------------

    # Taps that reach the cell sides stop short of them by half the tap
    # spacing, and their P+ implant is run out to the sides by mask hints,
    # so that cells side by side join their implants and no implant leaves
    # the outline.
    set side_in  $side_inset
    set side_out [expr {$width - $side_inset}]
    set array [draw::finger_array $x0 $array_bottom $unit_w $unit_l $unit_series \
                   $labels {A B} $side_in $side_out]
    set top_tap [dict get $array y_tap_top]
    set y_strap [dict get $array y_strap]
    if {[dict get $array x_pad_edge] > $width + 1e-6} {
        error "the bars' gate contact runs past the cell side"
    }

    # ---- Band of switches and latches ---------------------------------------

    # The low shield lies over the top tap and hides the drain straps from
    # OUTP; the high one lies over the switch pairs and hides their gates
    # from OUTN.
    set band [draw::band_geometry $top_tap $switch_w $switch_l]
    foreach key {vbc shield_high switch_y1 switch_pad spread switch_half} {
        set $key [dict get $band $key]
    }
    set height [dict get $plan height]

    # ---- Cascodes -----------------------------------------------------------

    set cascode_y0     [expr {$top_tap + $tap_half + $diffusion_space}]
    set cascode_y1     [expr {$cascode_y0 + $cascode_w}]
    set cascode_middle [expr {($cascode_y0 + $cascode_y1) / 2.0}]
    set cascode_gate   [expr {$cascode_y1 + $gate_to_diff}]

    # Each riser is placed so that the OUTN stub beside it clears the
    # cascode's gate via
    set x_sa         [expr {$x_axis - $column_offset}]
    set x_sb         [expr {$x_axis + $column_offset}]
    set cascode_half [expr {$cascode_l / 2.0 + $contact_offset}]
    set x_cascode_a  [expr {$x_sa + $cascode_half}]
    set x_cascode_b  [expr {$x_sb - $cascode_half}]
    set x_xa         [expr {$x_cascode_a + $cascode_half}]
    set x_xb         [expr {$x_cascode_b - $cascode_half}]
    set stub_offset  [expr {0.16 + $metal_space + 0.13 + $switch_pad + $spread}]
    set x_riser_a    [expr {max($x_xa + $riser_offset, $x_cascode_a + $stub_offset)}]
    set x_riser_b    [expr {min($x_xb - $riser_offset, $x_cascode_b - $stub_offset)}]

    # Both halves must fit inside the cell, with a tap at the axis between
    # the switch pairs for the top shield
    set pair_a_left  [expr {$x_riser_a - $spread - $switch_half}]
    set pair_a_right [expr {$x_riser_a + $spread + $switch_half}]
    set pair_b_left  [expr {$x_riser_b - $spread - $switch_half}]
    set pair_b_right [expr {$x_riser_b + $spread + $switch_half}]
    set cascode_left [expr {$x_cascode_a - $cascode_l / 2.0 - $diffusion_end}]
    if {$cascode_left < $left_margin || $pair_a_left < $left_margin
            || $pair_b_right > $width - $left_margin
            || $pair_b_left - $pair_a_right < 2 * $diffusion_space + 0.5} {
        error "the cascodes and switches do not fit a cell of $width um"
    }

    # Drain columns from the straps up to the cascode sources
    foreach {half x} [list A $x_sa B $x_sb] {
        set y [dict get $y_strap $half]
        draw::via1 $x $y h v
        draw::via1 $x $cascode_middle v v
        draw::rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $cascode_middle
    }

    set cascode [draw::mosfet nfet $cascode_w $cascode_l top]
    draw::place $cascode cascode_A $x_cascode_a $cascode_y0 $cascode_w $cascode_l top
    draw::place $cascode cascode_B $x_cascode_b $cascode_y0 $cascode_w $cascode_l top

    foreach {x x_drain_pad riser} [list \
            $x_cascode_a $x_xa $x_riser_a \
            $x_cascode_b $x_xb $x_riser_b] {
        set via_y [expr {$cascode_gate + $via_shift}]
        draw::via1 $x $via_y h h
        draw::via2 $x $vbc v
        draw::rect metal2 [expr {$x - 0.13}] [expr {min($via_y, $vbc)}] \
                          [expr {$x + 0.13}] [expr {max($via_y, $vbc)}]
        draw::rect metal1 [expr {min($x_drain_pad, $riser) - $pad_half}] $cascode_y0 \
                          [expr {max($x_drain_pad, $riser) + $pad_half}] $cascode_y1
    }

    # ---- Switches and latches ----------------------------------------------

    set supply_x [list [expr {$x_axis - $supply_offset}] [expr {$x_axis + $supply_offset}]]
    set drawn [draw::band $band $width $side_in $side_out $x_axis $supply_x \
                   [list $x_riser_a 1 A $x_riser_b -1 B] "" $switch_kind 0]
    set line_x [dict create {*}[concat {*}[lmap line {TA TB} x [dict get $drawn line_x] {list $line $x}]]]

    # Risers from the cascode drains to the common nodes
    foreach riser [list $x_riser_a $x_riser_b] {
        draw::rect metal1 [expr {$riser - $pad_half}] $cascode_y0 \
                          [expr {$riser + $pad_half}] [dict get $band switch_y1]
    }

    # Lines of the two halves up to the top side
    foreach line {TA TB} {
        set x [dict get $line_x $line]
        draw::rect metal2 [expr {$x - 0.13}] [expr {[dict get $drawn n2] + 0.21}] [expr {$x + 0.13}] $height
    }
    set hvtp_hints [lmap value [dict get $drawn hvtp] {draw::internal $value}]

    # ---- Bias and supply lines ----------------------------------------------

    # VBS from the bars' gate contact
    lassign [dict get $array pad] x_pad y_vbs
    set y_vss     [dict get $plan rails VSS y]
    set x_vbs_via [expr {[dict get $array x_right] - 0.2}]
    draw::via2 $x_vbs_via $y_vbs v
    draw::rect metal2 [expr {$x_vbs_via - 0.14}] [expr {$y_vbs - 0.13}] \
                      [expr {$x_pad + 0.13}] [expr {$y_vbs + 0.13}]

    # VSS from the source bar up the axis to the band's spine
    lassign [dict get $array vss_bar] - bar_y0 - bar_y1
    set y_bar [expr {($bar_y0 + $bar_y1) / 2.0}]
    draw::via1 $x_axis $y_bar h v
    draw::via2 $x_axis $y_vss v
    draw::rect metal2 [expr {$x_axis - 0.13}] $y_bar [expr {$x_axis + 0.13}] [dict get $band shield_low]

    # Rails of the row, the band's lines among them
    if {abs([dict get $plan rails OUTP y] - [dict get $band outp]) > 1e-6
            || abs([dict get $plan rails VBS y] - $y_vbs) > 1e-6} {
        error "the cell's lines differ from the rail plan"
    }
    set boxes [draw::rail_lines $plan [dict keys [dict get $plan rails]] $width $short]

    # ---- Ports --------------------------------------------------------------

    set index 0
    foreach name {OUTP OUTN TA TB CLK VBS VBC VDDA VDDD VSS} {
        incr index
        if {[dict exists $line_x $name]} {
            set x [dict get $line_x $name]
            draw::pin $name $index metal2 [expr {$x - 0.13}] [expr {$height - 0.32}] \
                                          [expr {$x + 0.13}] $height
        } else {
            draw::pin $name $index metal3 {*}[dict get $boxes $name]
        }
    }

    # ---- Implant and outline ------------------------------------------------

    # The N+ implant of the fingers is run out to both cell sides, so that
    # the implants of two cells side by side do not stand apart by less
    # than the 0.38 um that the kit's deck allows.
    set hints [lmap value [list 0 [expr {$array_bottom - $implant_reach}] \
                                $width [expr {[dict get $array y_top] + $implant_reach}]] {
        draw::internal $value
    }]
    set side_hints [concat [draw::side_hints $top_tap 0 $side_in $side_out $width] \
                           [dict get $drawn psdm]]
    set side_hints [lmap value $side_hints {draw::internal $value}]
    set hints [concat $hints [lmap value [dict get $drawn nsdm] {draw::internal $value}]]
    units internal
    property MASKHINTS_NSDM $hints
    property MASKHINTS_PSDM $side_hints
    property MASKHINTS_HVTP $hvtp_hints
    property FIXED_BBOX "0 0 [draw::internal $width] [draw::internal $height]"
    units microns
    return [list $width $height]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc dac_cell::main {} {
    variable variants
    set config [settings]
    set gds    [dict get $config gds]
    set series [dict get $config unit_series]

    # Cells of the unit counts of slot_units, drawn with the units that they
    # lack as dummy fingers
    set units_a [dict get $config units_a]
    set units_b [dict get $config units_b]
    set text [expr {[dict exists $config slot_units] ? [dict get $config slot_units] : {}}]
    set counts [lsort -integer -unique [dict values [fieldsizer::unit_counts $text [expr {$units_a + $units_b}]]]]
    set cells [list {} $units_a $units_b]
    foreach count $counts {
        lappend cells _u$count {*}[fieldsizer::unit_split $count $units_a $units_b]
    }

    foreach {suffix a b} $cells {
        foreach {base short} $variants {
            set cell $base$suffix
            set drawn [dict replace $config units_a $a units_b $b]
            lassign [draw $drawn $cell $short] width height
            set path [file join [file dirname $gds] $cell.gds]
            if {$cell eq "dac_cell"} {
                set path $gds
            }
            draw::write_gds $cell $path
            puts [format "%s: %.2f x %.2f um, %d + %d units of %s, %s" \
                      $cell $width $height $a $b \
                      [expr {$series == 1 ? "one device" : "$series devices in series"}] $path]
        }
    }
}

if {[catch {dac_cell::main} message]} {
    puts stderr "dac_cell: $message"
    exit 1
}
exit 0
