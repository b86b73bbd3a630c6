# ============================================================================
# latch.test    Measures of the latch bench on synthetic waveforms
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches latch.sp]
set runs  [file join $root build tests latch]
file delete -force $runs
file mkdir $runs

# ----------------------------------------------------------------------------
# Synthetic cells
# ----------------------------------------------------------------------------
# The bench runs as it stands, its measures and arithmetic untouched, with
# each dac_cell instance swapped for a cell of its own whose switch gates,
# common switch nodes and VDDD current are PWL sources of known shape. No
# kit models are loaded. CLK falls at 25 ns and rises at 50 and 100 ns; the
# setup lines change at 27 and 77 ns.
#
# A transition is {start rise fall}: both gates start moving start ns after
# the edge, the rising one from 0 to 1.8 V in rise ns and the falling one
# from 1.8 to 0 V in fall ns. They cross rise*fall/(rise+fall) ns after the
# start, at 1.8*fall/(rise+fall) V.

set level 1.8

# PWL text of a node that starts at initial and then makes each move
# {at duration to}, times in ns
proc pwl {initial moves} {
    set points [list 0 $initial]
    foreach move [lsort -real -index 0 $moves] {
        lassign $move at duration to
        lappend points ${at}n [lindex $points end] [expr {$at + $duration}]n $to
    }
    return "pwl([join $points])"
}

# Gate moves of one half through a list of {edge up transition}. A half that
# goes up has GP rising and GN falling.
proc gates {high_first transitions} {
    global level
    set gp {}
    set gn {}
    foreach item $transitions {
        lassign $item edge up transition
        lassign $transition start rise fall
        set at [expr {$edge + $start}]
        if {$up} {
            lappend gp [list $at $rise $level]
            lappend gn [list $at $fall 0]
        } else {
            lappend gp [list $at $fall 0]
            lappend gn [list $at $rise $level]
        }
    }
    set gp_first [expr {$high_first ? $level : 0}]
    set gn_first [expr {$high_first ? 0 : $level}]
    list [pwl $gp_first $gp] [pwl $gn_first $gn]
}

# A cell whose halves make the transitions a1 b1 (A up, B down) at first
# and a2 b2 at second; swapped runs every gate the other way round.
proc switching {name first second transitions {swapped 0} {common {}} {supply {}}} {
    set a [list [list $first 1 [dict get $transitions a1]] [list $second 0 [dict get $transitions a2]]]
    set b [list [list $first 0 [dict get $transitions b1]] [list $second 1 [dict get $transitions b2]]]
    if {$swapped} {
        set a [lmap item $a {lreplace $item 1 1 [expr {![lindex $item 1]}]}]
        set b [lmap item $b {lreplace $item 1 1 [expr {![lindex $item 1]}]}]
    }
    lassign [gates $swapped $a] gpa gna
    lassign [gates [expr {!$swapped}] $b] gpb gnb
    set text ".subckt synthetic_$name outp outn ta tb clk vbs vbc vdda vddd vss
vgpa  gpa  0  $gpa
vgna  gna  0  $gna
vgpb  gpb  0  $gpb
vgnb  gnb  0  $gnb"
    foreach half {a b} {
        set moves [expr {[dict exists $common $half] ? [dict get $common $half] : {}}]
        append text "\nvx$half  x$half  0  [pwl 0.9 $moves]"
    }
    append text "\n$supply\n.ends synthetic_$name"
}

# An LSB cell whose bits of half A all make the transitions a1 and a2 of
# half A, and those of half B those of half B; late moves one bit's first
# transition to {bit transition}. Its common nodes hold still.
proc lsb_switching {first second transitions {late {}}} {
    set text ".subckt synthetic_xlsb outp outn la3 la2 la1 la0 lb3 lb2 lb1 lb0 clk vbs vbc vdda vddd vss"
    foreach side {a3 a2 a1 a0 b3 b2 b1 b0} {
        set half [string index $side 0]
        set one [dict get $transitions ${half}1]
        if {[lindex $late 0] eq $side} {
            set one [lindex $late 1]
        }
        set up [expr {$half eq "a"}]
        lassign [gates [expr {!$up}] [list [list $first $up $one] \
                     [list $second [expr {!$up}] [dict get $transitions ${half}2]]]] gp gn
        append text "\nvgp$side  gp$side  0  $gp\nvgn$side  gn$side  0  $gn\nvx$side  x$side  0  0.9"
    }
    append text "\n.ends synthetic_xlsb"
}

