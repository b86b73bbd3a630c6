# ============================================================================
# order.tcl    Placement order of the row and its gradient check
# ============================================================================
# The row holds 2^K slots, one per thermometer element and one for the LSB
# cell, numbered from the left. Each group is a span of adjacent slots with
# its local bias block in the middle, and the global array sits at the
# centre of the row. Positions are in slot pitches from the row's centre.
# Gradient errors are relative current errors, and INL is in LSB with the
# endpoint line.

namespace eval fieldsizer {
    variable row_keys {bits thermometer_bits groups local_width global_width load_width
        gradient_linear gradient_quadratic gradient_budget}

    variable order_keys  {slots groups thermometer lsb_slot slot_groups}
    variable order_lists {thermometer slot_groups}

    # Reference models of the gradient check
    variable gradient_models {centre blocks}
    variable model_names {centre "the row's centre" blocks "the local blocks"}
}

# ----------------------------------------------------------------------------
# Row of the specification
# ----------------------------------------------------------------------------

proc fieldsizer::check_row {row} {
    set bits [bits [dict get $row bits]]
    set thermometer [dict get $row thermometer_bits]
    if {![regexp {^[1-9][0-9]*$} $thermometer] || $thermometer >= $bits} {
        fail "thermometer_bits must be an integer from 1 to [expr {$bits - 1}], not '$thermometer'"
    }
    set groups [dict get $row groups]
    set slots [expr {2 ** $thermometer}]
    if {![regexp {^[1-9][0-9]*$} $groups] || $groups % 2 || $slots % (2 * $groups)} {
        fail "groups must be an even number that divides the $slots slots into spans\
of an even count, so that every local block and the global array sit between two slots, not '$groups'"
    }
    foreach key {local_width global_width load_width gradient_linear gradient_quadratic} {
        dict set row $key [not_negative $key [dict get $row $key]]
    }
    dict set row gradient_budget [positive gradient_budget [dict get $row gradient_budget]]
    dict set row slots $slots
    return $row
}

# The gradient keys of a sizing specification, without the fits that the
# sizing needs
proc fieldsizer::read_row {path} {
    variable row_keys
    variable dac_keys
    variable dac_lists
    set optional [lmap key $dac_keys {expr {$key in $row_keys ? [continue] : $key}}]
    check_row [read_spec $path $row_keys $optional $dac_lists]
}

# Slot centres and block centres in slot pitches from the row's centre
proc fieldsizer::row_geometry {row} {
    set slots  [dict get $row slots]
    set groups [dict get $row groups]
    set span   [expr {$slots / $groups}]
    set x 0.0
    set slot_x  {}
    set block_x {}
    for {set g 0} {$g < $groups} {incr g} {
        if {$g == $groups / 2} {
            set x [expr {$x + [dict get $row global_width] + [dict get $row load_width]}]
        }
        for {set k 0} {$k < $span} {incr k} {
            if {$k == $span / 2} {
                lappend block_x [expr {$x + [dict get $row local_width] / 2.0}]
                set x [expr {$x + [dict get $row local_width]}]
            }
            lappend slot_x [expr {$x + 0.5}]
            set x [expr {$x + 1.0}]
        }
    }
    set centre [expr {$x / 2.0}]
    dict create \
        slot_x  [lmap value $slot_x {expr {$value - $centre}}] \
        block_x [lmap value $block_x {expr {$value - $centre}}] \
        end     [expr {$centre - 0.5}] \
        span    $span
}

# Slots of a group's last cell where a cell of the next group abuts it. The
# row draws the group-end variant of the cell there, and the LSB cell has
# none, so it never takes these slots.
proc fieldsizer::group_end_slots {row} {
    set slots  [dict get $row slots]
    set groups [dict get $row groups]
    set span   [expr {$slots / $groups}]
    set ends {}
    for {set g 0} {$g < $groups - 1} {incr g} {
        if {$g != $groups / 2 - 1} {
            lappend ends [expr {($g + 1) * $span - 1}]
        }
    }
    return $ends
}

