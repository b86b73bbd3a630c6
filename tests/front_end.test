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
} -result {1 0 {fieldsizer: yield must lie from 0.5 to 0.9999, not 90.0}}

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
# Ranges of the rules' inputs
# ----------------------------------------------------------------------------

tcltest::test range-probe {the probe's 1000 bits and 400 dB through the front end} -body {
    list [run yield -bits 1000 -yield 0.9] [run area -avt 5 -abeta 1 -overdrive 0.2 -sigma 0.2] \
        [run skew -frequency 2.5e6 -sfdr 400]
} -result {{1 {fieldsizer: resolution must lie from 1 to 16 bits, not 1000}} {1 {fieldsizer: unit sigma must lie from 1e-4 to 0.1, not 0.2}} {1 {fieldsizer: SFDR must lie from 20 to 120 dB, not 400.0}}}

# ----------------------------------------------------------------------------
# Output files and options
# ----------------------------------------------------------------------------
# Each refused call must leave no file and no run folder behind, and must be
# refused before any deck is written.

set good_spec [file join $root tests cases size dac_spec.tcl]
set front     [file join $root tests cases front_end]

tcltest::test out-folder {an existing folder given as -out} -body {
    set folder [file join $runs out_folder]
    file mkdir $folder
    set out {}
    foreach call [list \
            [list rules [file join $cases first_cut.tcl] -out $folder] \
            [list order $good_spec -out $folder] \
            [list fit -decks [file join $front slow] -runs [file join $runs out_folder_runs] -out $folder] \
            [list size $good_spec -runs [file join $runs out_folder_runs] -out $folder]] {
        lassign [run {*}$call] code output
        lappend out [list $code [string map [list $folder DIR] $output]]
    }
    lappend out [glob -nocomplain -directory $folder *] [file exists [file join $runs out_folder_runs]] \
        [glob -nocomplain -directory $runs *.partial]
} -result {{1 {fieldsizer: output DIR names a folder, not a file}} {1 {fieldsizer: output DIR names a folder, not a file}} {1 {fieldsizer: output DIR names a folder, not a file}} {1 {fieldsizer: output DIR names a folder, not a file}} {} 0 {}}

tcltest::test out-empty {an empty -out} -body {
    lmap call [list [list rules [file join $cases first_cut.tcl] -out ""] [list order $good_spec -out ""] \
            [list size $good_spec -runs [file join $runs out_empty_runs] -out ""]] {
        run {*}$call
    }
} -result {{1 {fieldsizer: the output file has an empty name}} {1 {fieldsizer: the output file has an empty name}} {1 {fieldsizer: the output file has an empty name}}}

tcltest::test jobs-before-decks {bad -jobs values write no deck} -body {
    set out {}
    foreach jobs {0 -1 abc 2.5} {
        set folder [file join $runs jobs_$jobs]
        lassign [run size $good_spec -runs $folder -jobs $jobs] code output
        lappend out [list $code $output [file exists $folder]]
        lassign [run fit -decks [file join $front slow] -runs $folder -jobs $jobs] code output
        lappend out [list $code [file exists $folder]]
    }
    set out
} -result {{1 {fieldsizer: jobs must be a positive integer, not '0'} 0} {1 0} {1 {fieldsizer: jobs must be a positive integer, not '-1'} 0} {1 0} {1 {fieldsizer: jobs must be a positive integer, not 'abc'} 0} {1 0} {1 {fieldsizer: jobs must be a positive integer, not '2.5'} 0} {1 0}}

# ----------------------------------------------------------------------------
# Folders and kinds of input files
# ----------------------------------------------------------------------------

tcltest::test spec-folder {a folder given as a specification or input file} -body {
    set folder [file join $root tests cases]
    set sizes  [file join $root design synapse_dac sizes.tcl]
    set out {}
    foreach call [list [list rules $folder] [list size $folder] [list order $folder] \
            [list gradient [file join $root design synapse_dac order.tcl] -spec $folder] \
            [list predict $folder -sizes $sizes] [list predict $good_spec -sizes $folder] \
            [list widths -fits $folder -decks [file join $front slow]]] {
        lassign [run {*}$call] code output
        lappend out [list $code [string map [list $folder DIR] $output]]
    }
    set out
} -result {{1 {fieldsizer: cannot read specification DIR, which is a folder}} {1 {fieldsizer: cannot read specification DIR, which is a folder}} {1 {fieldsizer: cannot read specification DIR, which is a folder}} {1 {fieldsizer: cannot read specification DIR, which is a folder}} {1 {fieldsizer: cannot read specification DIR, which is a folder}} {1 {fieldsizer: cannot read sizes file DIR, which is a folder}} {1 {fieldsizer: cannot read fit file DIR, which is a folder}}}