# A hold cell holds A on to OUTP and B on to OUTN, or lets its on gates sag
# to 1.5 V and its off gates rise to 0.3 V at 30 ns, in the low phase.
proc hold_cell {number lost} {
    global level
    set sag  [expr {$lost ? {{30 0.1 1.5}} : {}}]
    set rise [expr {$lost ? {{30 0.1 0.3}} : {}}]
    return ".subckt synthetic_xhold$number outp outn ta tb clk vbs vbc vdda vddd vss
vgpa  gpa  0  [pwl $level $sag]
vgna  gna  0  [pwl 0 $rise]
vgpb  gpb  0  [pwl 0 $rise]
vgnb  gnb  0  [pwl $level $sag]
vxa   xa   0  0.9
vxb   xb   0  0.9
.ends synthetic_xhold$number"
}

# bias replica and output_low, which the sign-off includes
set replica {.subckt bias_replica vdd vbs vbc
rbs_top  vdd  vbs  95k
rbs_foot vbs  0    85k
rbc_top  vdd  vbc  45k
rbc_foot vbc  0    135k
.ends bias_replica
.param output_low = 1.24}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# The bench's text with every dac_cell instance given its synthetic cell
proc deck {case cells} {
    global bench replica
    set stream [open $bench]
    set lines [split [read $stream] \n]
    close $stream
    set body {}
    set replaced 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.end\s*$} $line]} {
            continue
        }
        if {[regsub {^(x\w+)(\s.*\s)(dac|lsb)_cell\s*$} $line {\1\2synthetic_\1} line]} {
            incr replaced
        }
        lappend body $line
    }
    if {$replaced != 10} {
        error "the bench has $replaced cell instances, not the 10 this test feeds"
    }
    return "latch.test case $case\n$replica\n$cells\n[join $body \n]\n.end"
}

# Run a case; return its figures as a dict and its faults as a list, in
# the terms of the sign-off: an error line or a failed measure voids a run.
proc simulate {case cells} {
    global env runs
    set folder [file join $runs $case]
    file mkdir $folder
    set stream [open [file join $folder .spiceinit] w]
    puts $stream "set num_threads=1\nset numdgt=10"
    close $stream
    set path [file join $folder $case.sp]
    set stream [open $path w]
    puts $stream [deck $case $cells]
    close $stream
    set env(SPICE_USERINIT_DIR) $folder
    set code [catch {exec ngspice -b $path 2>@1} output]
    set figures {}
    set faults {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
        if {[regexp {^\s*(Error|ERROR)\y|failed!|Warning from checkvalid|Timestep too small|aborted} $line]} {
            lappend faults [string trim $line]
        }
    }
    if {$code && $faults eq {}} {
        lappend faults "ngspice exited with an error"
    }
    list $figures $faults
}

# The figures that miss their expected values, as name value expected
proc misses {figures expected} {
    set missed {}
    dict for {name want} $expected {
        lassign $want value tolerance
        if {![dict exists $figures $name]} {
            lappend missed $name none $value
        } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
            lappend missed $name [dict get $figures $name] $value
        }
    }
    return $missed
}

