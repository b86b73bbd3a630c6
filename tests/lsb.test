# ============================================================================
# lsb.test    Bit weights of the LSB bench against hand-changed cells
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set runs [file join $root build tests lsb]
set kit  [file join $env(PDK_ROOT) sky130A libs.tech combined]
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

# The tt models as the sign-off header loads them, without mismatch
set header "* tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $kit/continuous/parameters_fet_tt.spice
.include $kit/continuous/parameters_res_nom.spice
.include $kit/continuous/parameters_cap_nom.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/corners/tt.spice
.option seed=1 klu
.temp 27
.param vdd=1.8
"

# Cells and bench parameters from the committed sizes
set cells [file join $runs cells]
exec [info nameofexecutable] [file join $root design synapse_dac netlist.tcl] \
    [file join $root design synapse_dac sizes.tcl] $cells 2>@1
set lsb_cell [read_text [file join $cells lsb_cell.spice]]

# Run benches/lsb.sp on an lsb_cell netlist in a folder of its own and
# return its figures as a dict. An ngspice error or a missing figure is an
# error of the run.
proc bench {case lsb_text} {
    global cells header root runs

    set folder [file join $runs $case]
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    write [file join $folder lsb_cell.spice] $lsb_text
    set body [join [lrange [split [read_text [file join $root benches lsb.sp]] \n] 1 end] \n]
    write [file join $folder run.sp] "* lsb bench, case $case
$header.include [file join $cells sizes.spice]
.include [file join $root benches bias_replica.spice]
.include [file join $cells dac_cell.spice]
.include [file join $folder lsb_cell.spice]
$body"

    set code [catch {
        exec env SPICE_USERINIT_DIR=$folder ngspice -b [file join $folder run.sp] 2>@1
    } output]
    write [file join $folder run.log] $output
    if {$code || [regexp -line {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted} $output]} {
        error "ngspice failed on case $case, see $folder/run.log"
    }
    set figures {}
    foreach name {w3_err_lsb w2_err_lsb w1_err_lsb w0_err_lsb unit_na dummy_ua} {
        if {![regexp -line "^(?:\\w+\\.)?$name = (\\S+)\$" $output -> value]
                || ![string is double -strict $value]} {
            error "case $case printed no $name, see $folder/run.log"
        }
        dict set figures $name $value
    }
    return $figures
}

# The cell text with each line matching a pattern replaced by what a command
# prefix returns for it; an edit that meets no line is an error
proc edit {text pattern command} {
    set lines {}
    set hits 0
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            incr hits
            set line [{*}$command $line]
        }
        lappend lines $line
    }
    if {$hits == 0} {
        error "no line of lsb_cell matches $pattern"
    }
    join $lines \n
}

# Change of each error from the unchanged cell, to 0.001 LSB
proc moves {figures} {
    global base
    lmap name {w3_err_lsb w2_err_lsb w1_err_lsb w0_err_lsb} {
        set move [expr {[dict get $figures $name] - [dict get $base $name]}]
        format %.3f [expr {abs($move) < 0.0005 ? 0.0 : $move}]
    }
}

set base [bench base $lsb_cell]

# ----------------------------------------------------------------------------
# Unchanged cell
# ----------------------------------------------------------------------------
# The replica's ideal 4 uA in 16 units gives a 250 nA unit, and the dummies
# take half a unit from each half.

tcltest::test lsb-unit {unit of the reference cell} -body {
    near [dict get $base unit_na] 250 1
} -result ok

tcltest::test lsb-dummy {current of both dummies} -body {
    near [dict get $base dummy_ua] 0.25 0.02
} -result ok

tcltest::test lsb-weights {every weight within 0.02 LSB of its ideal} -body {
    lmap name {w3_err_lsb w2_err_lsb w1_err_lsb w0_err_lsb} {
        near [dict get $base $name] 0 0.02
    }
} -result {ok ok ok ok}

# ----------------------------------------------------------------------------
# Changed cells
# ----------------------------------------------------------------------------
# A third unit on bit 2 of half A adds one unit to bit 2 alone. Splitters of
# bit 0 with twice the dummy's width give bit 0 two thirds of each half's
# unit, one third of a unit more in all. Each line is given as changes of the
# four errors, in the order of bits 3 to 0.

tcltest::test lsb-bit2-third-unit {bit 2 of half A with 3 units} -body {
    set extra [lmap line [lsearch -all -inline -regexp [split $lsb_cell \n] {^XM1A_5_\d}] {
        string map {XM1A_5_ XM1A_9_ SA2_5_ SA2_9_} $line
    }]
    set text [edit $lsb_cell {^XM2A2 } [list apply {{extra line} {
        join [concat $extra [list $line]] \n
    }} $extra]]
    set moved [moves [bench bit2_third_unit $text]]
    list [expr {[llength $extra] > 0}] [near [lindex $moved 1] 1 0.02] [lreplace $moved 1 1]
} -result {1 ok {0.000 0.000 0.000}}

tcltest::test lsb-splitter-2to1 {bit 0 splitters twice the dummy} -body {
    set text [edit $lsb_cell {^XM2[AB]0 } {apply {{line} {regsub {m=1$} $line m=2}}}]
    set wide [llength [lsearch -all -regexp [split $text \n] {^XM2[AB]0 .* m=2$}]]
    set moved [moves [bench splitter_2to1 $text]]
    list $wide [near [lindex $moved 3] [expr {1.0 / 3}] 0.02] [lrange $moved 0 2]
} -result {2 ok {0.000 0.000 0.000}}

# ----------------------------------------------------------------------------
# Failing runs
# ----------------------------------------------------------------------------

tcltest::test lsb-no-cell {a netlist without lsb_cell fails} -body {
    catch {bench no_cell "* empty\n"}
} -result 1

tcltest::cleanupTests
