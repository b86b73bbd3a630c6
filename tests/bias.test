# ============================================================================
# bias.test    Figures of the bias bench against stand-in cells
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set runs   [file join $root build tests bias]
set kit    [file join $env(PDK_ROOT) sky130A libs.tech combined]
set stands [file join $root tests cases bias]
file delete -force $runs
file mkdir $runs

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc write {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return [list $value expected $expected]
}

# A run that must fail inside ngspice, not for want of it
proc fails {script} {
    list [catch {uplevel 1 $script} message] [string match {ngspice failed on case *} $message]
}

# The tt models and the resistors as the sign-off header loads them, without
# mismatch
set header "* tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $kit/continuous/parameters_fet_tt.spice
.include $kit/continuous/parameters_res_nom.spice
.include $kit/continuous/parameters_cap_nom.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/tt.spice
.include $kit/rescap/res_typical__cap_typical.spice
.include $kit/rescap/res_typical__cap_typical__lin.spice
.option seed=1 klu
.temp 27
.param vdd=1.8
"

# Cells and bench parameters from the committed sizes
set cells [file join $runs cells]
exec [info nameofexecutable] [file join $root design synapse_dac netlist.tcl] \
    [file join $root design synapse_dac sizes.tcl] $cells 2>@1

set figure_names {ia_ua ib_ua margin_source_mv margin_cascode_mv supply_ua
                  vbs_v vbc_v load_ohm output_low_v group_pct
                  margin_source_a_mv margin_source_b_mv margin_cascode_a_mv margin_cascode_b_mv
                  margin_source_local_mv margin_cascode_local_mv}

# Cell text of each name: a stand-in of tests/cases/bias, or the netlist
# built from the sizes
proc cell {name} {
    global cells stands
    if {[string match *.spice $name]} {
        return [read_text [file join $stands $name]]
    }
    read_text [file join $cells $name.spice]
}

# Group currents of the ideal bias_global in uA, as parameters
proc currents {vbs {vbc {2 2 2 2}}} {
    set lines {}
    foreach kind {vbs vbc} values [list $vbs $vbc] {
        foreach value $values group {0 1 2 3} {
            lappend lines ".param ${kind}${group}_ua = $value"
        }
    }
    join $lines \n
}

# Run a deck body on the given cells in a folder of its own and return its
# figures as a dict. An ngspice error or a missing figure is an error of the
# run.
proc run_deck {case body cell_names params names} {
    global cells header runs

    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the path"
    }
    set folder [file join $runs $case]
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    write [file join $folder cells.spice] [join [lmap name $cell_names {cell $name}] \n]
    write [file join $folder run.sp] "* bias bench, case $case
$header$params
.include [file join $cells sizes.spice]
.include [file join $::root benches bias_replica.spice]
.include [file join $folder cells.spice]
$body"

    set code [catch {
        exec env SPICE_USERINIT_DIR=$folder ngspice -b [file join $folder run.sp] 2>@1
    } output]
    write [file join $folder run.log] $output

    # ngspice -b exits 0 after an error in its control section. Tcl's word
    # boundary is \y; \b would be a backspace.
    if {$code || [regexp -line {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted} $output]} {
        error "ngspice failed on case $case, see $folder/run.log"
    }
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]
                || ![string is double -strict $value]} {
            error "case $case printed no $name, see $folder/run.log"
        }
        dict set figures $name $value
    }
    return $figures
}

# Run benches/bias.sp unchanged, past its title line
proc bench {case cell_names params} {
    set text [read_text [file join $::root benches bias.sp]]
    set body [join [lrange [split $text \n] 1 end] \n]
    run_deck $case $body $cell_names $params $::figure_names
}

# ----------------------------------------------------------------------------
# Hand-made chain
# ----------------------------------------------------------------------------
# Ideal group currents into resistors of 200 kOhm on VBS and 650 kOhm on
# VBC, a cell of ideal halves of 2 and 1 uA, and ideal loads. VDDA carries
# IREF, 4 + 5 + 6 + 7 uA and 2 + 2.2 + 2.4 + 2.6 uA, 32.2 uA in all. The
# lower output is 1.8 V less 268.5375 uA through the larger load.

set hand_cells {global_ideal.spice local_resistors.spice cell_sources.spice load_resistors.spice}
set hand_params "[currents {4 5 6 7} {2 2.2 2.4 2.6}]\n"
set hand_loads  "$hand_params.param load_p_ohm = 1500\n.param load_n_ohm = 1700\n"
set low_hand [expr {1.8 - 1700 * 268.5375e-6}]

tcltest::test bias-hand-chain {supply, lines of group 0 and halves by hand} -body {
    set figures [bench hand_chain $hand_cells $hand_loads]
    list [near [dict get $figures supply_ua] 32.2 0.001] \
         [near [dict get $figures vbs_v] 0.8 1e-5] \
         [near [dict get $figures vbc_v] 1.3 1e-5] \
         [near [dict get $figures ia_ua] 2.0 1e-4] \
         [near [dict get $figures ib_ua] 1.0 1e-4]
} -result {ok ok ok ok ok}

