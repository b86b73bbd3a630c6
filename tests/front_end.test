# ============================================================================
# front_end.test    Commands, exit codes and output file of bin/fieldsizer
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root   [file dirname [file dirname [file normalize [info script]]]]
set tool   [file join $root bin fieldsizer]
set cases  [file join $root tests cases rules]
set runs   [file join $root build tests front_end]
file delete -force $runs
file mkdir $runs

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Exit code and output of one run of the front end
proc run {args} {
    set code [catch {exec tclsh $::tool {*}$args 2>@1} output options]
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Figures of 'name = value' lines as a dict
proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc near {value expected {tolerance 1e-5}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return [list $value expected $expected]
}

# ----------------------------------------------------------------------------
# Proofs through the front end
# ----------------------------------------------------------------------------

tcltest::test proof-yield {14 bits at 90 % through the front end} -body {
    lassign [run yield -bits 14 -yield 0.9] code output
    list $code [format %.2f [expr {100 * [dict get [figures $output] sigma_printed]}]]
} -result {0 0.61}

tcltest::test proof-skew {500 fs at 2 GHz through the front end} -body {
    lassign [run skew -frequency 2e9 -skew 500e-15] code output
    list $code [format %.0f [dict get [figures $output] sfdr_db]]
} -result {0 50}

tcltest::test commands {one run of each command} -body {
    set out {}
    foreach {command expected} {
        {yield -bits 10 -sigma 0.02}                           {yield_printed 0.985370 yield_original 0.565345}
        {area -avt 5 -abeta 1 -overdrive 0.2 -sigma 0.01}       {area_um2 13}
        {area -avt 5 -abeta 1 -overdrive 0.2 -area 52}          {sigma 0.005}
        {impedance -bits 10 -load 2000 -impedance 1e9}          {sfdr_db 65.8146}
        {impedance -bits 10 -load 2000 -sfdr 66}                {impedance_ohm 1.02157e9}
        {skew -frequency 2.5e6 -sfdr 60}                        {skew_s 1.27324e-10}
    } {
        lassign [run {*}$command] code output
        set got [figures $output]
        lappend out $code
        foreach {name value} $expected {
            lappend out [near [dict get $got $name] $value]
        }
    }
    lsort -unique $out
} -result {0 ok}

# ----------------------------------------------------------------------------
# Usage errors
# ----------------------------------------------------------------------------

tcltest::test usage {calls that are no command} -body {
    set out {}
    foreach call {
        {}
        {size}
        {yield -bits 10}
        {yield -bits 10 -yield 0.9 -sigma 0.02}
        {yield -bits 10 -yield}
        {yield -bits 10 -yield 0.9 -yield 0.8}
        {yield -bits 10 -yeild 0.9}
        {area -avt 5 -abeta 1 -sigma 0.01}
        {rules}
        {rules a b}
    } {
        lappend out [lindex [run {*}$call] 0]
    }
    set out
} -result {2 2 2 2 2 2 2 2 2 2}

tcltest::test help {help text} -body {
    lassign [run help] code output
    list $code [string match "usage: fieldsizer*" $output]
} -result {0 1}

tcltest::test bad-values {values refused by the rules} -body {
    set out {}
    foreach call {
        {yield -bits 10 -yield 90}
        {yield -bits 10 -yield 0}
        {yield -bits 10 -yield 1}
        {yield -bits 0 -yield 0.9}
        {area -avt 0 -abeta 1 -overdrive 0.2 -sigma 0.01}
        {impedance -bits 10 -load 0 -sfdr 60}
        {skew -frequency 2.5e6 -skew 0}
    } {
        lassign [run {*}$call] code output
        lappend out [list $code [string match "fieldsizer: *" $output]]
    }
    lsort -unique $out
} -result {{1 1}}

# ----------------------------------------------------------------------------
# Specification files
# ----------------------------------------------------------------------------
# Hand values for first_cut.tcl: the unit variance term is
# 2 x 0.005^2 / 0.26^2 + 0.01^2 / 2 = 7.89645e-4 um2, so the areas are
# 7.89645e-4 / 0.0243661^2 = 1.33002 um2 and 7.89645e-4 / 0.00949933^2 =
# 8.75077 um2. Zo is 2000 x 2^8 x 10^3 = 5.12e8 ohm, the skew
# 1/(pi x 2.5e6 x 10^3) = 1.27324e-10 s.

set first_cut {
    yield_constant    1.644854
    sigma_printed     0.0243661
    sigma_original    0.00949933
    area_printed_um2  1.33002
    area_original_um2 8.75077
    impedance_ohm     5.12e8
    skew_s            1.27324e-10
}

tcltest::test rules-print {every rule on one specification} -body {
    lassign [run rules [file join $cases first_cut.tcl]] code output
    set got [figures $output]
    set out [list $code [dict size $got]]
    foreach {name value} $first_cut {
        lappend out [near [dict get $got $name] $value]
    }
    lsort -unique $out
} -result {0 7 ok}

tcltest::test rules-write {figures written to a file} -body {
    set path [file join $runs first_cut.rules]
    file delete $path
    lassign [run rules [file join $cases first_cut.tcl] -out $path] code output
    set stream [open $path]
    set text [read $stream]
    close $stream
    set lines [split [string trim $text] \n]
    set body [join [lrange $lines 1 end] \n]
    set out [list $code [string match "# Generated by bin/fieldsizer*" [lindex $lines 0]] [dict size $body]]
    foreach {name value} $first_cut {
        lappend out [near [dict get $body $name] $value]
    }
    lsort -unique $out
} -result {0 1 7 ok}

# Each bad file fails, prints one error line, and leaves an output file
# that a good run wrote earlier exactly as it was
tcltest::test rules-bad-files {bad specifications write nothing} -body {
    set path [file join $runs kept.rules]
    run rules [file join $cases first_cut.tcl] -out $path
    set stream [open $path]
    set before [read $stream]
    close $stream

    set out {}
    foreach case {absent garbled odd_words missing_key unknown_key twice two_words percent empty} {
        lassign [run rules [file join $cases $case.tcl] -out $path] code output
        set stream [open $path]
        set after [read $stream]
        close $stream
        lappend out [list $case $code [llength [split $output \n]] [expr {$after eq $before}] \
                         [llength [glob -nocomplain -directory $runs *.partial]]]
    }
    set out
} -result {{absent 1 1 1 0} {garbled 1 1 1 0} {odd_words 1 1 1 0} {missing_key 1 1 1 0} {unknown_key 1 1 1 0} {twice 1 1 1 0} {two_words 1 1 1 0} {percent 1 1 1 0} {empty 1 1 1 0}}

tcltest::test rules-unwritable {output folder that does not exist} -body {
    lassign [run rules [file join $cases first_cut.tcl] -out [file join $runs absent first_cut.rules]] code output
    list $code [string match "fieldsizer: cannot write *" $output]
} -result {1 1}

tcltest::test rules-new-file {a bad specification creates no file} -body {
    set path [file join $runs never.rules]
    file delete $path
    lassign [run rules [file join $cases percent.tcl] -out $path] code output
    list $code [file exists $path] $output
} -result {1 0 {fieldsizer: yield must lie in the open interval (0, 1), not 90.0}}

tcltest::test rules-messages {each bad file names its fault} -body {
    set out {}
    foreach {case pattern} {
        garbled     {*not a dict*}
        missing_key {*no 'load'*}
        unknown_key {*unknown key 'yeild'*}
        twice       {*'yield' twice*}
        two_words   {*'load' a value that is not one word*}
    } {
        lappend out [string match $pattern [lindex [run rules [file join $cases $case.tcl]] 1]]
    }
    set out
} -result {1 1 1 1 1}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
