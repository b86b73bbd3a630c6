# ============================================================================
# antenna.tcl    Magic's antenna check of a drawn layout
# ============================================================================
# Prints the evidence of the check as lines that begin with "antenna-", for
# bin/antenna to judge. Magic prints each violation only in the debug form
# of antennacheck, on its error stream, which this script cannot read, so
# the verdict is left to the process that holds the log.

namespace eval antenna {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # MOSFET gate types of the kit's tech file, by which a feedback area on
    # a gate is told from one on metal
    variable gate_types {
        nfet scnfet nfetlvt nnfet mvnfet mvnnfet npd npass mvnfetesd
        pfet scpfet pfethvt scpfethvt pfetlvt pfetmvt mvpfet ppu mvpfetesd
    }
}

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

# GDS from ANTENNA_GDS, top cell from ANTENNA_CELL or the GDS's name, run
# folder from ANTENNA_RUNS or build/antenna/CELL
proc antenna::settings {} {
    variable root
    if {![info exists ::env(ANTENNA_GDS)] || $::env(ANTENNA_GDS) eq ""} {
        error "ANTENNA_GDS names no GDS"
    }
    set gds [file normalize $::env(ANTENNA_GDS)]
    set cell [file rootname [file tail $gds]]
    if {[info exists ::env(ANTENNA_CELL)] && $::env(ANTENNA_CELL) ne ""} {
        set cell $::env(ANTENNA_CELL)
    }
    set runs [file join $root build antenna $cell]
    if {[info exists ::env(ANTENNA_RUNS)] && $::env(ANTENNA_RUNS) ne ""} {
        set runs [file normalize $::env(ANTENNA_RUNS)]
    }
    dict create gds $gds cell $cell runs $runs
}

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

# Magic reports a missing or broken GDS only as a message, so the file is
# checked first and the cell list after
proc antenna::read_layout {gds cell} {
    if {![file isfile $gds] || ![file readable $gds]} {
        error "no readable GDS at $gds"
    }
    gds read $gds
    set tops [lsearch -all -inline -not -exact [cellname list topcells] (UNNAMED)]
    if {$cell ni $tops} {
        error "$gds holds no top cell $cell; its top cells are: [join $tops {, }]"
    }
    load $cell
    select top cell
    expand
}

# Distinct gate nets of the MOSFETs in the flat netlist
proc antenna::gate_nets {spice} {
    set stream [open $spice]
    set text [string map [list "\n+" " "] [read $stream]]
    close $stream
    set nets {}
    foreach line [split $text \n] {
        if {[regexp {^X\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+(\S+)} $line -> gate model]
                && [string match *fet* $model]} {
            dict set nets $gate 1
        }
    }
    dict size $nets
}

# The net of each feedback area that is one whole gate tile, with the
# area in internal units
proc antenna::gate_feedback {} {
    variable gate_types
    set types [join $gate_types ,]
    units internal
    set count [feedback count]
    for {set index 1} {$index <= $count} {incr index} {
        feedback find $index
        set area [box values]
        select clear
        select area $types
        if {[lindex [what -list] 0] eq "" || [select bbox] ne $area} {
            continue
        }
        puts "antenna-net: $area [getnode]"
    }
    select clear
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc antenna::main {} {
    set config [settings]
    dict with config {}

    file mkdir $runs
    foreach path [glob -nocomplain -directory $runs *.ext $cell.spice] {
        file delete $path
    }

    read_layout $gds $cell
    puts "antenna-cell: $cell"

    # Internal unit in um, for the coordinates of the check
    units internal
    box values 0 0 1000 1000
    units microns
    puts "antenna-unit: [expr {[lindex [box values] 2] / 1000.0}]"

    cd $runs
    extract do local
    extract all

    # The lvs settings turn the hierarchy on, and the count of gate nets
    # needs the flat netlist
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -o $cell.spice
    if {![file exists $cell.spice]} {
        error "Magic wrote no netlist of $cell"
    }
    puts "antenna-gates: [gate_nets $cell.spice]"

    # Extraction leaves its warnings as feedback, which would count as
    # antenna errors
    feedback clear
    antennacheck debug
    antennacheck
    puts "antenna-feedback: [feedback count]"
    gate_feedback
    puts "antenna-done: $cell"
}

if {[catch {antenna::main} message]} {
    puts "antenna-error: $message"
    exit 1
}
exit 0