# ----------------------------------------------------------------------------
# Case parts
# ----------------------------------------------------------------------------
# The good case's main cell, by hand:
#   a1 {1.00 0.1 0.4}: crosses 0.1*0.4/0.5 = 0.080 ns after its start, at
#      1.8*0.4/0.5 = 1.44 V, so 1.0800 ns after the edge
#   b1 {1.02 0.1 0.4}: 1.1000 ns, 1.44 V
#   a2 {1.05 0.1 0.2}: 0.1*0.2/0.3 = 0.06667 ns after its start, at
#      1.8*0.2/0.3 = 1.20 V, so 1.11667 ns
#   b2 {1.00 0.1 0.4}: 1.0800 ns, 1.44 V
# skew = 1.11667 - 1.0800 = 0.03667 ns, crossover 1.20 V.
# XA and XB first rise 200 mV, then dip by 50, 20, 30 and 70 mV, so the dip
# is 70 mV; a measure that took the rise would give 200.
# The setup cell, against the same delays:
#   a1 {1.05 0.1 0.4}: 1.1300 - 1.0800 = 0.0500 ns
#   a2 {1.00 0.1 0.2}: 1.06667 - 1.11667 = -0.0500 ns
#   b1 {1.14 0.1 0.4}: 1.2200 - 1.1000 = 0.1200 ns
#   b2 {0.98 0.1 0.4}: 1.0600 - 1.0800 = -0.0200 ns
# so setup is 0.12 ns. A negative value after the largest catches a list
# that ngspice would read as a difference.
# VDDD carries 1 uA and a pulse of 10 uA, 0.9 ns flat with 0.1 ns edges,
# 10 fC, in each update: 1 + 10 fC / 50 ns = 1.2 uA.

set main {a1 {1.00 0.1 0.4} b1 {1.02 0.1 0.4} a2 {1.05 0.1 0.2} b2 {1.00 0.1 0.4}}
set early {a1 {1.05 0.1 0.4} b1 {1.14 0.1 0.4} a2 {1.00 0.1 0.2} b2 {0.98 0.1 0.4}}

proc dips {edge first second} {
    list [list $edge 0.05 1.1] [list [expr {$edge + 0.3}] 0.1 0.9] \
        [list [expr {$edge + 1.1}] 0.1 [expr {0.9 - $first}]] [list [expr {$edge + 1.2}] 0.2 0.9] \
        [list [expr {$edge + 50 + 1.1}] 0.1 [expr {0.9 - $second}]] [list [expr {$edge + 51.2}] 0.2 0.9]
}
set common [dict create a [dips 50 0.050 0.020] b [dips 50 0.030 0.070]]
set supply "iddd   vddd  vss  dc 1u\nipulse vddd  vss  pulse(0 10u 30n 0.1n 0.1n 0.9n 50n)"

# Cells of a case: the main transitions, the hold cells that lose their
# gates (1 is the earliest offset), and whether the main cell is swapped
proc cells {transitions lost {swapped 0} {late {}}} {
    global early common supply
    set text [switching xdut 50 100 $transitions $swapped $common $supply]
    append text \n [lsb_switching 50 100 $transitions $late]
    append text \n [switching xsetup 27 77 $early]
    for {set number 1} {$number <= 7} {incr number} {
        append text \n [hold_cell $number [expr {$number in $lost}]]
    }
    return $text
}

