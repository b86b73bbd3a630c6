# ============================================================================
# bias_global.tcl    Layout generator of the global bias array
# ============================================================================

namespace eval bias_global {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    set ::auto_path [linsert $::auto_path 0 $root]
    package require fieldsizer

    # ------------------------------------------------------------------------
    # Floor plan, um
    # ------------------------------------------------------------------------
    # The array takes two slots of the row. The NMOS mirror lies at the
    # bottom, three rows of a bottom device left of its top device, and the
    # PMOS rows lie above it in one n-well. The array carries the row's
    # rails but not VBS and VBC, which belong to the groups on either side.
    variable slots           2
    variable side_inset      0.4    ;# taps to the cell side, for the neighbour's N fingers
    variable bottom_inset    0.45   ;# bottom tap to the cell side, for the neighbour's tap implant
    variable well_inset      1.27   ;# n-well to the cell side, for the neighbour's n-well
    variable pmos_left       1.45   ;# first P finger to the cell side
    variable line_inset      0.3    ;# lines other than VSS to the cell side
    variable tap_y           0.5    ;# bottom VSS tap
    variable mirror_pitch    5.0    ;# NMOS rows
    variable mirror_left     0.61   ;# bottom devices' diffusion to the cell side
    variable mirror_gap      1.71   ;# bottom device to top device
    variable iref_offset     0.86   ;# top device's diffusion to the IREF column, leftwards
    variable source_bar      1.0    ;# row bottom to the top device's source bar
    variable drain_bar       3.0    ;# row bottom to the top device's drain bar
    variable link_y          0.45   ;# row bottom to the link of bottom drain and top source
    variable well_space      0.6    ;# top VSS tap to the n-well
    variable row_gap         0.65   ;# added between the source rows and the cascode row
    variable column_pitch    0.6
    variable column_left     1.5    ;# first output column
    variable vdda_column     12.0
    variable side_column     0.55   ;# pad column to the PC column
    variable line_pitch      0.7    ;# lines of the groups, at the top
    variable line_width      0.4
    variable supply_width    0.8
    variable top_margin      0.2
}