tcltest::test bias-load-outn-lower {OUTN's larger load gives the lower output} -body {
    set figures [bench load_outn_lower $hand_cells $hand_loads]
    list [near [dict get $figures load_ohm] 1500 0.01] \
         [near [dict get $figures output_low_v] $low_hand 1e-6]
} -result {ok ok}

tcltest::test bias-load-outp-lower {OUTP's larger load gives the lower output} -body {
    set figures [bench load_outp_lower $hand_cells \
        "$hand_params.param load_p_ohm = 1700\n.param load_n_ohm = 1500\n"]
    list [near [dict get $figures load_ohm] 1700 0.01] \
         [near [dict get $figures output_low_v] $low_hand 1e-6]
} -result {ok ok}

# ----------------------------------------------------------------------------
# Group gains
# ----------------------------------------------------------------------------
# Ideal group currents into the bias_local netlist: each sense copies its
# replica 16 times, so the senses stand in the ratio of the VBS currents.
# With group 0 at 1.02 of the others, group_pct is
# 100 x (1.02 / 1.005 - 1) x sqrt(4/3) = 1.7234; at 0.98, -1.7407; with
# group 1 at 1.02 instead, 100 x (1 / 1.005 - 1) x sqrt(4/3) = -0.5745.

set group_cells {global_ideal.spice bias_local dac_cell load}

proc group_pct {case vbs} {
    dict get [bench $case $::group_cells "[currents $vbs]\n"] group_pct
}

proc group_hand {vbs} {
    set mean [expr {[tcl::mathop::+ {*}$vbs] / 4.0}]
    expr {100 * ([lindex $vbs 0] / $mean - 1) * sqrt(4.0 / 3)}
}

tcltest::test bias-group-equal {equal groups give no group gain} -body {
    near [group_pct group_equal {4 4 4 4}] 0 0.002
} -result ok

tcltest::test bias-group0-high {group 0 above the others} -body {
    near [group_pct group0_high {4.08 4 4 4}] [group_hand {4.08 4 4 4}] 0.01
} -result ok

tcltest::test bias-group0-low {group 0 below the others} -body {
    near [group_pct group0_low {3.92 4 4 4}] [group_hand {3.92 4 4 4}] 0.01
} -result ok

tcltest::test bias-group1-high {group 1 above the others lowers group 0} -body {
    near [group_pct group1_high {4 4.08 4 4}] [group_hand {4 4.08 4 4}] 0.01
} -result ok

# ----------------------------------------------------------------------------
# Netlists of the sizes
# ----------------------------------------------------------------------------
# The IREF diode and its two copies draw 3 uA and the groups 4 x (4 + 2) uA,
# 27 uA in all, and each half of 8 units takes 8/16 of 4 uA. A second deck
# reads the margins from the cell's own devices in place of the probes.

set sized_cells {bias_global bias_local dac_cell load}

# One run of the bench serves both tests
proc sized {} {
    global sized_figures
    if {![info exists sized_figures]} {
        set sized_figures [bench sized_chain $::sized_cells ""]
    }
    return $sized_figures
}

tcltest::test bias-sized-chain {supply and halves of the sized chain by hand} -body {
    set figures [sized]
    list [near [dict get $figures supply_ua] 27 0.5] \
         [near [dict get $figures ia_ua] 2 0.03] \
         [near [dict get $figures ib_ua] 2 0.03]
} -result {ok ok ok}

tcltest::test bias-sized-margins {probe margins against the cell's own devices, to 0.5 mV} -body {
    set figures [sized]
    set text [read_text [file join $root benches bias.sp]]
    set lines [split $text \n]
    set first [lsearch -exact $lines .control]
    if {$first < 0} {
        error "benches/bias.sp holds no control section"
    }
    set device sky130_fd_pr__nfet_01v8
    set body "[join [lrange $lines 1 [expr {$first - 1}]] \n]
.control
op
let source_a  = v(xdut.sa) - v(xdut.sa_1_1) - @m.xdut.xm1a_1_1.m$device\[vdsat\]
let source_b  = v(xdut.sb) - v(xdut.sb_1_1) - @m.xdut.xm1b_1_1.m$device\[vdsat\]
let cascode_a = v(xdut.xa) - v(xdut.sa) - @m.xdut.xm2a.m$device\[vdsat\]
let cascode_b = v(xdut.xb) - v(xdut.sb) - @m.xdut.xm2b.m$device\[vdsat\]
print source_a source_b cascode_a cascode_b
.endc
.end
"
    set own [run_deck sized_own $body $sized_cells "" {source_a source_b cascode_a cascode_b}]
    set source  [expr {1e3 * min([dict get $own source_a], [dict get $own source_b])}]
    set cascode [expr {1e3 * min([dict get $own cascode_a], [dict get $own cascode_b])}]
    list [near [dict get $figures margin_source_mv] $source 0.5] \
         [near [dict get $figures margin_cascode_mv] $cascode 0.5] \
         [expr {$source > 20 && $cascode > 20}]
} -result {ok ok 1}