# The hold cells change at -100 -75 -50 -25 0 50 100 ps; in the good case
# the two earliest lose their gates, so hold is -0.05 ns.
set good_figures {
    skew_ns  {0.036667 0.0001}
    cross_v  {1.2 0.001}
    dip_mv   {70 0.01}
    setup_ns {0.12 0.0001}
    hold_ns  {-0.05 0.0001}
    iddd_ua  {1.2 0.001}
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

tcltest::test latch-good {every figure against the hand values} -body {
    lassign [simulate good [cells $main {1 2}]] figures faults
    list [misses $figures $good_figures] $faults
} -result {{} {}}

# Every gate the other way: A starts on OUTN, so at the first edge its GN
# rises in 0.1 ns and its GP falls in 0.4 ns. The crossings stand where they
# were.
tcltest::test latch-swapped {gates swapped, GN rising at the first edge} -body {
    lassign [simulate swapped [cells $main {1 2} 1]] figures faults
    list [misses $figures $good_figures] $faults
} -result {{} {}}

# The falling gate fast and the rising one slow: a1 {1.00 0.4 0.1} crosses
# 0.080 ns after its start at 1.8*0.1/0.5 = 0.36 V, the low crossover of
# drivers skewed the wrong way.
tcltest::test latch-slow-rise {a slow rising gate gives a low crossover} -body {
    lassign [simulate slow_rise [cells [dict replace $main a1 {1.00 0.4 0.1}] {1 2}]] figures faults
    list [misses $figures {cross_v {0.36 0.001} skew_ns {0.036667 0.0001}}] $faults
} -result {{} {}}

# b2 {4.90 0.1 0.4} crosses 4.98 ns after the edge, inside the 5 ns window:
# skew = 4.98 - 1.08 = 3.90 ns, and setup for b2 1.06 - 4.98 = -3.92 ns
# leaves 0.12 ns of b1 the largest.
tcltest::test latch-window-inside {a crossing just inside the window} -body {
    lassign [simulate window_inside [cells [dict replace $main b2 {4.90 0.1 0.4}] {1 2}]] figures faults
    list [misses $figures {skew_ns {3.90 0.0001} setup_ns {0.12 0.0001}}] $faults
} -result {{} {}}

# b2 {4.95 0.1 0.4} crosses 5.03 ns after the edge, past the window
tcltest::test latch-window-past {a crossing just past the window voids the run} -body {
    lassign [simulate window_past [cells [dict replace $main b2 {4.95 0.1 0.4}] {1 2}]] figures faults
    string match {*meas tran cross_b2 * failed!*} $faults
} -result 1

# A latch that passes its lines in the low phase: A switches 0.08 ns after
# its line edge at 27 and 77 ns, B after its at 34 and 84 ns, that is 22.92
# and 15.92 ns before the rising edges, so skew is 7.00 ns.
tcltest::test latch-transparent {a latch that does not retime shows the line spread} -body {
    set transparent {a1 {-23.00 0.1 0.4} b1 {-16.00 0.1 0.4} a2 {-23.00 0.1 0.4} b2 {-16.00 0.1 0.4}}
    lassign [simulate transparent [cells $transparent {1 2}]] figures faults
    list [misses $figures {skew_ns {7.00 0.0001}}] $faults
} -result {{} {}}

# Bit 1 of half B of the LSB cell starts its first transition 0.2 ns late,
# {1.22 0.1 0.4}, so it crosses at 1.30 ns and skew = 1.30 - 1.08 = 0.22 ns
tcltest::test latch-lsb-late {a late bit of the LSB cell sets the skew} -body {
    lassign [simulate lsb_late [cells $main {1 2} 0 {b1 {1.22 0.1 0.4}}]] figures faults
    list [misses $figures {skew_ns {0.22 0.0001} cross_v {1.2 0.001}}] $faults
} -result {{} {}}

# Hold cell 5 (0 ps) loses its gates though 3 and 4 hold, so the line must
# stay until 50 ps, the offset of cell 6.
tcltest::test latch-hold-chain {hold is the offset from which every later one holds} -body {
    lassign [simulate hold_chain [cells $main {1 2 5}]] figures faults
    list [misses $figures {hold_ns {0.05 0.0001}}] $faults
} -result {{} {}}

tcltest::test latch-hold-none {a latch that loses its gates at every offset voids the run} -body {
    lassign [simulate hold_none [cells $main {1 2 3 4 5 6 7}]] figures faults
    list [dict exists $figures hold_ns] [string match {*Error: the hold cells lose*} $faults]
} -result {0 1}

# Half B's gates stay where the first edge left them, so at the second edge
# they never cross
tcltest::test latch-garbled {gates that never cross void the run} -body {
    set stuck "vgpb  gpb  0  [pwl 1.8 {{51.02 0.4 0}}]\nvgnb  gnb  0  [pwl 0 {{51.02 0.1 1.8}}]"
    set text [regsub -line {^vgpb .*\n^vgnb .*$} [cells $main {1 2}] $stuck]
    lassign [simulate garbled $text] figures faults
    list [string match *51.02n* $text] [string match {*meas tran cross_b2 * failed!*} $faults]
} -result {1 1}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