tcltest::test file-kinds {a garbled fit file and a deck folder that does not exist} -body {
    set garbled [file join $front garbled_fit.tcl]
    set absent  [file join $runs no_such_decks]
    set list_file [file join $front stopped.mk]
    set out {}
    foreach call [list [list widths -fits $garbled -decks [file join $front slow]] \
            [list fit -decks $absent -runs [file join $runs kinds_runs]] \
            [list fit -decks $list_file -runs [file join $runs kinds_runs]] \
            [list widths -fits [file join $root fit mismatch.tcl] -decks $absent]] {
        lassign [run {*}$call] code output
        lappend out [list $code [string map [list $garbled FIT $absent DECKS $list_file FILE] $output]]
    }
    lappend out [file exists [file join $runs kinds_runs]]
} -result {{1 {fieldsizer: fit file FIT is not a dict of names and values}} {1 {fieldsizer: deck folder DECKS does not exist}} {1 {fieldsizer: deck folder FILE is a file, not a folder}} {1 {fieldsizer: deck folder DECKS does not exist}} 0}

tcltest::test spec-other-folder {a specification read from another folder} -body {
    set here [pwd]
    cd $runs
    set saved $::env(PATH)
    set ::env(PATH) /usr/bin:/bin
    set result [run size $good_spec -runs [file join $runs other_folder_runs]]
    set ::env(PATH) $saved
    cd $here
    return $result
} -result {1 {fieldsizer: ngspice is not on the PATH, so no deck can run}}

# ----------------------------------------------------------------------------
# Run folder claim and watch on the starting process
# ----------------------------------------------------------------------------
# The slow deck runs for about a minute. Each case waits at most 30 s for its
# ngspice to start and 10 s for it to stop, and kills whatever is left.

# Process ids whose command line holds text
proc processes {text} {
    set found {}
    foreach path [glob -nocomplain /proc/\[0-9\]*/cmdline] {
        if {[catch {open $path} stream]} {
            continue
        }
        set line [string map [list \0 " "] [read $stream]]
        close $stream
        if {[string first $text $line] >= 0} {
            lappend found [lindex [file split $path] 2]
        }
    }
    return $found
}

# Waits until a condition holds, or a count of 100 ms steps runs out
proc wait_until {condition steps} {
    for {set step 0} {$step < $steps} {incr step} {
        if {[uplevel 1 [list expr $condition]]} {
            return 1
        }
        after 100
    }
    return 0
}

# A folder holding its own copy of the slow deck, so that its ngspice can be
# told from any other by the deck's path
proc slow_case {name} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir [file join $folder decks]
    file copy [file join $::front slow fit_slow.sp] [file join $folder decks]
    return $folder
}

proc kill_left {text} {
    foreach process [processes $text] {
        catch {exec kill -KILL $process}
    }
}

# Start time of a process, field 22 of its stat line. The fields are counted
# from the command name's closing parenthesis, after field 2.
proc start_time {process} {
    set stream [open /proc/$process/stat]
    set text [read $stream]
    close $stream
    set rest [string range $text [expr {[string last ")" $text] + 2}] end]
    lindex [split $rest " "] [expr {22 - 3}]
}

foreach {name signal} {make-term TERM make-kill KILL} {
    tcltest::test parent-$name "a make stopped by SIG$signal stops its fieldsizer and ngspice" -body {
        set folder [slow_case $name]
        set deck   [file join $folder decks fit_slow.sp]
        set make [exec make -s -f [file join $front stopped.mk] TOOL=$tool DECKS=[file join $folder decks] \
            RUNS=[file join $folder runs] OUT=[file join $folder constants.tcl] >& [file join $folder make.txt] &]
        set started [wait_until {[llength [processes $deck]] > 0} 300]
        exec kill -$signal $make
        set stopped [wait_until {[llength [processes $deck]] == 0 &&
            [llength [processes "-runs [file join $folder runs]"]] == 0} 100]
        kill_left $deck
        kill_left "-runs [file join $folder runs]"
        list $started $stopped [file exists [file join $folder constants.tcl]] \
            [file exists [file join $folder runs lock]]
    } -result {1 1 0 0}
}