source [file join $bias_global::root layout draw.tcl]
source [file join $bias_global::root design synapse_dac bias.tcl]
source [file join $bias_global::root design synapse_dac latch.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

proc bias_global::settings {} {
    variable root
    set config [fieldsizer::read_sizes [draw::sizes_path $root] \
                    {unit_w unit_l unit_series switch_w switch_l}]
    set text [dict get $config unit_w]
    if {![regexp {^[0-9]+(\.[0-9]+)?$} $text] || [scan $text %f value] != 1 || $value < 0.42} {
        error "unit_w must be a size in um of at least 0.42, not '$text'"
    }
    dict set config unit_w $value
    set config [draw::rail_sizes $config]

    dict set config gds [draw::gds_path $root bias_global BIAS_GLOBAL_GDS]
    return $config
}

# ----------------------------------------------------------------------------
# Mirror row
# ----------------------------------------------------------------------------

# One NMOS mirror device with its bottom of diffusion at y: the bottom
# device on the left, its drain linked in metal 1 to the sources of the top
# device's fingers, which a metal 2 bar joins, and the top device's drains
# on a second bar. Returns the x of the drain bar's ends, the IREF column
# and the gate heights.
proc bias_global::mirror_row {name y} {
    foreach variable [info vars [namespace current]::*] {
        variable [namespace tail $variable]
    }
    foreach variable {contact_offset diffusion_end gate_to_diff pad_half via_shift} {
        namespace upvar ::draw $variable $variable
    }
    lassign $bias::mirror_bottom bottom_w bottom_l
    lassign $bias::mirror_top    top_w    top_l
    set fingers $bias::mirror_fingers

    set bottom_half [expr {$bottom_l / 2.0 + $diffusion_end}]
    set top_half    [expr {($fingers * $top_l + 2 * ($fingers - 1) * $contact_offset) / 2.0 + $diffusion_end}]
    set x_bottom    [expr {$mirror_left + $bottom_half}]
    set top_left    [expr {$x_bottom + $bottom_half + $mirror_gap}]
    set x_top       [expr {$top_left + $top_half}]
    set x_iref      [expr {$top_left - $iref_offset}]

    variable cells
    if {![info exists cells]} {
        set cells [list [draw::mosfet nfet $bottom_w $bottom_l top] \
                        [draw::mosfet nfet $top_w $top_l top 1 $fingers]]
    }
    lassign $cells bottom top
    draw::place $bottom bottom_$name $x_bottom $y $bottom_w $bottom_l top
    draw::place $top    top_$name    $x_top    $y $top_w    $top_l    top nfet $fingers

    # Contact stripes of the top device from the left: sources on the even
    # ones, drains on the odd ones
    set stripes {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend stripes [expr {$top_left + $contact_offset + $index * ($top_l + 2 * $contact_offset)}]
    }
    set y_source [expr {$y + $source_bar}]
    set y_drain  [expr {$y + $drain_bar}]
    foreach x $stripes index [lsearch -all $stripes *] {
        draw::via1 $x [expr {$index % 2 ? $y_drain : $y_source}] v v
    }
    draw::rect metal2 [expr {[lindex $stripes 0] - 0.13}] [expr {$y_source - 0.13}] \
                      [expr {[lindex $stripes end] + 0.13}] [expr {$y_source + 0.13}]

    # Bottom drain to the first top source
    set x_drain [expr {$x_bottom + $bottom_l / 2.0 + $contact_offset}]
    draw::rect metal1 [expr {$x_drain - $pad_half}] [expr {$y + $link_y - 0.15}] \
                      [expr {[lindex $stripes 0] + $pad_half}] [expr {$y + $link_y + 0.15}]

    # Gates to the IREF column
    set gate_bottom [expr {$y + $bottom_w + $gate_to_diff + $via_shift}]
    set gate_top    [expr {$y + $top_w + $gate_to_diff + $via_shift}]
    draw::rect metal1 [expr {$x_bottom - 0.16}] [expr {$gate_bottom - 0.13}] \
                      [expr {$x_iref + 0.16}] [expr {$gate_bottom + 0.13}]
    draw::rect metal1 [expr {$x_iref - 0.16}] [expr {$gate_top - 0.13}] \
                      [expr {[lindex $stripes end] - $contact_offset - $top_l / 2.0 + 0.16}] \
                      [expr {$gate_top + 0.13}]
    draw::via1 $x_iref $gate_bottom h h
    draw::via1 $x_iref $gate_top h h

    dict create \
        x_source    [expr {$x_bottom - $bottom_l / 2.0 - $contact_offset}] \
        x_iref      $x_iref \
        drain_x0    [lindex $stripes 1] \
        drain_x1    [lindex $stripes end-1] \
        y_source    $y_source \
        y_drain     $y_drain \
        gate_bottom $gate_bottom \
        top         [expr {$gate_top + 0.3}]
}

# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

proc bias_global::draw {config} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    foreach name {diffusion_space tap_half} {
        namespace upvar ::draw $name $name
    }
    dict with config {}
    set plan [draw::rail_plan $config]

    # Slot width from the cell's finger array
    set slot [dict get [draw::footprint 0.13 18 $unit_w] width]
    set width [expr {$slots * $slot}]
    set side_in  $side_inset
    set side_out [expr {$width - $side_inset}]

    cellname create bias_global
    load bias_global
    units microns

    # ---- NMOS mirror ---------------------------------------------------------

    draw::tap_strip $bottom_inset [expr {$width - $bottom_inset}] $tap_y
    set y [expr {$tap_y + $tap_half + $diffusion_space}]
    set rows [dict create]
    foreach name {R C S} {
        dict set rows $name [mirror_row $name $y]
        set y [expr {$y + $mirror_pitch}]
    }
    set mirror_top [dict get $rows S top]
    set tap_top [expr {$mirror_top + 0.6}]
    draw::tap_strip $side_in $side_out $tap_top

    # Sources to a VSS column over both taps, which runs on up to the
    # shields
    set x_vss [dict get $rows R x_source]
    dict for {name row} $rows {
        draw::via1 $x_vss [dict get $row y_source] v v
    }
    draw::via1 $x_vss $tap_y h v
    draw::via1 $x_vss $tap_top h v
    set shields [list [dict get $plan rails SHIELD_LOW y] [dict get $plan rails SHIELD_HIGH y]]
    foreach y $shields {
        draw::via2 $x_vss $y v
    }
    draw::rect metal2 [expr {$x_vss - 0.13}] $tap_y [expr {$x_vss + 0.13}] [lindex $shields end]

    # ---- PMOS rows -----------------------------------------------------------

    set well_y0 [expr {$tap_top + $tap_half + $well_space}]
    set y0 [expr {$well_y0 + 0.18 + 2 * $tap_half + $diffusion_space}]

    # A narrower row above a wider one keeps its own bottom tap, because its
    # gate contact would stand on the wider row's top tap
    set arrays {}
    foreach {kind unit rows_of} [list source $bias::source_unit $bias::source_rows \
                                      cascode $bias::cascode_unit $bias::cascode_rows] {
        lassign $unit w l
        if {$kind eq "cascode"} {
            set y0 [expr {$y0 + $row_gap}]
        }
        foreach row $rows_of {
            set labels [lmap label $row {expr {$label eq "d" ? "dummy" : $label}}]
            set straps [lsort -unique [lsearch -all -inline -not $labels dummy]]
            set x_right [expr {$pmos_left + [llength $labels] * ($w + $diffusion_space) - $diffusion_space}]
            set array [draw::finger_array $pmos_left $y0 $w $l 1 $labels $straps \
                           [expr {$pmos_left + 0.05}] [expr {$x_right - 0.05}] p]
            dict set array kind $kind
            lappend arrays $array
            set y0 [expr {[dict get $array y_tap_top] + $tap_half + $diffusion_space}]
        }
    }
    set well_y1 [expr {[dict get [lindex $arrays end] y_tap_top] + $tap_half + 0.18}]
    draw::rect nwell $well_inset $well_y0 [expr {$width - $well_inset}] $well_y1

    # ---- Lines ---------------------------------------------------------------

    set line_y [expr {$well_y1 + 0.6}]
    set names [list IREF]
    for {set group 0} {$group < $bias::groups} {incr group} {
        lappend names VBS$group
    }
    for {set group 0} {$group < $bias::groups} {incr group} {
        lappend names VBC$group
    }
    set lines [dict create]
    foreach name $names {
        dict set lines $name [list $line_y [expr {$line_width / 2.0}]]
        set line_y [expr {$line_y + $line_pitch}]
    }
    set line_y [expr {$line_y + ($supply_width - $line_width) / 2.0}]
    dict set lines VDDA [list $line_y [expr {$supply_width / 2.0}]]
    set height [draw::ceiling [expr {$line_y + $supply_width / 2.0 + $top_margin}]]

    # The lines of the groups stop short of the sides, so that no line of a
    # neighbour's group joins them
    dict for {name line} $lines {
        lassign $line y half
        draw::rect metal3 $line_inset [expr {$y - $half}] [expr {$width - $line_inset}] [expr {$y + $half}]
    }
    set boxes [draw::rail_lines $plan [draw::row_rails $plan] $width]
    set y_vss [dict get $plan rails VSS y]
    draw::via2 $x_vss $y_vss v

    # ---- Columns --------------------------------------------------------------

    # Output columns: each copy's straps up to its line
    foreach array $arrays {
        set kind [dict get $array kind]
        set prefix [dict get {source VBS cascode VBC} $kind]
        set offset [dict get {source 0 cascode 4} $kind]
        dict for {label y_strap} [dict get $array y_strap] {
            if {$label eq "R"} {
                continue
            }
            set x [expr {$column_left + ($offset + $label) * $column_pitch}]
            draw::via1 $x $y_strap h v
        }
    }
    for {set group 0} {$group < $bias::groups} {incr group} {
        foreach {kind prefix offset} {source VBS 0 cascode VBC 4} {
            set x [expr {$column_left + ($offset + $group) * $column_pitch}]
            set low ""
            foreach array $arrays {
                if {[dict get $array kind] eq $kind && [dict exists $array y_strap $group]} {
                    set y [dict get $array y_strap $group]
                    set low [expr {$low eq "" ? $y : min($low, $y)}]
                }
            }
            set y_line [lindex [dict get $lines $prefix$group] 0]
            draw::via2 $x $y_line v
            draw::rect metal2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $y_line
        }
    }

    # Gate pads and diode strap of each kind of row on one column, PS for
    # the source rows and PC for the cascode rows
    set gates [dict create]
    foreach array $arrays {
        set kind [dict get $array kind]
        lassign [dict get $array pad] x_pad y_pad
        if {[dict exists $gates $kind]} {
            lassign [dict get $gates $kind] x low high
            if {abs($x - $x_pad) > 1e-6} {
                error "the $kind rows differ in width"
            }
        } else {
            lassign [list $x_pad $y_pad $y_pad] x low high
        }
        set low  [expr {min($low, $y_pad)}]
        set high [expr {max($high, $y_pad)}]
        if {[dict exists $array y_strap R]} {
            set y_r [dict get $array y_strap R]
            set x_right [dict get $array x_right]
            draw::via1 [expr {$x_right - 0.3}] $y_r h v
            draw::rect metal2 [expr {$x_right - 0.43}] [expr {$y_r - 0.13}] \
                              [expr {$x_pad + 0.13}] [expr {$y_r + 0.13}]
            set high [expr {max($high, $y_r)}]
        }
        dict set gates $kind [list $x $low $high]
    }
    dict for {kind column} $gates {
        lassign $column x low high
        draw::rect metal2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    }

    # PS and PC down to their NMOS copies
    lassign [dict get $gates source]  x_ps ps_low
    lassign [dict get $gates cascode] x_gate_c pc_low
    set x_pc [expr {$x_ps + $side_column}]
    set row_s [dict get $rows S]
    set row_c [dict get $rows C]
    set row_r [dict get $rows R]
    draw::rect metal2 [expr {[dict get $row_s drain_x0] - 0.13}] [expr {[dict get $row_s y_drain] - 0.13}] \
                      [expr {$x_ps + 0.13}] [expr {[dict get $row_s y_drain] + 0.13}]
    draw::rect metal2 [expr {$x_ps - 0.13}] [dict get $row_s y_drain] [expr {$x_ps + 0.13}] $ps_low
    draw::rect metal2 [expr {[dict get $row_c drain_x0] - 0.13}] [expr {[dict get $row_c y_drain] - 0.13}] \
                      [expr {$x_pc + 0.13}] [expr {[dict get $row_c y_drain] + 0.13}]
    draw::rect metal2 [expr {$x_pc - 0.13}] [dict get $row_c y_drain] [expr {$x_pc + 0.13}] [expr {$pc_low + 0.13}]
    draw::rect metal2 [expr {$x_gate_c - 0.13}] [expr {$pc_low - 0.13}] \
                      [expr {$x_pc + 0.13}] [expr {$pc_low + 0.13}]

    # IREF: the reference's drains, every gate, up to its line
    set x_iref [dict get $row_r x_iref]
    draw::rect metal2 [expr {$x_iref - 0.13}] [expr {[dict get $row_r y_drain] - 0.13}] \
                      [expr {[dict get $row_r drain_x1] + 0.13}] [expr {[dict get $row_r y_drain] + 0.13}]
    set y_line [lindex [dict get $lines IREF] 0]
    draw::via2 $x_iref $y_line v
    set iref_low [expr {min([dict get $row_r gate_bottom], [dict get $row_r y_drain]) - 0.13}]
    draw::rect metal2 [expr {$x_iref - 0.13}] $iref_low [expr {$x_iref + 0.13}] $y_line

    # VDDA: every source bar and top tap of the PMOS rows
    set y_line [lindex [dict get $lines VDDA] 0]
    set low ""
    foreach array $arrays {
        lassign [dict get $array vss_bar] - bar_y0 - bar_y1
        set y_bar [expr {($bar_y0 + $bar_y1) / 2.0}]
        draw::via1 $vdda_column $y_bar h v
        draw::via1 $vdda_column [dict get $array y_tap_top] h v
        set low [expr {$low eq "" ? $y_bar : min($low, $y_bar)}]
    }
    draw::via2 $vdda_column $y_line v
    draw::rect metal2 [expr {$vdda_column - 0.13}] $low [expr {$vdda_column + 0.13}] $y_line
    set y_rail [dict get $plan rails VDDA y]
    if {$y_rail < $low} {
        error "the VDDA rail lies below the PMOS rows"
    }
    draw::via2 $vdda_column $y_rail v

    # ---- Ports --------------------------------------------------------------

    set index 0
    foreach name [concat $names OUTP OUTN CLK VDDA VDDD VSS] {
        incr index
        if {[dict exists $lines $name]} {
            lassign [dict get $lines $name] y half
            draw::pin $name $index metal3 $line_inset [expr {$y - $half}] \
                                          [expr {$width - $line_inset}] [expr {$y + $half}]
        } else {
            draw::pin $name $index metal3 {*}[dict get $boxes $name]
        }
    }

    units internal
    property FIXED_BBOX "0 0 [draw::internal $width] [draw::internal $height]"
    units microns
    return [list $width $height]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc bias_global::main {} {
    set config [settings]
    lassign [draw $config] width height

    set gds [dict get $config gds]
    draw::write_gds bias_global $gds
    puts [format "bias_global: %.2f x %.2f um, %s" $width $height $gds]
}

if {[catch {bias_global::main} message]} {
    puts stderr "bias_global: $message"
    exit 1
}
exit 0
