# ============================================================================
# bias_local.tcl    Layout generator of the local bias block
# ============================================================================

namespace eval bias_local {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    set ::auto_path [linsert $::auto_path 0 $root]
    package require fieldsizer

    variable size_keys {replica_units unit_w unit_l unit_series cascode_w cascode_l
                        switch_w switch_l}
    variable footprint 8

    # ------------------------------------------------------------------------
    # Floor plan, um
    # ------------------------------------------------------------------------
    # The unit array and the cascodes lie where dac_cell has them, and the
    # block carries every rail of the row. OUTP, OUTN, CLK, VDDA and VDDD
    # only pass through it. The tracking replica stands on a tap under the
    # high shield, where dac_cell has its tap, so that their implants meet.
    variable left_margin     0.13
    variable side_inset      0.135
    variable column_offset   4.8    ;# cell axis to the cascode source columns
    variable drain_offset    1.15   ;# cascode centre to its VBS column
    variable top_margin      0.2
    variable clamp_x         1.3    ;# cell side to the clamp's centre
    variable copy_x          4.2    ;# cell side to the copy's centre
    variable foot_x          7.6    ;# cell side to the foot's diffusion centre
}

source [file join $bias_local::root layout draw.tcl]
source [file join $bias_local::root design synapse_dac bias.tcl]
source [file join $bias_local::root design synapse_dac latch.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

proc bias_local::settings {} {
    variable size_keys
    variable footprint
    variable root

    set config [fieldsizer::read_sizes [draw::sizes_path $root] $size_keys]

    set text [dict get $config replica_units]
    if {![regexp {^[0-9]+$} $text] || [scan $text %d count] != 1
            || $count < $footprint || $count % $footprint != 0} {
        error "replica_units must be a positive multiple of $footprint, not '$text'"
    }
    dict set config replica_units $count
    set text [dict get $config unit_series]
    if {![regexp {^[1-3]$} $text]} {
        error "unit_series must be an integer from 1 to 3, not '$text'"
    }
    set config [draw::grid_sizes $config {unit_w unit_l cascode_w cascode_l switch_w switch_l}]

    dict set config gds [draw::gds_path $root bias_local BIAS_LOCAL_GDS]
    return $config
}

# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

proc bias_local::draw {config} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }
    foreach name {contact_offset diffusion_end diffusion_space gate_to_diff
                  tap_half pad_half via_shift implant_reach array_bottom} {
        namespace upvar ::draw $name $name
    }
    dict with config {}
    set plan [draw::rail_plan $config]

    # Fingers from the left: a dummy at each end, and the units in ABBA
    # groups of four as in dac_cell. Both straps carry the replica's drain
    # node, so they are joined along the array.
    set labels [list dummy]
    for {set slot 0} {$slot < $replica_units} {incr slot} {
        lappend labels [lindex {A B B A} [expr {$slot % 4}]]
    }
    lappend labels dummy

    set x0 $left_margin
    set outline [draw::footprint $x0 [llength $labels] $unit_w]
    dict with outline {}

    cellname create bias_local
    load bias_local
    units microns

    # ---- Unit array ---------------------------------------------------------

    set side_in  $side_inset
    set side_out [expr {$width - $side_inset}]
    set array [draw::finger_array $x0 $array_bottom $unit_w $unit_l $unit_series \
                   $labels {A B} $side_in $side_out]
    set top_tap [dict get $array y_tap_top]
    set y_strap [dict get $array y_strap]
    if {[dict get $array x_pad_edge] > $width + 1e-6} {
        error "the bars' gate contact runs past the cell side"
    }
    draw::rect metal1 $x0 [expr {[dict get $y_strap A] - 0.13}] \
                      $x_right [expr {[dict get $y_strap B] + 0.13}]

    set vbc [dict get $plan rails VBC y]

    # ---- Cascodes -----------------------------------------------------------

    set cascode_y0     [expr {$top_tap + $tap_half + $diffusion_space}]
    set cascode_y1     [expr {$cascode_y0 + $cascode_w}]
    set cascode_middle [expr {($cascode_y0 + $cascode_y1) / 2.0}]
    set cascode_gate   [expr {$cascode_y1 + $gate_to_diff}]
    set cascode_half   [expr {$cascode_l / 2.0 + $contact_offset}]
    set cascodes [expr {$replica_units / $footprint}]
    if {$cascodes != 2} {
        error "the block is drawn with two cascodes, for 16 units, not $cascodes"
    }

    set x_sa [expr {$x_axis - $column_offset}]
    set x_sb [expr {$x_axis + $column_offset}]
    set x_cascode_a [expr {$x_sa + $cascode_half}]
    set x_cascode_b [expr {$x_sb - $cascode_half}]

    foreach {half x} [list A $x_sa B $x_sb] {
        set y [dict get $y_strap $half]
        draw::via1 $x $y h v
        draw::via1 $x $cascode_middle v v
        draw::rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $cascode_middle
    }

    set cascode [draw::mosfet nfet $cascode_w $cascode_l top]
    draw::place $cascode cascode_A $x_cascode_a $cascode_y0 $cascode_w $cascode_l top
    draw::place $cascode cascode_B $x_cascode_b $cascode_y0 $cascode_w $cascode_l top

    # Gates up to VBC
    foreach x [list $x_cascode_a $x_cascode_b] {
        set via_y [expr {$cascode_gate + $via_shift}]
        draw::via1 $x $via_y h h
        draw::via2 $x $vbc v
        draw::rect metal2 [expr {$x - 0.13}] $via_y [expr {$x + 0.13}] $vbc
    }

    # Drains down to VBS in their own columns, which cross the array on
    # metal 2
    lassign [dict get $array pad] x_pad y_vbs
    set y_vss [dict get $plan rails VSS y]
    foreach {x_cascode sign} [list $x_cascode_a 1 $x_cascode_b -1] {
        set x_pad_drain [expr {$x_cascode + $sign * $cascode_half}]
        set x_column    [expr {$x_cascode + $sign * $drain_offset}]
        draw::rect metal1 [expr {min($x_pad_drain, $x_column) - $pad_half}] $cascode_y0 \
                          [expr {max($x_pad_drain, $x_column) + $pad_half}] $cascode_y1
        draw::via1 $x_column $cascode_middle v v
        draw::via2 $x_column $y_vbs v
        draw::rect metal2 [expr {$x_column - 0.13}] $y_vbs [expr {$x_column + 0.13}] $cascode_middle
    }

    # ---- Tracking replica ----------------------------------------------------

    # A tap strip on VSS, and above it the clamp, the copy of the cascode
    # and the foot turned upright
    set tap_y [dict get $plan rails SHIELD_HIGH y]
    draw::tap_strip $side_in $side_out $tap_y
    set device_y0 [expr {$tap_y + $tap_half + $diffusion_space}]

    lassign $bias::clamp clamp_w clamp_l
    lassign $bias::foot  foot_w  foot_l
    set clamp [draw::mosfet nfet $clamp_w $clamp_l top]
    set copy  [draw::mosfet nfet $cascode_w $cascode_l top]
    set foot  [draw::mosfet nfet $foot_w $foot_l top 1]
    draw::place $clamp clamp $clamp_x $device_y0 $clamp_w $clamp_l top
    draw::place $copy  copy  $copy_x  $device_y0 $cascode_w $cascode_l top
    set foot_y0 [expr {$device_y0 + $diffusion_end}]
    draw::rotated $foot foot $foot_x $foot_y0 $foot_w $foot_l

    # Heights of the contacts
    set clamp_top   [expr {$device_y0 + $clamp_w}]
    set clamp_gate  [expr {$clamp_top + $gate_to_diff}]
    set copy_top    [expr {$device_y0 + $cascode_w}]
    set copy_gate   [expr {$copy_top + $gate_to_diff}]
    set foot_low    [expr {$foot_y0 - 0.145}]
    set foot_high   [expr {$foot_y0 + $foot_l + 0.145}]
    set foot_middle [expr {$foot_y0 + $foot_l / 2.0}]
    set clamp_pad   [expr {$clamp_l / 2.0 + $contact_offset}]
    set copy_pad    [expr {$cascode_l / 2.0 + $contact_offset}]

    # VSS: clamp source and foot's lower end down to the tap
    set x [expr {$clamp_x - $clamp_pad}]
    draw::rect metal1 [expr {$x - $pad_half}] $tap_y [expr {$x + $pad_half}] $clamp_top
    draw::rect metal1 [expr {$foot_x - 0.21}] $tap_y [expr {$foot_x + 0.21}] [expr {$foot_low + 0.115}]

    # T: clamp drain and gate, copy source, foot's upper end
    set x_clamp_drain [expr {$clamp_x + $clamp_pad}]
    set x_copy_source [expr {$copy_x - $copy_pad}]
    set t_y [expr {$clamp_gate + 0.6}]
    draw::rect metal1 [expr {$x_clamp_drain - $pad_half}] $device_y0 \
                      [expr {$x_clamp_drain + $pad_half}] $t_y
    draw::rect metal1 [expr {$clamp_x - 0.16}] [expr {$clamp_gate + $via_shift - 0.13}] \
                      [expr {$x_clamp_drain + $pad_half}] [expr {$clamp_gate + $via_shift + 0.13}]
    draw::rect metal1 [expr {$x_copy_source - $pad_half}] $device_y0 \
                      [expr {$x_copy_source + $pad_half}] $t_y
    draw::via1 $x_copy_source $t_y v h
    draw::via1 $x_clamp_drain $t_y v h
    draw::via1 $foot_x $foot_high h h
    draw::rect metal2 [expr {$x_clamp_drain - 0.13}] [expr {$t_y - 0.13}] \
                      [expr {$foot_x + 0.13}] [expr {$t_y + 0.13}]
    draw::rect metal2 [expr {$foot_x - 0.13}] $t_y [expr {$foot_x + 0.13}] $foot_high

    # VBC: copy drain and gate, foot's gate, down to the line
    set x_copy_drain [expr {$copy_x + $copy_pad}]
    set x_vbc [expr {$x_copy_drain + 0.6}]
    draw::rect metal1 [expr {$x_copy_drain - $pad_half}] $device_y0 \
                      [expr {$x_vbc + 0.13}] $copy_top
    draw::via1 $copy_x [expr {$copy_gate + $via_shift}] h h
    draw::rect metal1 [expr {$copy_x - 0.16}] [expr {$copy_gate + $via_shift - 0.13}] \
                      [expr {$x_vbc + 0.13}] [expr {$copy_gate + $via_shift + 0.13}]
    draw::rect metal1 [expr {$x_vbc - 0.13}] $device_y0 [expr {$x_vbc + 0.13}] \
                      [expr {$copy_gate + $via_shift + 0.13}]
    set x_foot_gate [expr {$foot_x + $foot_w / 2.0 + $gate_to_diff}]
    draw::via1 $x_vbc [expr {$device_y0 + 0.21}] v v
    draw::via1 $x_foot_gate $foot_middle h v
    draw::via2 $x_vbc $vbc v
    draw::rect metal2 [expr {$x_vbc - 0.13}] $vbc [expr {$x_vbc + 0.13}] [expr {$device_y0 + 0.21}]
    set jog_y [expr {$copy_gate + $via_shift + 0.8}]
    draw::via1 $x_vbc [expr {$copy_gate + $via_shift}] v v
    draw::rect metal2 [expr {$x_vbc - 0.13}] [expr {$copy_gate + $via_shift}] \
                      [expr {$x_vbc + 0.13}] $jog_y
    draw::rect metal2 [expr {$x_vbc - 0.13}] [expr {$jog_y - 0.13}] \
                      [expr {$x_foot_gate + 0.13}] [expr {$jog_y + 0.13}]
    draw::rect metal2 [expr {$x_foot_gate - 0.13}] $jog_y [expr {$x_foot_gate + 0.13}] $foot_middle

    set height [draw::ceiling [expr {$foot_high + 0.3 + $top_margin}]]

    # ---- Bias and supply lines ----------------------------------------------

    # VBS from the bars' gate contact
    set x_vbs_via [expr {$x_right - 0.2}]
    draw::via2 $x_vbs_via $y_vbs v
    draw::rect metal2 [expr {$x_vbs_via - 0.14}] [expr {$y_vbs - 0.13}] \
                      [expr {$x_pad + 0.13}] [expr {$y_vbs + 0.13}]

    # VSS from the source bar up the axis to the tracking replica's tap,
    # with both shields on it
    lassign [dict get $array vss_bar] - bar_y0 - bar_y1
    set y_bar [expr {($bar_y0 + $bar_y1) / 2.0}]
    draw::via1 $x_axis $y_bar h v
    draw::via2 $x_axis $y_vss v
    foreach y [list $top_tap $tap_y] {
        draw::via1 $x_axis $y h h
        draw::via2 $x_axis $y h
    }
    draw::rect metal2 [expr {$x_axis - 0.13}] $y_bar [expr {$x_axis + 0.13}] $tap_y
    if {abs($top_tap - [dict get $plan rails SHIELD_LOW y]) > 1e-6} {
        error "the block's top tap differs from the rail plan's low shield"
    }
    set boxes [draw::rail_lines $plan [dict keys [dict get $plan rails]] $width]

    # ---- Ports --------------------------------------------------------------

    set index 0
    foreach name {OUTP OUTN CLK VBS VBC VDDA VDDD VSS} {
        incr index
        draw::pin $name $index metal3 {*}[dict get $boxes $name]
    }

    # ---- Implant and outline ------------------------------------------------

    set hints [lmap value [list 0 [expr {$array_bottom - $implant_reach}] \
                                $width [expr {[dict get $array y_top] + $implant_reach}]] {
        draw::internal $value
    }]
    set side_hints [concat [draw::side_hints $top_tap 0 $side_in $side_out $width] \
                           [draw::side_hints $tap_y 0 $side_in $side_out $width]]
    units internal
    property MASKHINTS_NSDM $hints
    property MASKHINTS_PSDM [lmap value $side_hints {draw::internal $value}]
    property FIXED_BBOX "0 0 [draw::internal $width] [draw::internal $height]"
    units microns
    return [list $width $height]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc bias_local::main {} {
    set config [settings]
    lassign [draw $config] width height

    set gds [dict get $config gds]
    draw::write_gds bias_local $gds
    puts [format "bias_local: %.2f x %.2f um, %d units, %s" \
              $width $height [dict get $config replica_units] $gds]
}

if {[catch {bias_local::main} message]} {
    puts stderr "bias_local: $message"
    exit 1
}
exit 0