# Blocks of the row from the left, each with its kind, its slot count, its
# slot of the order, the group of the order that it serves, and its left
# side in slot pitches. A local block sits in the middle of its span, and
# the loads and the global array at the row's centre, as the gradient check
# has them. A cell of another unit count, from unit_counts, is the variant
# <kind>_u<count>.
proc fieldsizer::row_blocks {row order {counts {}}} {
    set slots  [dict get $row slots]
    set groups [dict get $row groups]
    set span   [expr {$slots / $groups}]
    set lsb    [dict get $order lsb_slot]
    set ends   [group_end_slots $row]
    if {$lsb in $ends} {
        fail "the order puts the LSB cell in slot $lsb, the last slot of a group beside the\
next group's first cell, where the row needs the group-end cell"
    }

    dict for {slot count} $counts {
        if {$slot >= $slots} {
            fail "slot_units names slot $slot, past the row's $slots slots"
        }
        if {$slot == $lsb} {
            fail "slot_units names slot $slot, the LSB cell's, which has no unit count of its own"
        }
    }

    set widths {}
    foreach key {local_width global_width load_width} {
        set value [dict get $row $key]
        if {$value != round($value) || $value < 1} {
            fail "$key of the specification must be a whole number of slots, at least 1, to draw the row, not '$value'"
        }
        dict set widths $key [expr {int(round($value))}]
    }

    set slot_groups [dict get $order slot_groups]
    set x 0
    set sequence {}
    for {set span_index 0} {$span_index < $groups} {incr span_index} {
        set g [lindex $slot_groups [expr {$span_index * $span}]]
        if {$span_index == $groups / 2} {
            lappend sequence [dict create kind load slots [dict get $widths load_width] x $x]
            incr x [dict get $widths load_width]
            lappend sequence [dict create kind bias_global slots [dict get $widths global_width] x $x]
            incr x [dict get $widths global_width]
        }
        for {set k 0} {$k < $span} {incr k} {
            if {$k == $span / 2} {
                lappend sequence [dict create kind bias_local slots [dict get $widths local_width] \
                                      group $g x $x]
                incr x [dict get $widths local_width]
            }
            set slot [expr {$span_index * $span + $k}]
            if {$slot == $lsb} {
                set kind lsb_cell
            } elseif {$slot in $ends} {
                set kind dac_cell_end
            } else {
                set kind dac_cell
            }
            if {[dict exists $counts $slot]} {
                set kind ${kind}_u[dict get $counts $slot]
            }
            lappend sequence [dict create kind $kind slots 1 slot $slot group $g x $x]
            incr x
        }
    }
    return [list $sequence $x]
}

# Unit counts of the slot_units key of a sizes file, as a dict of slot and
# count, for cells of full units. A count lies between 2 and full - 1, so
# that each half keeps a unit and the cell differs from a full one.
proc fieldsizer::unit_counts {text full} {
    if {[catch {llength $text} length] || $length % 2} {
        fail "slot_units must be a list of slots each with its unit count, not '$text'"
    }
    set counts {}
    foreach {slot count} $text {
        if {![regexp {^(0|[1-9][0-9]*)$} $slot]} {
            fail "slot_units names a slot '$slot' that is no slot number"
        }
        if {![regexp {^[1-9][0-9]*$} $count] || $count < 2 || $count >= $full} {
            fail "slot_units gives slot $slot the count '$count', not an integer from 2 to [expr {$full - 1}]"
        }
        if {[dict exists $counts $slot]} {
            fail "slot_units gives slot $slot twice"
        }
        dict set counts $slot $count
    }
    return $counts
}

# Units of halves A and B of a cell of count units: half B gives up units
# first, down to half the count
proc fieldsizer::unit_split {count units_a units_b} {
    set b [expr {min($units_b, $count / 2)}]
    set a [expr {$count - $b}]
    if {$a > $units_a} {
        set b [expr {$count - $units_a}]
        set a $units_a
    }
    list $a $b
}

# Index of the input lines of the MSB cell in each slot, the cells counted
# from the left
proc fieldsizer::line_index {order} {
    set lsb [dict get $order lsb_slot]
    set slots [expr {[llength [dict get $order thermometer]] + 1}]
    set index {}
    set k 0
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {$slot != $lsb} {
            dict set index $slot $k
            incr k
        }
    }
    return $index
}

# ----------------------------------------------------------------------------
# Order file
# ----------------------------------------------------------------------------

proc fieldsizer::slot_number {slots what value} {
    if {![regexp {^(0|[1-9][0-9]*)$} $value] || $value >= $slots} {
        fail "$what is '$value', not a slot number from 0 to [expr {$slots - 1}]"
    }
    return $value
}

