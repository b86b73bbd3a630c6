# ============================================================================
# cost.test    Time split script of the cost bench
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set runs [file join $root build tests cost]
set kit  [file join $env(PDK_ROOT) sky130A libs.tech combined]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc write {path text} {
    set stream [open $path w]
    puts $stream $text
    close $stream
}

# Run cost.sh on a header and a netlist in a folder of its own; return the
# exit code and the output.
proc cost {case header netlist} {
    global env root runs

    set folder [file join $runs $case]
    file delete -force $folder
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa"
    if {$header ne ""} {
        write [file join $folder header.spice] $header
    }
    if {$netlist ne ""} {
        write [file join $folder cells.spice] $netlist
    }

    set env(SIGNOFF_DIR)       $folder
    set env(SIGNOFF_HEADER)    [file join $folder header.spice]
    set env(SIGNOFF_NETLIST)   [file join $folder cells.spice]
    set env(SPICE_USERINIT_DIR) $folder
    set code [catch {exec bash [file join $root benches cost.sh] 2>@1} output options]
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
    }
    return [list $code $output]
}

# The typical FET models alone, as the sign-off header loads them; the whole
# library takes about 10 s a run.
set header "* tt
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $kit/continuous/parameters_fet_tt.spice
.include $kit/continuous/parameters_res_nom.spice
.include $kit/continuous/parameters_cap_nom.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/corners/tt.spice
.param vdd=1.8"

set cell {
.subckt dac_cell OUTP OUTN TA TB CLK VBS VBC VDDA VDDD VSS
XM1 SA VBS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16
XM2 XA VBC SA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XM3 OUTP TA XA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM4 OUTN TB XA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends dac_cell
}

set resistors {
.subckt dac_cell OUTP OUTN TA TB CLK VBS VBC VDDA VDDD VSS
R1 OUTP VSS 1meg
R2 OUTN VSS 1meg
.ends dac_cell
}

# The node of each port of the cells that a deck of the cost bench places,
# by the port order of the committed netlist
proc deck_ports {case} {
    global root runs
    set stream [open [file join $root design synapse_dac dac_cell.spice]]
    set text [read $stream]
    close $stream
    if {![regexp -line {^\.subckt dac_cell (.*)$} $text -> ports]} {
        error "the committed netlist defines no dac_cell"
    }
    set stream [open [file join $runs $case cost_klu_1.sp]]
    set deck [read $stream]
    close $stream
    if {![regexp -line {^xcell1 (.*) dac_cell$} $deck -> nodes]} {
        error "the deck of $case places no cell"
    }
    if {[llength $nodes] != [llength $ports]} {
        error "the deck connects [llength $nodes] nodes to [llength $ports] ports"
    }
    set result {}
    foreach port $ports node $nodes {
        lappend result $port $node
    }
    lsort -stride 2 $result
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

tcltest::test cost-figures {every figure of a good run} -body {
    lassign [cost good $header $cell] code output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = ([-0-9.e+]+)$} $line -> name value]} {
            lappend names $name
        }
    }
    list $code [regexp -line {^devices_per_cell = 4$} $output] [llength $names]
} -result {0 1 10}

# Half A steered to the shared output, the bias lines on their sources and
# the supplies on vdd, as the committed cell orders its ports
tcltest::test cost-wiring {each cell of the deck sits on its bias and supplies} -body {
    deck_ports good
} -result {CLK vdd OUTN out OUTP out TA vdd TB 0 VBC vbc VBS vbs VDDA vdd VDDD vdd VSS 0}

tcltest::test cost-no-netlist {missing netlist} -body {
    lindex [cost no_netlist $header ""] 0
} -result 1

tcltest::test cost-no-header {missing header} -body {
    lindex [cost no_header "" $cell] 0
} -result 1

tcltest::test cost-no-transistor {netlist without a transistor} -body {
    lindex [cost no_transistor $header $resistors] 0
} -result 1

tcltest::test cost-garbled-header {header with a broken card} -body {
    lindex [cost garbled "$header\n.lib" $cell] 0
} -result 1

# ----------------------------------------------------------------------------
# Figures from logs
# ----------------------------------------------------------------------------
# The logs in tests/cases/cost_figures give 10 devices a cell and round
# figures: expansion 6.3 s over 630 added devices is 10 ms each, and the
# added load, factor and solve time per iteration is 6.3 ms (KLU) and
# 12.6 ms (sparse) over 630 devices. A first 'Total iterations = 1' line in
# cost_klu_64.log stands before the rusage block, which must win.

set cases [file join $root tests cases cost_figures]

# Copy the case logs, let a script edit one, and run the figure step
proc figures {case {edit {}} {devices 10}} {
    global cases root runs
    set folder [file join $runs figures_$case]
    file delete -force $folder
    file mkdir $folder
    foreach log [glob -directory $cases *.log] {
        file copy $log $folder
    }
    if {$edit ne ""} {
        apply [list {folder} $edit] $folder
    }
    set code [catch {exec tclsh [file join $root benches cost_figures.tcl] $folder $devices 2>@1} output]
    return [list $code $output]
}

tcltest::test figures-hand {figures against the hand values} -body {
    lassign [figures hand] code output
    list $code $output
} -result {0 {devices_per_cell = 10
load_s = 0.300
expand_ms_per_device = 10.000
row_setup_s = 30.30
iteration_ms_per_kdevice_sparse = 20.000
reorder_ms_per_device_sparse = 0.5000
row_op_s_sparse = 3.90
iteration_ms_per_kdevice_klu = 10.000
reorder_ms_per_device_klu = 0.0100
row_op_s_klu = 1.23}}

tcltest::test figures-missing-log {one log missing} -body {
    lindex [figures missing {file delete [file join $folder cost_sparse_64.log]}] 0
} -result 1

tcltest::test figures-garbled {a field that is no number} -body {
    lindex [figures garbled {
        set path [file join $folder cost_klu_1.log]
        set stream [open $path]
        set text [read $stream]
        close $stream
        set stream [open $path w]
        puts $stream [string map {{Matrix solve time = 0.005} {Matrix solve time = fast}} $text]
        close $stream
    }] 0
} -result 1

tcltest::test figures-no-field {a field left out} -body {
    lindex [figures no_field {
        set path [file join $folder cost_sparse_1.log]
        set stream [open $path]
        set lines [lsearch -all -inline -not [split [read $stream] \n] {Matrix reorder*}]
        close $stream
        set stream [open $path w]
        puts $stream [join $lines \n]
        close $stream
    }] 0
} -result 1

tcltest::test figures-devices {device count that is no positive integer} -body {
    list [lindex [figures zero {} 0] 0] [lindex [figures word {} ten] 0]
} -result {1 1}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
