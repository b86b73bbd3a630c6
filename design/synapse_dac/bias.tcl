# ============================================================================
# bias.tcl    Device sizes of the bias blocks
# ============================================================================
# Read by the netlister and by the layout generators, so that both views
# carry the same sizes. Sizes in um. The unit sources and the cascodes of
# bias_local come from the sizes file.

namespace eval bias {
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8

    variable groups 4

    # ------------------------------------------------------------------------
    # bias_global
    # ------------------------------------------------------------------------
    # Each NMOS mirror device is a long bottom device under a wide top device
    # of the same gate. The top device holds the bottom one at about 0.15 V
    # of drain, the same in the IREF diode as in a copy whose drain sits only
    # 0.24 V above VSS under the PMOS diode at ss_m40. The top device is
    # drawn as fingers of one kit device, each its own line in the netlist.
    variable mirror_bottom  {4 8}
    variable mirror_top     {4 1}
    variable mirror_fingers 8

    # PMOS units at 1 uA. The VBS copies keep the sigma of a 16-unit replica,
    # about 0.25 % at ff_m40, which needs their 16 um length. The VBC copies
    # need headroom under the tracking replica, and a sigma near 1 %,
    # because the foot of the tracking replica turns half of their error
    # into VBC: with 1.5/0.75 um units VBC spread by 34 to 39 mV over
    # mismatch samples, with 2/4 um units by 11 mV.
    variable source_unit    {1.95 16}
    variable source_copy    4
    variable cascode_unit   {2 4}
    variable cascode_copy   2

    # Finger rows of the PMOS units from the left: the group whose copy a
    # finger belongs to, R for the diode, d for a dummy. Every copy has its
    # centroid at the middle of the rows, and the diode, whose error is
    # common to all groups, takes an end.
    variable source_rows {
        {d 0 1 2 3 3 2 1 0 d}
        {R 2 3 0 1 1 0 3 2 d}
    }
    variable cascode_rows {
        {d 0 1 R 2 3 d}
        {d 3 2 d 1 0 d}
    }

    # ------------------------------------------------------------------------
    # bias_local
    # ------------------------------------------------------------------------
    # The tracking replica: a copy of the cell's cascode at the cell's
    # current as a diode on VBC, over a long foot gated by VBC and a small
    # clamp diode that takes part of the current when hot. The clamp is
    # sized for the low-threshold switch, whose higher switch source leaves
    # the foot's drop room to rise when hot.
    variable foot           {0.42 12}
    variable clamp          {1.5 0.42}
}

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

namespace eval bias {
    variable load_width  1.41
    variable load_device sky130_fd_pr__res_high_po_1p41

    # Constants of the kit's res_high_po card at tt: body sheet, head
    # resistance, the body's added length and lost width, and the head's
    # added width, all in ohm and um
    variable load_sheet       325.0
    variable load_head        345.8312
    variable load_length_add  0.247
    variable load_width_loss  0.001
    variable load_head_width  0.1558

    # The kit generator's least length of res_high_po
    variable load_length_min  0.5
}

# Body width and head resistance of a load, in um and ohm
proc bias::load_terms {} {
    variable load_width
    variable load_head
    variable load_width_loss
    variable load_head_width
    set width [expr {$load_width - $load_width_loss}]
    list $width [expr {$load_head / ($width + $load_head_width)}]
}

# Drawn length in um, on the 0.01 um grid, that gives the resistance at the
# card's nominal temperature of 30 C
proc bias::load_length {ohm} {
    variable load_sheet
    variable load_length_add
    variable load_length_min
    if {![string is double -strict $ohm]} {
        error "a load must be a number of ohm, not '$ohm'"
    }
    lassign [load_terms] width head
    set length [expr {round((($ohm - $head) * $width / $load_sheet - $load_length_add) * 100.0) / 100.0}]
    if {$length < $load_length_min} {
        error [format "a load of %g ohm needs a length of %.2f um, below the kit's least length of %g um" \
                   $ohm $length $load_length_min]
    }
    return $length
}

# Resistance in ohm of a drawn length at 30 C
proc bias::load_ohm {length} {
    variable load_sheet
    variable load_length_add
    lassign [load_terms] width head
    expr {$head + $load_sheet * ($length + $load_length_add) / $width}
}