proc fieldsizer::read_order {path row} {
    variable order_keys
    variable order_lists
    if {![file exists $path]} {
        fail "order file $path does not exist; run 'make order'"
    }
    set order [read_spec $path $order_keys {} $order_lists "order file"]
    set slots  [dict get $row slots]
    set groups [dict get $row groups]
    if {[dict get $order slots] ne $slots} {
        fail "order file $path has [dict get $order slots] slots, but\
[dict get $row thermometer_bits] thermometer bits need $slots"
    }
    if {[dict get $order groups] ne $groups} {
        fail "order file $path has [dict get $order groups] groups, but the specification has $groups"
    }

    # Every slot exactly once
    set elements [dict get $order thermometer]
    if {[llength $elements] != $slots - 1} {
        fail "order file $path places [llength $elements] thermometer elements, not [expr {$slots - 1}]"
    }
    set used {}
    set t 0
    foreach slot [concat $elements [list [dict get $order lsb_slot]]] {
        set what [expr {$t < $slots - 1 ? "the slot of thermometer element $t in $path" : "lsb_slot of $path"}]
        slot_number $slots $what $slot
        if {[dict exists $used $slot]} {
            fail "order file $path gives slot $slot twice"
        }
        dict set used $slot 1
        incr t
    }

    # Each group one span, with its block in the middle
    set slot_groups [dict get $order slot_groups]
    if {[llength $slot_groups] != $slots} {
        fail "order file $path gives the group of [llength $slot_groups] slots, not $slots"
    }
    set span [expr {$slots / $groups}]
    set span_group {}
    set s 0
    foreach group $slot_groups {
        if {![regexp {^(0|[1-9][0-9]*)$} $group] || $group >= $groups} {
            fail "order file $path puts slot $s in group '$group', which does not exist;\
groups are 0 to [expr {$groups - 1}]"
        }
        set first [expr {$s - $s % $span}]
        if {$s % $span == 0} {
            if {$group in $span_group} {
                fail "order file $path puts group $group in two spans of $span slots"
            }
            lappend span_group $group
        } elseif {$group != [lindex $span_group end]} {
            fail "order file $path puts slot $s in group $group, but slots $first to\
[expr {$first + $span - 1}] form one group around its local block"
        }
        incr s
    }
    dict set order span_group $span_group
    dict set order path $path
    return $order
}

# Group of each thermometer element and of the LSB cell
proc fieldsizer::order_groups {order} {
    set slot_groups [dict get $order slot_groups]
    dict create \
        element_groups [lmap slot [dict get $order thermometer] {lindex $slot_groups $slot}] \
        lsb_group      [lindex $slot_groups [dict get $order lsb_slot]]
}

# True where every run of groups elements, from the first, holds each group
# once
proc fieldsizer::interleaved {order groups} {
    set element_groups [dict get [order_groups $order] element_groups]
    for {set t 0} {$t < [llength $element_groups]} {incr t $groups} {
        set run [lrange $element_groups $t [expr {$t + $groups - 1}]]
        if {[llength [lsort -unique $run]] != [llength $run]} {
            return 0
        }
    }
    return 1
}

# ----------------------------------------------------------------------------
# Gradient errors and INL
# ----------------------------------------------------------------------------
# Each term spans its amplitude over the row: the linear term runs from -a/2
# to +a/2 between the outer slot centres, and the quadratic term from 0 at
# the centre to a at the outer slots. A local block sets its cells' gain at
# its own position, so in the block model a cell carries only the difference
# from its block.

proc fieldsizer::gradient_errors {row geometry slot_block linear_sign quadratic_sign model} {
    set end [dict get $geometry end]
    set a [expr {$linear_sign * [dict get $row gradient_linear] / 2.0}]
    set b [expr {$quadratic_sign * [dict get $row gradient_quadratic]}]
    set errors {}
    foreach x [dict get $geometry slot_x] block $slot_block {
        set u [expr {$x / $end}]
        set error [expr {$a * $u + $b * $u * $u}]
        if {$model eq "blocks"} {
            set v [expr {$block / $end}]
            set error [expr {$error - $a * $v - $b * $v * $v}]
        }
        lappend errors $error
    }
    return $errors
}

