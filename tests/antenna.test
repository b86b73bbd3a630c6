# ============================================================================
# antenna.test    Antenna check of a drawn layout
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
unset -nocomplain env(PDK)
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set runs    [file join $root build tests antenna]
set cases   [file join $root tests cases antenna]
set sizes   [file join $root design synapse_dac sizes.tcl]
set checker [file join $root bin antenna]
file delete -force $runs
file mkdir $runs

source [file join $root tests magic.tcl]
source $checker

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# GDS of the planted device with a line of length um on its gate, joined to
# its drain where tie is 1
proc planted {case length tie} {
    global env magicrc runs cases
    need magic
    set gds [file join $runs $case planted.gds]
    set env(PLANTED_LENGTH) $length
    set env(PLANTED_TIE)    $tie
    set env(PLANTED_GDS)    $gds
    exec magic -dnull -noconsole -rcfile $magicrc [file join $cases planted.tcl] < /dev/null >& [file join $runs $case.draw.log]
    unset env(PLANTED_LENGTH) env(PLANTED_TIE) env(PLANTED_GDS)
    return $gds
}

# Exit status and output of bin/antenna on a GDS, in the case's folder
proc check {case gds args} {
    global checker runs
    set status [catch {
        exec [info nameofexecutable] $checker $gds -runs [file join $runs $case] {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -code error "bin/antenna did not run: $output"
        }
        set code [lindex $error 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $code $output
}

# Text of a case's Magic log
proc log_text {case} {
    set stream [open [file join $::runs $case magic.log]]
    set text [read $stream]
    close $stream
    return $text
}

# A log with one text replaced
proc edited {text old new} {
    set changed [string map [list $old $new] $text]
    if {$changed eq $text} {
        error "the edit of '$old' changes nothing"
    }
    return $changed
}

# The verdict on a log of cell planted: 0 and the result, or 1 and the
# reason
proc judged {text {code 0}} {
    list [catch {antenna::judge $text $code planted} result] $result
}

# ----------------------------------------------------------------------------
# Planted device
# ----------------------------------------------------------------------------
# Kit rules from the extraction section of the kit's Magic tech file: the
# antenna statement of metal 1, "sidewall 400 2200 400", the partial model,
# and the height statement of metal 1, 0.36 um thick. Magic divides the
# line's side area, its perimeter times 0.36 um, plus the 0.17 um square
# cut of the gate contact's mcon, by the gate area 0.15 x 0.42 = 0.063 um2:
#
#   ratio = (0.72 (length + 0.23) + 0.0289) / 0.063
#
# so the limit of 400 falls at a length of 34.7299 um.

# 100 um: (0.72 x 100.23 + 0.0289) / 0.063 = 1145.94
tcltest::test planted-gate {a 100 um metal 1 line on the gate alone is a violation} -body {
    check planted-gate [planted planted-gate 100 0]
} -result {1 {antenna: planted: 1 violation in 1 gate nets checked
antenna: planted: net GATE on metal1: ratio 1145.94 > limit 400, gate 0.350 0.000 0.500 0.420 um in planted_device_0}}

# A diffusion on the net lifts the limit to 800 plus 2200 times the
# diffusion area in Magic's internal units squared, which no line reaches
tcltest::test planted-tied {the same line joined to the drain passes} -body {
    check planted-tied [planted planted-tied 100 1]
} -result {0 {antenna: planted: 0 violations in 1 gate nets checked}}

# 34.72 um: (0.72 x 34.95 + 0.0289) / 0.063 = 399.887
tcltest::test planted-short {a line 0.01 um short of the limit passes} -body {
    check planted-short [planted planted-short 34.72 0]
} -result {0 {antenna: planted: 0 violations in 1 gate nets checked}}

# 34.73 um: (0.72 x 34.96 + 0.0289) / 0.063 = 400.0016
tcltest::test planted-past {a line just past the limit is a violation} -body {
    check planted-past [planted planted-past 34.73 0]
} -result {1 {antenna: planted: 1 violation in 1 gate nets checked
antenna: planted: net GATE on metal1: ratio 400.002 > limit 400, gate 0.350 0.000 0.500 0.420 um in planted_device_0}}

# ----------------------------------------------------------------------------
# Inputs and tools
# ----------------------------------------------------------------------------

tcltest::test gds-missing {a missing GDS fails} -body {
    lassign [check gds-missing [file join $runs nothing.gds] -cell planted] code output
    list $code [string match "*check failed: Magic stopped: no readable GDS at *nothing.gds*" $output]
} -result {2 1}

tcltest::test cell-missing {a GDS without the named top cell fails} -body {
    lassign [check cell-missing [file join $runs planted-gate planted.gds] -cell synapse_dac] code output
    list $code [string match "*holds no top cell synapse_dac; its top cells are: planted*" $output]
} -result {2 1}

tcltest::test gds-garbled {a file that is not a GDS stream fails} -body {
    lassign [check gds-garbled [file join $cases garbled_stream.txt] -cell garbled] code output
    list $code [string match "*holds no top cell garbled; its top cells are: \n*" $output]
} -result {2 1}

tcltest::test kit-missing {a kit without a magicrc fails} -body {
    set env(PDK) nokit
    set result [check kit-missing [file join $runs planted-gate planted.gds]]
    unset env(PDK)
    lassign $result code output
    list $code [string match "*check failed: kit nokit has no magicrc at *" $output]
} -result {2 1}

tcltest::test magic-missing {a PATH without magic fails} -body {
    set saved $env(PATH)
    set env(PATH) /usr/bin:/bin
    set result [check magic-missing [file join $runs planted-gate planted.gds]]
    set env(PATH) $saved
    set result
} -result {2 {antenna: planted: check failed: magic is not on the PATH}}

tcltest::test magic-crash {a Magic that dies during the check fails} -body {
    set saved $env(PATH)
    set env(PATH) [file join $cases crash]:$saved
    set result [check magic-crash [file join $runs planted-gate planted.gds]]
    set env(PATH) $saved
    lassign $result code output
    list $code [lindex [split $output \n] 0]
} -result {2 {antenna: planted: check failed: Magic was killed by SIGSEGV}}

# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
# Edits of the logs of planted-gate and planted-tied

tcltest::test log-whole {the log of a violation is read whole} -body {
    judged [log_text planted-gate]
} -result {0 {gates 1 unit 0.005 violations {{instance planted_device_0 plane metal1 ratio 1145.94 limit 400 gate {0.350 0.000 0.500 0.420} net GATE}}}}

tcltest::test log-cut {a log cut inside the check fails} -body {
    set text [log_text planted-gate]
    judged [string range $text 0 [string first "Gate rect" $text]-1]
} -result {1 {the log holds 0 lines 'antennacheck finished.', not one}}

tcltest::test log-unparsed {an unknown line inside the check fails} -body {
    judged [edited [log_text planted-gate] "Cell: planted_device_0\n" "Cell: planted_device_0\nError: node not found\n"]
} -result {1 {unparsed line of the check: 'Error: node not found'}}

tcltest::test log-line-missing {a violation without its gate line fails} -body {
    judged [edited [log_text planted-gate] "Gate rect (70 0) to (100 84)\n" ""]
} -result {1 {line 'Antenna rect (62 170) to (20062 176)' where Magic writes the 'gate' line of a violation}}

tcltest::test log-ratio {a ratio line without numbers fails} -body {
    judged [edited [log_text planted-gate] "ratio 1145.94 >" "ratio many >"]
} -result {1 {ratio line without numbers: 'Effective antenna ratio many > limit 400'}}

tcltest::test log-silent {feedback areas without the violation's lines fail} -body {
    set text [log_text planted-gate]
    set first [string first "Cell: " $text]
    set last  [string first "antennacheck finished." $text]
    judged [string replace $text $first $last-1]
} -result {1 {Magic left '6' feedback areas for 0 violations}}

tcltest::test log-status {a clean log of a Magic that exited with status 1 fails} -body {
    judged [log_text planted-tied] 1
} -result {1 {Magic exited with status 1}}

tcltest::test log-no-gates {a layout without a MOSFET gate fails} -body {
    judged [edited [log_text planted-tied] "antenna-gates: 1\n" "antenna-gates: 0\n"]
} -result {1 {the extraction of planted holds no MOSFET gate to check}}

tcltest::test log-gates-skipped {fewer gates analyzed than extracted fails} -body {
    judged [edited [log_text planted-tied] "antenna-gates: 1\n" "antenna-gates: 250\n"]
} -result {1 {Magic analyzed 0 gate nets of the 250 in the extraction}}

tcltest::test log-other-cell {a log of another cell fails} -body {
    judged [edited [log_text planted-tied] "antenna-cell: planted\n" "antenna-cell: dac_cell\n"]
} -result {1 {Magic checked cell 'dac_cell', not planted}}

tcltest::test log-error {a log with the script's error fails} -body {
    judged "[log_text planted-tied]antenna-error: out of memory\n"
} -result {1 {Magic stopped: out of memory}}

# ----------------------------------------------------------------------------
# Committed block
# ----------------------------------------------------------------------------

tcltest::test dac-cell {dac_cell of the committed sizes passes} -body {
    set result [generate block dac_cell $sizes]
    if {[dict get $result code] != 0 || ![dict get $result gds]} {
        error "dac_cell was not drawn: [dict get $result output]"
    }
    lassign [check dac-cell [file join $runs block dac_cell.gds]] code output
    puts $output
    list $code [regexp {^antenna: dac_cell: 0 violations in [1-9]\d* gate nets checked$} $output]
} -result {0 1}

tcltest::cleanupTests