tcltest::test claim-in-use {a second fieldsizer refuses a run folder in use} -body {
    set folder [slow_case claim_in_use]
    set deck   [file join $folder decks fit_slow.sp]
    set first [exec tclsh $tool fit -decks [file join $folder decks] -runs [file join $folder runs] \
        >& [file join $folder first.txt] &]
    set started [wait_until {[llength [processes $deck]] > 0} 300]
    set lock [file join $folder runs lock]
    set stream [open $lock]
    set before [read $stream]
    close $stream
    lassign [run fit -decks [file join $folder decks] -runs [file join $folder runs] -jobs 1] code output
    set stream [open $lock]
    set after [read $stream]
    close $stream
    exec kill -TERM $first
    kill_left $deck
    list $started $code [string map [list [file join $folder runs] RUNS $first FIRST] $output] \
        [expr {$before eq $after}] [expr {[lindex $before 0] == $first}]
} -result {1 1 {fieldsizer: run folder RUNS is in use by process FIRST; give another -runs or wait for it} 1 1}

tcltest::test claim-locks {live, stale, reused and garbled locks} -body {
    set decks [file join $front broken]
    set start [start_time [pid]]
    set out {}
    foreach {name content} [list live "[pid] $start" reused "[pid] 1" stale "999999999 1" garbled "mine"] {
        set folder [file join $runs claim_$name]
        file delete -force $folder
        file mkdir $folder
        set stream [open [file join $folder lock] w]
        puts $stream $content
        close $stream
        lassign [run fit -decks $decks -runs $folder] code output
        regsub -all {process [0-9]+} $output {process PID} output
        lappend out [list $name $code [string map [list $folder RUNS] $output] \
            [file exists [file join $folder lock]]]
    }
    set out
} -result {{live 1 {fieldsizer: run folder RUNS is in use by process PID; give another -runs or wait for it} 1} {reused 1 {fieldsizer: ngspice failed on fit_broken.sp, see RUNS/fit_broken/run.log} 0} {stale 1 {fieldsizer: ngspice failed on fit_broken.sp, see RUNS/fit_broken/run.log} 0} {garbled 1 {fieldsizer: lock RUNS/lock does not name a process; delete it if no fieldsizer runs in that folder} 1}}

# ----------------------------------------------------------------------------
# Make targets
# ----------------------------------------------------------------------------

# Every path under build/ that the signoff configuration names, with {cell}
# given each cell's name
proc signoff_paths {} {
    set stream [open [file join $::root signoff synapse_dac.toml]]
    set text [read $stream]
    close $stream
    set cells [regexp -all -inline {\[\[cell\]\]\s*\nname\s*=\s*"([^"]+)"} $text]
    set paths {}
    foreach {match path} [regexp -all -inline {"(build/[^"]+)"} $text] {
        if {[string match "*{cell}*" $path]} {
            foreach {whole cell} $cells {
                lappend paths [string map [list "{cell}" $cell] $path]
            }
        } else {
            lappend paths $path
        }
    }
    return $paths
}

# Targets of the project's Makefile, read from make's own database
proc make_targets {} {
    catch {exec make -C $::root -pqr --no-print-directory -f Makefile 2>/dev/null} text
    set targets {}
    set previous ""
    foreach line [split $text \n] {
        if {[regexp {^([^#\s:][^:=]*):(?!=)} $line -> name] && $previous ne "# Not a target:"} {
            lappend targets {*}$name
        }
        set previous $line
    }
    lsort -unique $targets
}

tcltest::test make-signoff-files {every build file that signoff reads is a make target} -body {
    set targets [make_targets]
    set paths [signoff_paths]
    list [expr {[llength $paths] >= 10}] [lmap path $paths {expr {$path in $targets ? [continue] : $path}}]
} -result {1 {}}

# The stand-ins write no sign-off table, so the margins step is left out,
# and the antenna step with it, as no row is drawn here
tcltest::test make-check-verdict {the last line of make check is the verdict} -body {
    set out {}
    foreach stand_in {verdict.sh no_verdict.sh} {
        set code [catch {exec make -s -C $root -o all -o test -o check-gradient -o check-antenna -o check-margins check \
            SIGNOFF=[file join $front $stand_in] CHECK_DIR=[file join $runs check_$stand_in] 2>@1} output]
        regsub {\nchild process exited abnormally$} $output {} output
        lappend out [list $code [lindex [split [string trim $output] \n] end]]
    }
    set out
} -match glob -result {{0 {SIGNOFF OPEN}} {1 {make*Error 1}}}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