# Worst |INL| over every code, and its code. Within one segment the output
# is linear in the fine code, so the extremes lie at its first and last code.
proc fieldsizer::gradient_inl {row elements lsb_slot errors} {
    set binary [expr {[dict get $row bits] - [dict get $row thermometer_bits]}]
    set weight [expr {2 ** $binary}]
    set top_fine [expr {$weight - 1}]
    set lsb_gain [expr {1.0 + [lindex $errors $lsb_slot]}]

    set levels {0.0}
    set level 0.0
    foreach slot $elements {
        set level [expr {$level + $weight * (1.0 + [lindex $errors $slot])}]
        lappend levels $level
    }
    set codes [expr {2 ** [dict get $row bits] - 1}]
    set lsb [expr {($level + $top_fine * $lsb_gain) / $codes}]

    set worst -1.0
    set worst_code 0
    set k 0
    foreach level $levels {
        foreach fine [list 0 $top_fine] {
            set code [expr {$k * $weight + $fine}]
            set inl [expr {abs(($level + $fine * $lsb_gain) / $lsb - $code)}]
            if {$inl > $worst} {
                set worst $inl
                set worst_code $code
            }
        }
        incr k
    }
    list $worst $worst_code
}

# Block position of each slot, from the span that holds its group
proc fieldsizer::slot_blocks {geometry order} {
    set block_x [dict get $geometry block_x]
    set span_group [dict get $order span_group]
    lmap group [dict get $order slot_groups] {
        lindex $block_x [lsearch -exact $span_group $group]
    }
}

# The first of the largest
proc fieldsizer::worst_case {cases} {
    if {[llength $cases] == 0} {
        fail "the gradient check has no case"
    }
    set worst [lindex $cases 0]
    foreach case [lrange $cases 1 end] {
        if {[dict get $case inl] > [dict get $worst inl]} {
            set worst $case
        }
    }
    return $worst
}

# Every sign combination in both models, as a list of case and slot errors
proc fieldsizer::case_errors {row geometry slot_block} {
    variable gradient_models
    set result {}
    foreach model $gradient_models {
        foreach linear {1 -1} {
            foreach quadratic {1 -1} {
                lappend result [dict create model $model linear $linear quadratic $quadratic] \
                    [gradient_errors $row $geometry $slot_block $linear $quadratic $model]
            }
        }
    }
    return $result
}

proc fieldsizer::gradient_check {row order} {
    set geometry [row_geometry $row]
    set cases {}
    foreach {case errors} [case_errors $row $geometry [slot_blocks $geometry $order]] {
        lassign [gradient_inl $row [dict get $order thermometer] [dict get $order lsb_slot] $errors] inl code
        lappend cases [dict merge $case [dict create inl $inl code $code]]
    }
    set worst [worst_case $cases]
    dict create cases $cases worst $worst budget [dict get $row gradient_budget] \
        met [expr {[dict get $worst inl] <= [dict get $row gradient_budget]}]
}

proc fieldsizer::sign {value} {
    expr {$value > 0 ? "+" : "-"}
}

proc fieldsizer::gradient_lines {check} {
    variable model_names
    set lines [list [format "%-18s %6s %9s %9s %6s" reference linear quadratic INL_LSB code]]
    foreach case [dict get $check cases] {
        lappend lines [format "%-18s %6s %9s %9.4f %6d" [dict get $model_names [dict get $case model]] \
            [sign [dict get $case linear]] [sign [dict get $case quadratic]] \
            [dict get $case inl] [dict get $case code]]
    }
    return $lines
}

proc fieldsizer::gradient_verdict {check} {
    variable model_names
    set worst [dict get $check worst]
    set where [format "linear %s, quadratic %s, referred to %s, code %d" \
        [sign [dict get $worst linear]] [sign [dict get $worst quadratic]] \
        [dict get $model_names [dict get $worst model]] [dict get $worst code]]
    if {[dict get $check met]} {
        format "gradient check met: worst |INL| %.4f LSB within the budget of %g LSB (%s)" \
            [dict get $worst inl] [dict get $check budget] $where
    } else {
        format "gradient check missed: worst |INL| %.4f LSB exceeds the budget of %g LSB (%s)" \
            [dict get $worst inl] [dict get $check budget] $where
    }
}

# ----------------------------------------------------------------------------
# Order search
# ----------------------------------------------------------------------------
# The elements are taken in runs of one element of every group, so that a
# group's gain error spreads evenly over the codes. The first order takes
# the slots of each group from its block outwards, alternating sides, and the
# right half of the row mirrors the left. A descent then swaps two entries of
# one group, or two entries of one run, while the worst |INL| over every
# case, and then the sum over the cases, falls. The search is deterministic.

proc fieldsizer::order_score {row cases entries} {
    set elements [lrange $entries 0 end-1]
    set lsb_slot [lindex $entries end]
    set worst 0.0
    set sum 0.0
    foreach {case errors} $cases {
        set inl [lindex [gradient_inl $row $elements $lsb_slot $errors] 0]
        set worst [expr {max($worst, $inl)}]
        set sum [expr {$sum + $inl}]
    }
    list $worst $sum
}

