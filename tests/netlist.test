# ============================================================================
# netlist.test    Cell netlist and bench parameters from a sizes file
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root     [file dirname [file dirname [file normalize [info script]]]]
set netlist  [file join $root design synapse_dac netlist.tcl]
set cases    [file join $root tests cases netlist]
set runs     [file join $root build tests netlist]
file delete -force $runs
file mkdir $runs

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Exit code, output and the files written, for one run into its own folder
proc run {case sizes} {
    set folder [file join $::runs $case]
    set code [catch {exec [info nameofexecutable] $::netlist $sizes $folder 2>@1} output]
    set written [lsort [lmap path [glob -nocomplain -directory $folder *] {file tail $path}]]
    list $code $output $written
}

# A copy of the good case with one line replaced
proc variant {case old new} {
    set stream [open [file join $::cases sizes.tcl]]
    set text [read $stream]
    close $stream
    set changed [string map [list $old $new] $text]
    if {$changed eq $text} {
        error "variant $case changes nothing"
    }
    set path [file join $::runs $case.tcl]
    set stream [open $path w]
    puts -nonewline $stream $changed
    close $stream
    return $path
}

proc lines {path pattern} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# ----------------------------------------------------------------------------
# Good case
# ----------------------------------------------------------------------------

tcltest::test good-files {both files are written} -body {
    lrange [run good [file join $cases sizes.tcl]] 0 0
} -result 0

tcltest::test good-units {unit lines carry the sizes and repeat m in mult} -body {
    lines [file join $runs good dac_cell.spice] {^XM1}
} -result [list \
    {XM1A  SA   VBS  VSS  VSS  sky130_fd_pr__nfet_01v8  W=1.5  L=12  m={units_a}  mult={units_a}} \
    {XM1B  SB   VBS  VSS  VSS  sky130_fd_pr__nfet_01v8  W=1.5  L=12  m={units_b}  mult={units_b}}]

tcltest::test good-counts {the per-half unit counts set the subcircuit defaults} -body {
    lines [file join $runs good dac_cell.spice] {^\.subckt}
} -result {{.subckt dac_cell OUTP OUTN GAP GAN GBP GBN VBS VBC VSS units_a=7 units_b=8}}

tcltest::test good-others {cascodes and switches carry their sizes} -body {
    list [llength [lines [file join $runs good dac_cell.spice] {W=0\.5  L=2  m=1$}]] \
         [llength [lines [file join $runs good dac_cell.spice] {W=0\.42  L=0\.18  m=1$}]]
} -result {2 4}

tcltest::test good-parameters {bench parameters carry every size} -body {
    lines [file join $runs good sizes.spice] {^\.param (unit_l|cascode_w|replica_units|load_ohm) }
} -result {{.param unit_l        = 12} {.param cascode_w     = 0.5} {.param replica_units = 32} {.param load_ohm      = 1900.5}}

# ----------------------------------------------------------------------------
# Bad cases
# ----------------------------------------------------------------------------
# Each must exit 1, name its cause and write nothing.

tcltest::test bad-missing-file {no sizes file} -body {
    lassign [run missing [file join $cases no_such_sizes.tcl]] code output written
    list $code [string match "*does not exist; run 'make size'*" $output] $written
} -result {1 1 {}}

tcltest::test bad-missing-key {a sizes file without cascode_l} -body {
    lassign [run no_key [variant no_key "cascode_l       2\n" ""]] code output written
    list $code [string match "*has no 'cascode_l'*" $output] $written
} -result {1 1 {}}

tcltest::test bad-garbled-size {a size with its unit glued on} -body {
    lassign [run garbled [variant garbled "unit_l          12" "unit_l          12um"]] code output written
    list $code [string match "*unit_l *'12um'*" $output] $written
} -result {1 1 {}}

tcltest::test bad-fraction-count {a unit count that is no integer} -body {
    lassign [run fraction [variant fraction "units_a         7" "units_a         7.5"]] code output written
    list $code [string match "*units_a *'7.5'*" $output] $written
} -result {1 1 {}}

tcltest::test bad-zero-size {a size of zero} -body {
    lassign [run zero [variant zero "switch_l        0.18" "switch_l        0"]] code output written
    list $code [string match "*switch_l *'0'*" $output] $written
} -result {1 1 {}}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