# ----------------------------------------------------------------------------
# Least margins
# ----------------------------------------------------------------------------
# The bench's own lines of the two least margins, run on given margins in V

proc pick {case margins} {
    set lines [split [read_text [file join $::root benches bias.sp]] \n]
    set first [lsearch -regexp $lines {^let margin_source_mv\s+=}]
    set last  [lsearch -regexp $lines {^let margin_cascode_mv\s+=}]
    if {$first < 0 || $last < $first} {
        error "benches/bias.sp holds no margin pick"
    }
    set body "vnode node 0 1\nrload node 0 1k\n.control\nop\n"
    foreach {name value} $margins {
        append body "let $name = $value\n"
    }
    append body "[join [lrange $lines $first $last] \n]
print margin_source_mv margin_cascode_mv\n.endc\n.end\n"
    set figures [run_deck $case $body {} "" {margin_source_mv margin_cascode_mv}]
    lmap name {margin_source_mv margin_cascode_mv} {
        format %.1f [dict get $figures $name]
    }
}

tcltest::test bias-pick-both-orders {the lesser of unequal margins, in both orders} -body {
    list [pick pick_ab {source_a 0.08 source_b 0.07 cascode_a 0.075 cascode_b 0.074}] \
         [pick pick_ba {source_a 0.07 source_b 0.08 cascode_a 0.074 cascode_b 0.075}]
} -result {{70.0 74.0} {70.0 74.0}}

tcltest::test bias-pick-negative {a negative margin of either half is the least} -body {
    list [pick pick_negative_b {source_a 0.1 source_b -0.05 cascode_a 0.2 cascode_b -0.03}] \
         [pick pick_negative_a {source_a -0.05 source_b 0.1 cascode_a -0.03 cascode_b 0.2}]
} -result {{-50.0 -30.0} {-50.0 -30.0}}

# The halves' own margins and their difference over sqrt(2), which changes
# sign with the order: 20 mV and 10 mV apart read 14.142 and 7.071 mV
proc halves {case margins} {
    set lines [split [read_text [file join $::root benches bias.sp]] \n]
    set first [lsearch -regexp $lines {^let margin_source_a_mv\s+=}]
    set last  [lsearch -regexp $lines {^let margin_cascode_local_mv\s+=}]
    if {$first < 0 || $last < $first} {
        error "benches/bias.sp holds no margins of the halves"
    }
    set names {margin_source_a_mv margin_source_b_mv margin_cascode_a_mv margin_cascode_b_mv
               margin_source_local_mv margin_cascode_local_mv}
    set body "vnode node 0 1\nrload node 0 1k\n.control\nop\n"
    foreach {name value} $margins {
        append body "let $name = $value\n"
    }
    append body "[join [lrange $lines $first $last] \n]\nprint [join $names]\n.endc\n.end\n"
    set figures [run_deck $case $body {} "" $names]
    lmap name $names {
        format %.3f [dict get $figures $name]
    }
}

tcltest::test bias-halves-orders {each half's margins and their difference, in both orders} -body {
    list [halves halves_ab {source_a 0.09 source_b 0.07 cascode_a 0.16 cascode_b 0.15}] \
         [halves halves_ba {source_a 0.07 source_b 0.09 cascode_a 0.15 cascode_b 0.16}]
} -result {{90.000 70.000 160.000 150.000 14.142 7.071} {70.000 90.000 150.000 160.000 -14.142 -7.071}}

tcltest::test bias-pick-missing {a margin that the bench did not compute fails the run} -body {
    fails {pick pick_missing {source_a 0.08 cascode_a 0.075 cascode_b 0.074}}
} -result {1 1}

# ----------------------------------------------------------------------------
# Failing runs
# ----------------------------------------------------------------------------
# Without SA in the cell, the probe's control node floats and the operating
# point fails.

tcltest::test bias-no-local {a netlist without bias_local fails} -body {
    fails {bench no_local {global_ideal.spice cell_sources.spice load_resistors.spice} $hand_loads}
} -result {1 1}

tcltest::test bias-garbled-global {a bias_global cut off mid-line fails} -body {
    fails {bench garbled_global [lreplace $hand_cells 0 0 global_garbled.spice] $hand_loads}
} -result {1 1}

tcltest::test bias-short-ports {a bias_global with two groups fails} -body {
    fails {bench short_ports [lreplace $hand_cells 0 0 global_short_ports.spice] $hand_loads}
} -result {1 1}

tcltest::test bias-cell-no-sa {a dac_cell without the node SA fails} -body {
    fails {bench cell_no_sa [lreplace $hand_cells 2 2 cell_no_sa.spice] $hand_loads}
} -result {1 1}

tcltest::cleanupTests
