# ============================================================================
# cell_bench.test    Least-margin pick of the cell bench
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build tests cell_bench]
file delete -force $runs
file mkdir $runs

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# The bench's own lines of the least source and cascode margins, as
# committed
proc pick_lines {} {
    set stream [open [file join $::root benches cell_body.spice]]
    set lines [split [read $stream] \n]
    close $stream
    set first [lsearch -regexp $lines {^let margin_source_mv\s+=}]
    set last  [lsearch -regexp $lines {^let margin_cascode_mv\s+=}]
    if {$first < 0 || $last < $first} {
        error "benches/cell_body.spice holds no margin pick"
    }
    join [lrange $lines $first $last] \n
}

# Run the pick on given margins in V; return the two least margins in mV,
# or an error where ngspice fails
proc pick {case margins} {
    set folder [file join $::runs $case]
    file mkdir $folder
    set deck "* margin pick, case $case\nvnode node 0 1\nrload node 0 1k\n.control\nop\n"
    foreach {name value} $margins {
        append deck "let $name = $value\n"
    }
    append deck "[pick_lines]\nprint margin_source_mv margin_cascode_mv\n.endc\n.end\n"
    set stream [open [file join $folder run.sp] w]
    puts -nonewline $stream $deck
    close $stream
    set code [catch {exec ngspice -b [file join $folder run.sp] 2>@1} output]
    if {$code || [regexp -line {^\s*(Error|ERROR)\y} $output]} {
        error "ngspice failed on case $case"
    }
    foreach name {margin_source_mv margin_cascode_mv} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "case $case printed no $name"
        }
        lappend result [format %.1f $value]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

tcltest::test negative-second {a negative margin of half B is the least} -body {
    pick negative_second {source_a 0.1 source_b -0.05 cascode_a 0.2 cascode_b -0.03}
} -result {-50.0 -30.0}

tcltest::test negative-first {a negative margin of half A is the least} -body {
    pick negative_first {source_a -0.05 source_b 0.1 cascode_a -0.03 cascode_b 0.2}
} -result {-50.0 -30.0}

tcltest::test unequal-both-orders {the lesser of unequal margins, in both orders} -body {
    list [pick order_ab {source_a 0.08 source_b 0.07 cascode_a 0.075 cascode_b 0.074}] \
         [pick order_ba {source_a 0.07 source_b 0.08 cascode_a 0.074 cascode_b 0.075}]
} -result {{70.0 74.0} {70.0 74.0}}

tcltest::test missing-margin {a margin that the bench did not compute fails the run} -body {
    catch {pick missing {source_a 0.08 cascode_a 0.075 cascode_b 0.074}}
} -result 1

tcltest::cleanupTests
