# ============================================================================
# order.test    Placement order, gradient check and groups from the order
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 $root]
package require fieldsizer

cd $root
set tool      [file join $root bin fieldsizer]
set cases     [file join tests cases order]
set spec      [file join tests cases size dac_spec.tcl]
set row16     [file join $cases row16.tcl]
set committed [file join design synapse_dac order.tcl]
set runs      [file join $root build tests order]
file delete -force $runs
file mkdir $runs

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc near {value expected {tolerance 1e-6}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return [list $value expected $expected]
}

proc refused {args} {
    if {![catch {uplevel 1 $args} message options]} {
        return "accepted: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# Row of the synapse DAC with keys replaced by args
proc row {args} {
    fieldsizer::check_row [dict merge {
        bits               10
        thermometer_bits   6
        groups             4
        local_width        1
        global_width       1
        load_width         0
        gradient_linear    0.01
        gradient_quadratic 0.01
        gradient_budget    0.2
    } $args]
}

# Row of four slots in two groups without block widths, for the hand cases
proc row4 {linear quadratic} {
    row bits 3 thermometer_bits 2 groups 2 local_width 0 global_width 0 \
        gradient_linear $linear gradient_quadratic $quadratic
}

# Sequential order of a row: element t in slot t, the LSB cell last
proc sequential {slots groups} {
    set span [expr {$slots / $groups}]
    set slot_groups {}
    for {set s 0} {$s < $slots} {incr s} {
        lappend slot_groups [expr {$s / $span}]
    }
    set elements {}
    for {set t 0} {$t < $slots - 1} {incr t} {
        lappend elements $t
    }
    dict create slots $slots groups $groups thermometer $elements lsb_slot [expr {$slots - 1}] \
        slot_groups $slot_groups
}

# A checked order of a row from the order's dict, through the file reader
proc checked {row order name} {
    set path [file join $::runs $name.tcl]
    set stream [open $path w]
    foreach key {slots groups thermometer lsb_slot slot_groups} {
        puts $stream [list $key [dict get $order $key]]
    }
    close $stream
    fieldsizer::read_order $path $row
}

proc case_of {check model linear quadratic} {
    foreach case [dict get $check cases] {
        if {[dict get $case model] eq $model && [dict get $case linear] == $linear
                && [dict get $case quadratic] == $quadratic} {
            return $case
        }
    }
    error "no case $model $linear $quadratic"
}

# |INL| of every code from the direct sum of the elements and the fine
# codes, with the endpoint line
proc direct_inl {row order errors} {
    set binary [expr {[dict get $row bits] - [dict get $row thermometer_bits]}]
    set weight [expr {2 ** $binary}]
    set outputs {}
    for {set code 0} {$code < 2 ** [dict get $row bits]} {incr code} {
        set k [expr {$code / $weight}]
        set output 0.0
        foreach slot [lrange [dict get $order thermometer] 0 [expr {$k - 1}]] {
            set output [expr {$output + $weight * (1.0 + [lindex $errors $slot])}]
        }
        set fine [expr {$code % $weight}]
        set output [expr {$output + $fine * (1.0 + [lindex $errors [dict get $order lsb_slot]])}]
        lappend outputs $output
    }
    set lsb [expr {[lindex $outputs end] / (2 ** [dict get $row bits] - 1)}]
    set worst 0.0
    set code 0
    foreach output $outputs {
        set worst [expr {max($worst, abs($output / $lsb - $code))}]
        incr code
    }
    return $worst
}

# Edited copy of a text file under runs
proc edited {source name edit} {
    set stream [open $source]
    set text [read $stream]
    close $stream
    set changed [string map $edit $text]
    if {$changed eq $text} {
        error "edited $name: the edit changes nothing in [file tail $source]"
    }
    set path [file join $::runs $name]
    set stream [open $path w]
    puts -nonewline $stream $changed
    close $stream
    return $path
}

proc run {args} {
    set code [catch {exec [info nameofexecutable] $::tool {*}$args 2>@1} output options]
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------
# Four slots at x = -1.5, -0.5, 0.5 and 1.5 pitches, so u = x / 1.5 is -1,
# -1/3, 1/3 and 1. Elements of slots 0, 1 and 2 weigh 2 LSB, and the LSB
# cell in slot 3 gives the fine code. Groups are slots 0-1 and 2-3, with
# their blocks at u = -2/3 and 2/3.
#
# Linear, 1 % over the row: the errors are 0.005 u, so -0.005, -0.001667,
# 0.001667 and 0.005. Levels 0, 1.99, 3.986667 and 5.99, and the LSB cell
# 1.005, so code 7 is 6.995 and one LSB 0.999286. Code 4 is worst:
# 3.986667 x 7 / 6.995 - 4 = -0.010484.

tcltest::test hand-linear {linear gradient on a sequential order of four cells, by hand} -body {
    set row [row4 0.01 0]
    set check [fieldsizer::gradient_check $row [checked $row [sequential 4 2] hand_linear]]
    set case [case_of $check centre 1 1]
    list [near [dict get $case inl] [expr {abs(3.986667 * 7 / 6.995 - 4)}] 1e-4] [dict get $case code]
} -result {ok 4}

# Quadratic, 1 % over the row: the errors are 0.01 u^2, so 0.01, 0.001111,
# 0.001111 and 0.01. Levels 0, 2.02, 4.022222 and 6.024444, the LSB cell
# 1.01, code 7 is 7.034444. Code 3 is worst: 3.03 x 7 / 7.034444 - 3 =
# 0.015163. Referred to the blocks, each error loses 0.01 x 4/9, so 0.005556,
# -0.003333, -0.003333 and 0.005556. Code 3 is 3.016667 and code 7
# 7.003333: 3.016667 x 7 / 7.003333 - 3 = 0.015231.

tcltest::test hand-quadratic {quadratic gradient on a sequential order of four cells, both models, by hand} -body {
    set row [row4 0 0.01]
    set check [fieldsizer::gradient_check $row [checked $row [sequential 4 2] hand_quadratic]]
    set centre [case_of $check centre 1 1]
    set blocks [case_of $check blocks 1 1]
    list [near [dict get $centre inl] [expr {3.03 * 7 / 7.034444 - 3}] 1e-4] [dict get $centre code] \
        [near [dict get $blocks inl] [expr {3.016667 * 7 / 7.003333 - 3}] 1e-4] [dict get $blocks code]
} -result {ok 3 ok 3}

# The whole row without block widths, linear term only, sequential order.
# Slot s sits at s - 31.5 pitches and the outer slots at 31.5, so the error
# is 0.005 (s - 31.5) / 31.5. The first 32 positions sum to -512, so code
# 512 is 512 - 16 x 0.005 x 512 / 31.5 = 510.69968. The elements fill slots
# 0 to 62, whose errors sum to -0.005, and the LSB cell in slot 63 gains
# 0.005, so code 1023 is 1008 - 16 x 0.005 + 15 x 1.005 = 1022.995 and one
# LSB 0.9999951: INL = 510.69968 / 0.9999951 - 512 = -1.2978 LSB.

tcltest::test hand-linear-row {linear gradient on the sequential row of 64, by hand} -body {
    set row [row local_width 0 global_width 0 gradient_quadratic 0]
    set check [fieldsizer::gradient_check $row [checked $row [sequential 64 4] linear_row]]
    set case [case_of $check centre 1 1]
    set hand [expr {abs((512 - 16 * 0.005 * 512 / 31.5) / ((1008 - 16 * 0.005 + 15 * 1.005) / 1023.0) - 512)}]
    list [near [dict get $case inl] $hand 1e-6] [dict get $case code]
} -result {ok 512}

# The check reads only the first and last code of every segment; the direct
# sum over all 1024 codes must give the same worst for each case
tcltest::test direct-sum {extremes of the segments against every code, committed order} -body {
    set row [row]
    set order [fieldsizer::read_order $committed $row]
    set geometry [fieldsizer::row_geometry $row]
    set blocks [fieldsizer::slot_blocks $geometry $order]
    set result {}
    foreach model {centre blocks} {
        foreach linear {1 -1} {
            set errors [fieldsizer::gradient_errors $row $geometry $blocks $linear -1 $model]
            set fast [lindex [fieldsizer::gradient_inl $row [dict get $order thermometer] \
                [dict get $order lsb_slot] $errors] 0]
            lappend result [near $fast [direct_inl $row $order $errors] 1e-9]
        }
    }
    return $result
} -result {ok ok ok ok}

# Block widths move the slots: with a local block of 1 pitch and a global
# array of 2, the row is 64 + 4 + 2 = 70 pitches, and slot 0 sits at -34.5
# The loads sit beside the global array, so with loads of 1 pitch the row
# is 71 pitches, slot 0 sits at -35, and group 2's block at 37 + 8.5 - 35.5
tcltest::test geometry-loads {slot and block positions with the loads' width, by hand} -body {
    set geometry [fieldsizer::row_geometry [row global_width 2 load_width 1]]
    list [lindex [dict get $geometry slot_x] 0] [lindex [dict get $geometry slot_x] 8] \
        [lindex [dict get $geometry block_x] 0] [lindex [dict get $geometry block_x] 2] \
        [dict get $geometry end]
} -result {-35.0 -26.0 -27.0 10.0 35.0}

tcltest::test geometry {slot and block positions with block widths, by hand} -body {
    set geometry [fieldsizer::row_geometry [row global_width 2]]
    list [lindex [dict get $geometry slot_x] 0] [lindex [dict get $geometry slot_x] 8] \
        [lindex [dict get $geometry block_x] 0] [lindex [dict get $geometry block_x] 2] \
        [dict get $geometry end]
} -result {-34.5 -25.5 -26.5 9.5 34.5}

# ----------------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------------

tcltest::test worst-orders {the largest case in either order, the first of equals} -body {
    set low  {model centre linear 1 quadratic 1 inl 0.1 code 1}
    set high {model blocks linear -1 quadratic 1 inl 0.3 code 2}
    set same {model centre linear -1 quadratic -1 inl 0.3 code 3}
    list [dict get [fieldsizer::worst_case [list $low $high]] code] \
        [dict get [fieldsizer::worst_case [list $high $low]] code] \
        [dict get [fieldsizer::worst_case [list $same $high]] code]
} -result {2 2 3}

# Unequal amplitudes move the worst signs; the reported case is the largest
# of the eight in both settings
tcltest::test worst-signs {worst signs under unequal amplitudes in both orders} -body {
    set result {}
    foreach {linear quadratic} {0.01 0.005 0.005 0.01} {
        set row [row gradient_linear $linear gradient_quadratic $quadratic]
        foreach path [list $committed [file join $cases sequential.tcl]] {
            set check [fieldsizer::gradient_check $row [fieldsizer::read_order $path $row]]
            set largest [tcl::mathfunc::max {*}[lmap case [dict get $check cases] {dict get $case inl}]]
            set worst [dict get $check worst]
            lappend result [expr {[dict get $worst inl] == $largest}] \
                [dict get $worst linear][dict get $worst quadratic]
        }
    }
    return $result
} -result {1 -1-1 1 1-1 1 1-1 1 1-1}

tcltest::test worst-models {worst model is the centre for one order and the blocks for another} -body {
    set row [fieldsizer::read_row $row16]
    set blocks [fieldsizer::gradient_check $row \
        [fieldsizer::read_order [file join $cases blocks_worst.tcl] $row]]
    set centre [fieldsizer::gradient_check $row [checked $row [sequential 16 4] sequential16]]
    list [dict get $blocks worst model] [dict get $centre worst model]
} -result {blocks centre}

# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------
# The sequential row's worst is scaled to the budget through both
# amplitudes. The endpoint line makes the worst slightly less than
# proportional to the amplitude, so the scale is corrected twice; 0.2 %
# either side then moves the worst just inside and just past 0.2 LSB.

proc sequential_worst {amplitude} {
    set row [row gradient_linear $amplitude gradient_quadratic $amplitude]
    set path [file join $::cases sequential.tcl]
    dict get [fieldsizer::gradient_check $row [fieldsizer::read_order $path $row]] worst inl
}

tcltest::test budget-edge {a worst just inside and just past 0.2 LSB} -body {
    set amplitude 0.01
    foreach pass {1 2 3} {
        set amplitude [expr {$amplitude * 0.2 / [sequential_worst $amplitude]}]
    }
    set result {}
    foreach step {0.998 1.002} {
        set row [row gradient_linear [expr {$amplitude * $step}] gradient_quadratic [expr {$amplitude * $step}]]
        set check [fieldsizer::gradient_check $row \
            [fieldsizer::read_order [file join $cases sequential.tcl] $row]]
        set inl [dict get $check worst inl]
        lappend result [expr {$inl > 0.199 && $inl < 0.201}] [expr {$inl < 0.2}] [dict get $check met]
    }
    return $result
} -result {1 1 1 1 0 0}

# ----------------------------------------------------------------------------
# Orders of the design
# ----------------------------------------------------------------------------

tcltest::test committed-order {committed order: interleaved, within the budget with margin} -body {
    set row [fieldsizer::read_row design/synapse_dac/dac_spec.tcl]
    set order [fieldsizer::read_order $committed $row]
    set check [fieldsizer::gradient_check $row $order]
    puts [format "    committed order: worst |INL| %.4f LSB" [dict get $check worst inl]]
    list [fieldsizer::interleaved $order 4] [expr {[dict get $check worst inl] < 0.15}] \
        [expr {[dict get $order lsb_slot] in [fieldsizer::group_end_slots $row]}]
} -result {1 1 0}

# A sequential order fails both models, at 0.33 LSB or more against the
# blocks
tcltest::test sequential-order {sequential order misses in both models} -body {
    set row [row]
    set order [fieldsizer::read_order [file join $cases sequential.tcl] $row]
    set check [fieldsizer::gradient_check $row $order]
    set centre [tcl::mathfunc::max {*}[lmap case [dict get $check cases] {
        expr {[dict get $case model] eq "centre" ? [dict get $case inl] : 0}}]]
    set blocks [tcl::mathfunc::max {*}[lmap case [dict get $check cases] {
        expr {[dict get $case model] eq "blocks" ? [dict get $case inl] : 0}}]]
    puts [format "    sequential order: %.4f LSB to the centre, %.4f LSB to the blocks" $centre $blocks]
    list [fieldsizer::interleaved $order 4] [dict get $check met] [expr {$centre > 1}] [expr {$blocks >= 0.33}]
} -result {0 0 1 1}

tcltest::test search-small {the search on a row of 16 slots: interleaved, every slot once, met} -body {
    set row [fieldsizer::read_row $row16]
    set order [fieldsizer::search_order $row]
    set order [checked $row $order search16]
    set check [fieldsizer::gradient_check $row $order]
    list [fieldsizer::interleaved $order 4] [dict get $check met] \
        [lsort -integer [concat [dict get $order thermometer] [dict get $order lsb_slot]]]
} -result {1 1 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}

# ----------------------------------------------------------------------------
# Groups of the Monte Carlo (review case T4)
# ----------------------------------------------------------------------------
# Today's unit at ff_m40, sigma 1.054 %, and a group sigma of
# sigma sqrt(2/16). Consecutive groups put one group's gain error on a
# quarter of the codes in a row, so the INL yield falls.

proc t4_yield {path} {
    set row [row]
    set placement [fieldsizer::order_groups [fieldsizer::read_order $path $row]]
    set model [dict create bits 10 thermometer_bits 6 groups 4 \
        element_groups [dict get $placement element_groups] lsb_group [dict get $placement lsb_group] \
        sigma_unit 0.01054 sigma_group [expr {0.01054 * sqrt(2.0 / 16)}] sigma_split 0.004 \
        inl_limit 1 dnl_limit 0.5 image_dbc -66 record 256 cycles 31 dies 4000 seed 20261219]
    dict get [fieldsizer::monte_carlo $model] inl_yield
}

tcltest::test t4-groups {consecutive groups drop the INL yield at ff_m40} -body {
    set interleaved [t4_yield $committed]
    set consecutive [t4_yield [file join $cases sequential.tcl]]
    puts [format "    INL yield %.4f with the committed order, %.4f with consecutive groups" \
        $interleaved $consecutive]
    list [expr {$interleaved >= 0.99}] [expr {$consecutive < 0.6}]
} -result {1 1}

tcltest::test model-groups {a Monte Carlo model with a wrong group list is refused} -body {
    set model [dict create bits 10 thermometer_bits 6 groups 4 element_groups {0 1 2} lsb_group 3 \
        sigma_unit 0.01 sigma_group 0 sigma_split 0 inl_limit 1 dnl_limit 0.5 image_dbc -66 \
        record 256 cycles 31 dies 10 seed 1]
    set long [lrepeat 63 0]
    list [lindex [refused fieldsizer::monte_carlo $model] 1] \
        [lindex [refused fieldsizer::monte_carlo [dict replace $model element_groups $long lsb_group 4]] 1] \
        [lindex [refused fieldsizer::monte_carlo [dict replace $model element_groups [lreplace $long 5 5 x]]] 1]
} -result {{the Monte Carlo model gives the group of 3 thermometer elements, not 63} {the Monte Carlo model names group '4', but its groups are 0 to 3} {the Monte Carlo model names group 'x', but its groups are 0 to 3}}

# ----------------------------------------------------------------------------
# Bad order files
# ----------------------------------------------------------------------------
# Each fails with a message naming the fault, prints no table and exits 1.

proc bad_order {name edit} {
    set path [edited [file join $::cases sequential.tcl] $name.tcl $edit]
    lassign [run gradient $path -spec $::spec] code output
    list $code [string map [list $path ORDER] $output]
}

tcltest::test order-missing {a missing order file} -body {
    lassign [run gradient [file join $runs none.tcl] -spec $spec] code output
    list $code [string map [list [file join $runs none.tcl] ORDER] $output]
} -result {1 {fieldsizer: order file ORDER does not exist; run 'make order'}}

tcltest::test order-garbled {an unbalanced brace} -body {
    bad_order garbled {"thermometer \{" "thermometer \{\{"}
} -result {1 {fieldsizer: order file ORDER is not a dict of names and values}}

tcltest::test order-lacks-slot {an element left out} -body {
    bad_order lacks {" 62\n\}" "\n\}"}
} -result {1 {fieldsizer: order file ORDER places 62 thermometer elements, not 63}}

tcltest::test order-slot-twice {a slot given twice} -body {
    bad_order twice {" 61 62\n" " 61 61\n"}
} -result {1 {fieldsizer: order file ORDER gives slot 61 twice}}

tcltest::test order-lsb-twice {the LSB cell in an element's slot} -body {
    bad_order lsb_twice {"lsb_slot     63" "lsb_slot     0"}
} -result {1 {fieldsizer: order file ORDER gives slot 0 twice}}

tcltest::test group-end-slots {group-end slots of rows of 2, 4 and 8 groups} -body {
    list [fieldsizer::group_end_slots [row groups 2]] [fieldsizer::group_end_slots [row]] \
        [fieldsizer::group_end_slots [row groups 8]]
} -result {{} {15 47} {7 15 23 39 47 55}}

tcltest::test order-slot-range {a slot past the row} -body {
    bad_order range {" 61 62\n" " 61 64\n"}
} -result {1 {fieldsizer: the slot of thermometer element 62 in ORDER is '64', not a slot number from 0 to 63}}

tcltest::test order-lsb-garbled {an LSB slot that is no number} -body {
    bad_order lsb_garbled {"lsb_slot     63" "lsb_slot     6x"}
} -result {1 {fieldsizer: lsb_slot of ORDER is '6x', not a slot number from 0 to 63}}

tcltest::test order-no-group {a group that does not exist} -body {
    bad_order group {"    3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3" "    3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 4"}
} -result {1 {fieldsizer: order file ORDER puts slot 63 in group '4', which does not exist; groups are 0 to 3}}

tcltest::test order-split-group {a slot of one span in another group} -body {
    bad_order split {"    3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3" "    3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 2"}
} -result {1 {fieldsizer: order file ORDER puts slot 63 in group 2, but slots 48 to 63 form one group around its local block}}

tcltest::test order-unknown-key {a key that an order file does not hold} -body {
    bad_order key {"groups       4" "groups       4\nseed 3"}
} -result {1 {fieldsizer: order file ORDER has an unknown key 'seed'}}

tcltest::test order-slots {an order of another row} -body {
    bad_order slots {"slots        64" "slots        32"}
} -result {1 {fieldsizer: order file ORDER has 32 slots, but 6 thermometer bits need 64}}

tcltest::test order-not-read-as-spec {a folder given as the order} -body {
    lassign [run gradient $runs -spec $spec] code output
    list $code [string map [list $runs ORDER] $output]
} -result {1 {fieldsizer: cannot read order file ORDER, which is a folder}}

# ----------------------------------------------------------------------------
# Row of the specification
# ----------------------------------------------------------------------------

tcltest::test row-bad {odd groups, spans of odd count, negative width, zero budget} -body {
    list [lindex [refused row groups 3] 1] [lindex [refused row groups 64] 1] \
        [lindex [refused row local_width -1] 1] [lindex [refused row gradient_budget 0] 1] \
        [lindex [refused row load_width -0.5] 1]
} -result {{groups must be an even number that divides the 64 slots into spans of an even count, so that every local block and the global array sit between two slots, not '3'} {groups must be an even number that divides the 64 slots into spans of an even count, so that every local block and the global array sit between two slots, not '64'} {local_width must not be negative, not -1.0} {gradient_budget must be positive, not 0.0} {load_width must not be negative, not -0.5}}

tcltest::test row-missing-key {a specification without the budget} -body {
    set path [edited $row16 nobudget.tcl {"gradient_budget    0.2" ""}]
    lassign [run gradient [file join $cases blocks_worst.tcl] -spec $path] code output
    list $code [string map [list $path SPEC] $output]
} -result {1 {fieldsizer: specification SPEC has no 'gradient_budget'}}

# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

tcltest::test front-miss {a missed budget prints the table and the miss, and exits 1} -body {
    lassign [run gradient [file join $cases sequential.tcl] -spec $spec] code output
    list $code [llength [split $output \n]] [lindex [split $output \n] end]
} -result {1 10 {gradient check missed: worst |INL| 1.7227 LSB exceeds the budget of 0.2 LSB (linear +, quadratic -, referred to the row's centre, code 335)}}

tcltest::test front-met {the committed order passes and exits 0} -body {
    lassign [run gradient $committed -spec design/synapse_dac/dac_spec.tcl] code output
    list $code [string match "gradient check met: *" [lindex [split $output \n] end]]
} -result {0 1}

tcltest::test front-usage {a call without -spec is a usage error} -body {
    lindex [run gradient $committed] 0
} -result 2

tcltest::test front-order-out {order writes its file whole, and nothing from a bad specification} -body {
    set out [file join $runs order16.tcl]
    set bad [edited $row16 bad16.tcl {"groups             4" "groups             3"}]
    set failed [file join $runs failed.tcl]
    lassign [run order $row16 -out $out] code
    lassign [run order $bad -out $failed] bad_code
    set row [fieldsizer::read_row $row16]
    list $code [dict get [fieldsizer::read_order $out $row] slots] $bad_code \
        [file exists $failed] [file exists $failed.partial]
} -result {0 16 1 0 0}

cd $root
tcltest::cleanupTests