proc fieldsizer::better {score best} {
    lassign $score worst sum
    lassign $best best_worst best_sum
    expr {$worst < $best_worst || ($worst == $best_worst && $sum < $best_sum)}
}

proc fieldsizer::search_order {row} {
    set slots  [dict get $row slots]
    set groups [dict get $row groups]
    set span   [expr {$slots / $groups}]
    set half   [expr {$span / 2}]
    set geometry [row_geometry $row]

    # Consecutive spans, group g in span g
    set slot_groups {}
    for {set s 0} {$s < $slots} {incr s} {
        lappend slot_groups [expr {$s / $span}]
    }
    set order [dict create slot_groups $slot_groups span_group [lsort -integer [lsort -unique $slot_groups]]]
    set cases [case_errors $row $geometry [slot_blocks $geometry $order]]

    # First order
    set offsets {}
    for {set d 0} {$d < $half} {incr d} {
        set pair [list [expr {$half - 1 - $d}] [expr {$half + $d}]]
        lappend offsets {*}[expr {$d % 2 ? [lreverse $pair] : $pair}]
    }
    set entries {}
    foreach offset $offsets {
        for {set g 0} {$g < $groups} {incr g} {
            set relative [expr {$g < $groups / 2 ? $offset : $span - 1 - $offset}]
            lappend entries [expr {$g * $span + $relative}]
        }
    }

    # Descent, keeping the LSB cell out of the group-end slots
    set ends [group_end_slots $row]
    set best [order_score $row $cases $entries]
    set sweeps 0
    set improved 1
    while {$improved} {
        set improved 0
        incr sweeps
        for {set i 0} {$i < $slots} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $slots} {incr j} {
                set a [lindex $entries $i]
                set b [lindex $entries $j]
                if {$a / $span != $b / $span && $i / $groups != $j / $groups} {
                    continue
                }
                set trial [lreplace [lreplace $entries $i $i $b] $j $j $a]
                if {[lindex $trial end] in $ends} {
                    continue
                }
                set score [order_score $row $cases $trial]
                if {[better $score $best]} {
                    set best $score
                    set entries $trial
                    set improved 1
                }
            }
        }
    }

    dict set order slots $slots
    dict set order groups $groups
    dict set order thermometer [lrange $entries 0 end-1]
    dict set order lsb_slot [lindex $entries end]
    dict set order sweeps $sweeps
    return $order
}

proc fieldsizer::order_text {row order check source} {
    set lines [list \
        "# [string repeat = 76]" \
        "# order.tcl    Placement order of the synapse DAC row" \
        "# [string repeat = 76]" \
        "# Generated by bin/fieldsizer order (fieldsizer/order.tcl) from $source; do not edit." \
        "# Slots are numbered from the left end of the row. thermometer gives the slot of" \
        "# each thermometer element in switching order, and slot_groups the local bias group" \
        "# of each slot. Each group is [dict get [row_geometry $row] span] adjacent slots with its local block in the" \
        "# middle, and the global array sits at the row's centre with the loads beside it." \
        [format "# In slot pitches a local block is %g wide, the global array %g and the loads %g." \
            [dict get $row local_width] [dict get $row global_width] [dict get $row load_width]] \
        "# The search took [dict get $order sweeps] sweeps of its descent." \
        "#" \
        [format "# Gradient check, linear %g %% and quadratic %g %% over the row:" \
            [expr {100 * [dict get $row gradient_linear]}] [expr {100 * [dict get $row gradient_quadratic]}]]]
    foreach line [gradient_lines $check] {
        lappend lines "#   $line"
    }
    lappend lines "# [gradient_verdict $check]" ""
    lappend lines [format "%-12s %s" slots [dict get $order slots]] \
        [format "%-12s %s" groups [dict get $order groups]] \
        [format "%-12s %s" lsb_slot [dict get $order lsb_slot]]
    lappend lines "thermometer {"
    set elements [dict get $order thermometer]
    for {set t 0} {$t < [llength $elements]} {incr t 16} {
        lappend lines "    [join [lrange $elements $t [expr {$t + 15}]] { }]"
    }
    lappend lines "}" "slot_groups {"
    set slot_groups [dict get $order slot_groups]
    for {set s 0} {$s < [llength $slot_groups]} {incr s 16} {
        lappend lines "    [join [lrange $slot_groups $s [expr {$s + 15}]] { }]"
    }
    lappend lines "}"
    join $lines \n
}
