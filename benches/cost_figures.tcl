#!/usr/bin/env tclsh
# ============================================================================
# cost_figures.tcl    Figures of the cost bench from ngspice logs
# ============================================================================

set row               3000
set iterations_per_op 40
set solvers           {sparse klu}

proc fail {message} {
    puts stderr "cost_figures: $message"
    exit 1
}

# Last value of a rusage line; the counters add up over the run's analyses
proc field {log name} {
    set value ""
    foreach line [split $::text($log) \n] {
        if {[string first "$name = " $line] == 0} {
            set value [string trim [string range $line [string length "$name = "] end]]
        }
    }
    if {![string is double -strict $value] || $value < 0} {
        fail "no number for '$name' in $log"
    }
    return $value
}

if {[llength $argv] != 2} {
    fail "usage: cost_figures.tcl FOLDER DEVICES_PER_CELL"
}
lassign $argv folder devices
if {![string is integer -strict $devices] || $devices < 1} {
    fail "devices per cell must be a positive integer, not '$devices'"
}

# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

foreach solver $solvers {
    foreach cells {1 64} {
        set log [file join $folder cost_${solver}_$cells.log]
        if {[catch {open $log} stream]} {
            fail "cannot read $log"
        }
        set text($log) [read $stream]
        close $stream

        set load($solver,$cells)       [field $log "Netlist loading time"]
        set expand($solver,$cells)     [expr {[field $log "Subckt and Param expansion time"] + [field $log "Netlist parsing time"]}]
        set iterations($solver,$cells) [field $log "Total iterations"]
        set reorder($solver,$cells)    [field $log "Matrix reorder time"]
        set newton($solver,$cells)     [expr {[field $log "Matrix load time"] + [field $log "Matrix factor time"] + [field $log "Matrix solve time"]}]
        if {$iterations($solver,$cells) < 1} {
            fail "no Newton iteration in $log"
        }
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# The decks differ by 63 cells. Each deck solves two operating points, and
# ngspice orders the matrix once for each.

set added     [expr {63 * $devices}]
set expand_ms [expr {1e3 * (($load(klu,64) + $expand(klu,64)) - ($load(klu,1) + $expand(klu,1))) / $added}]

puts "devices_per_cell = $devices"
puts "load_s = [format %.3f $load(klu,1)]"
puts "expand_ms_per_device = [format %.3f $expand_ms]"
puts "row_setup_s = [format %.2f [expr {$load(klu,1) + $row * $expand_ms / 1e3}]]"

foreach solver $solvers {
    set each     [expr {1e3 * ($newton($solver,64) / $iterations($solver,64) - $newton($solver,1) / $iterations($solver,1)) / $added}]
    set ordering [expr {1e3 * ($reorder($solver,64) - $reorder($solver,1)) / 2 / $added}]
    puts "iteration_ms_per_kdevice_$solver = [format %.3f [expr {1e3 * $each}]]"
    puts "reorder_ms_per_device_$solver = [format %.4f $ordering]"
    puts "row_op_s_$solver = [format %.2f [expr {$row * ($iterations_per_op * $each + $ordering) / 1e3}]]"
}
