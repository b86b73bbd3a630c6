# ============================================================================
# fit.test    Mismatch fit, run output reader and fit front end
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 $root]
package require fieldsizer
namespace import fieldsizer::*

set tool  [file join $root bin fieldsizer]
set cases [file join $root tests cases fit]
set runs  [file join $root build tests fit]
file delete -force $runs
file mkdir $runs

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc near {value expected {tolerance 1e-6}} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return [list $value expected $expected]
}

# Error code and message of a call that must fail
proc refused {args} {
    if {![catch {uplevel 1 $args} message options]} {
        return "accepted: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# Copy of the hand case with one file edited by string map, emptied or
# deleted
proc variant {name file {edit {}}} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file copy [file join $::cases hand] $folder
    set path [file join $folder $file]
    if {$edit eq ""} {
        file delete $path
        return $folder
    }
    if {$edit eq "empty"} {
        close [open $path w]
        return $folder
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set edited [string map $edit $text]
    if {$edited eq $text} {
        error "variant $name: the edit changes nothing in $file"
    }
    set stream [open $path w]
    puts -nonewline $stream $edited
    close $stream
    return $folder
}

# Exit code and output of one run of the front end, with an optional PATH
proc run {path args} {
    set saved $::env(PATH)
    if {$path ne ""} {
        set ::env(PATH) $path
    }
    set code [catch {exec [info nameofexecutable] $::tool {*}$args 2>@1} output options]
    set ::env(PATH) $saved
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Spread of a pair of the given constants, for synthetic samples
proc spread {avt abeta gm_id area} {
    expr {sqrt(($abeta / 1e2) ** 2 + ($gm_id * $avt / 1e3) ** 2) / sqrt($area)}
}

# A run of the fit's result form, with spreads from the given constants
proc synthetic {role w l avt abeta {scale 1.0}} {
    set run [dict create role $role w $w l $l area [expr {$w * $l}] pairs 200]
    foreach overdrive {unit strong} gm_id {6.0 1.4} {
        dict set run $overdrive [dict create gate 1.0 gm_id $gm_id \
            spread [expr {$scale * [spread $avt $abeta $gm_id [expr {$w * $l}]]}]]
    }
    return $run
}

proc fit_family {unseen_scale} {
    dict create \
        fit_l4     [synthetic fit 0.42 4 7.5 0.8] \
        fit_l8     [synthetic fit 0.42 8 7.5 0.8] \
        fit_l20    [synthetic fit 0.42 20 7.5 0.8] \
        unseen_l16 [synthetic unseen 0.42 16 7.5 0.8 $unseen_scale]
}

# ----------------------------------------------------------------------------
# Run output against a hand calculation
# ----------------------------------------------------------------------------
# The hand case holds three pairs. At the unit point the ratios are 0.02,
# 0.04 and 0, so the sample spread is 0.02, and the mean current steps from
# 0.97 to 1.03 uA over 10 mV about 1 uA, so gm/Id is 6. At the strong point
# the ratios are 0.01, 0.02 and 0 and the current steps from 49.3 to 50.7 uA
# about 50 uA, so the spread is 0.01 and gm/Id is 2.8.

tcltest::test hand-run {the hand run folder reads as computed by hand} -body {
    set run [read_run [file join $cases hand]]
    list [near [dict get $run area] 6.72] [dict get $run pairs] \
        [near [dict get $run unit gm_id] 6.0] [near [dict get $run unit spread] 0.02] \
        [near [dict get $run strong gm_id] 2.8] [near [dict get $run strong spread] 0.01] \
        [near [dict get $run strong gate] 1.8]
} -result {ok 3 ok ok ok ok ok}

tcltest::test hand-prediction {predicted spread of the unit source by hand} -body {
    # 6 x 7.5 mV.um / sqrt(6.72 um2) = 0.045 / 2.59230 = 1.73591 %
    near [predicted_spread 7.5 0 6.0 6.72] 0.0173591 1e-5
} -result ok

# ----------------------------------------------------------------------------
# Missing and garbled run output
# ----------------------------------------------------------------------------

set garbled {
    missing-point   strong_high.txt {}
    missing-geometry geometry.txt   {}
    no-length       geometry.txt    {{l_pair = 1.60000000e+01} {}}
    empty-point     unit.txt        empty
    unparsed-line   unit.txt        {{vgate#branch = 0.00000000e+00} {Error: singular matrix}}
    extra-word      strong.txt      {{vgate#branch = 0.00000000e+00} {vgate#branch = 0.0 A}}
    not-number      unit.txt        {{v.xbank.xb0.xp1.vone#branch = 1.02000000e-06} {v.xbank.xb0.xp1.vone#branch = nan}}
    given-twice     unit_low.txt    {{vgate#branch = 0.00000000e+00} {g = 8.35000000e-01}}
    lone-device     unit.txt        {{v.xbank.xb1.xp0.vtwo#branch = 1.00000000e-06} {}}
    no-gate         strong_low.txt  {{g = 1.79500000e+00} {}}
    negative        strong.txt      {{v.xbank.xb0.xp1.vtwo#branch = 4.95000000e-05} {v.xbank.xb0.xp1.vtwo#branch = -4.95000000e-05}}
    other-pairs     strong.txt      {{xb1.xp0.vone} {xb2.xp0.vone} {xb1.xp0.vtwo} {xb2.xp0.vtwo}}
    gates-swapped   unit_high.txt   {{g = 8.45000000e-01} {g = 8.40000000e-01}}
}
foreach {name file edit} $garbled {
    tcltest::test garbled-$name "run output with $name fails" -body {
        lindex [refused read_run [variant $name $file $edit]] 0
    } -result {FIELDSIZER INPUT}
}

tcltest::test one-pair {a single pair gives no spread} -body {
    refused fieldsizer::pair_spread {xb0 {vone 1e-6 vtwo 1e-6}}
} -result {{FIELDSIZER INPUT} {a spread needs at least two pairs, not 1}}

# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------

proc samples {avt abeta} {
    set result {}
    foreach area {1.68 3.36 8.4} {
        foreach gm_id {6.2 1.4} {
            lappend result [list $area $gm_id [spread $avt $abeta $gm_id $area]]
        }
    }
    return $result
}

tcltest::test fit-known {synthetic samples give back their constants} -body {
    set fit [fit_mismatch [samples 5.0 1.5]]
    list [near [dict get $fit avt] 5.0 1e-9] [near [dict get $fit abeta] 1.5 1e-9] [dict get $fit clamped]
} -result {ok ok 0}

tcltest::test fit-abeta-zero {samples without a current-factor term give A_beta of 0} -body {
    set fit [fit_mismatch [samples 7.3485 0]]
    list [near [dict get $fit avt] 7.3485 1e-9] [expr {[dict get $fit abeta] < 1e-5}]
} -result {ok 1}

# Two samples on a line through the origin's negative side. With the free
# term held at zero, the second pass weights each sample by 1/(a x)^2, so
# A_VT^2 is the mean of y/x: 5^2 (1 + 1.2)/2.
tcltest::test fit-clamped {a negative free term is held at zero} -body {
    set a [expr {(5.0 / 1e3) ** 2}]
    set fit [fit_mismatch [list \
        [list 1.0 1.0 [expr {sqrt($a * 1.0)}]] \
        [list 1.0 6.0 [expr {sqrt($a * 36.0 * 1.2)}]]]]
    list [near [dict get $fit avt] [expr {5.0 * sqrt(1.1)}] 1e-9] [dict get $fit abeta] [dict get $fit clamped]
} -result {ok 0.0 1}

tcltest::test fit-orders {unequal samples give one fit in both orders} -body {
    set samples [samples 6.0 0.9]
    lset samples 1 2 [expr {1.07 * [lindex $samples 1 2]}]
    lset samples 4 2 [expr {0.95 * [lindex $samples 4 2]}]
    set forward [fit_mismatch $samples]
    set backward [fit_mismatch [lreverse $samples]]
    list [near [dict get $forward avt] [dict get $backward avt] 1e-12] \
        [near [dict get $forward abeta] [dict get $backward abeta] 1e-12]
} -result {ok ok}

tcltest::test fit-one-overdrive {samples of one gm/Id cannot separate the terms} -body {
    lindex [refused fit_mismatch {{1.68 6.2 0.03} {3.36 6.2 0.02}}] 0
} -result {FIELDSIZER INPUT}

tcltest::test fit-one-sample {one sample is too few} -body {
    lindex [refused fit_mismatch {{1.68 6.2 0.03}}] 0
} -result {FIELDSIZER INPUT}

tcltest::test fit-bad-sample {a zero spread is refused} -body {
    lindex [refused fit_mismatch {{1.68 6.2 0.03} {3.36 1.4 0}}] 0
} -result {FIELDSIZER INPUT}

# ----------------------------------------------------------------------------
# Worst error
# ----------------------------------------------------------------------------

tcltest::test worst-orders {the greatest magnitude wins in both orders} -body {
    list [worst_error {a 0.1 b -0.3 c 0.2}] [worst_error {c 0.2 b -0.3 a 0.1}] \
        [worst_error {a -0.1 b 0.3}] [worst_error {b 0.3 a -0.1}]
} -result {{b -0.3} {b -0.3} {b 0.3} {b 0.3}}

tcltest::test worst-empty {no error to judge fails} -body {
    lindex [refused worst_error {}] 0
} -result {FIELDSIZER INPUT}

# ----------------------------------------------------------------------------
# Unseen and outside geometries
# ----------------------------------------------------------------------------
# An unseen spread scaled by s is predicted with an error of 1/s - 1.

foreach {name error verdict} {
    inside-high   0.199 ok
    inside-low   -0.199 ok
    past-high     0.201 refused
    past-low     -0.201 refused
} {
    tcltest::test unseen-$name "unseen geometry predicted with error $error" -body {
        set result [catch {fit_runs [fit_family [expr {1.0 / (1.0 + $error)}]]} fit]
        list [expr {$result ? "refused" : "ok"}] \
            [expr {$result ? "" : [format %.3f [lindex [dict get $fit unseen] 1]]}]
    } -result [list $verdict [expr {$verdict eq "ok" ? [format %.3f $error] : ""}]]
}

tcltest::test unseen-constants {the family's constants come back from its runs} -body {
    set fit [fit_runs [fit_family 1.0]]
    list [near [dict get $fit avt] 7.5 1e-9] [near [dict get $fit abeta] 0.8 1e-9] \
        [dict get $fit width] [dict get $fit length_min] [dict get $fit length_max]
} -result {ok ok 0.42 4 20}

tcltest::test outside-reported {an outside geometry that misses is reported, not refused} -body {
    set family [fit_family 1.0]
    dict set family outside_l0p15 [synthetic outside 0.42 0.15 7.5 0.8 2.5]
    set fit [fit_runs $family]
    list [lindex [dict get $fit outside] 0] [format %.3f [lindex [dict get $fit outside] 1]]
} -result {{outside_l0p15 unit} -0.600}

tcltest::test unseen-missing {a fit without an unseen deck fails} -body {
    set family [fit_family 1.0]
    dict unset family unseen_l16
    lindex [refused fit_runs $family] 0
} -result {FIELDSIZER INPUT}

tcltest::test unseen-other-width {an unseen deck of another width fails} -body {
    set family [fit_family 1.0]
    dict set family unseen_w1 [synthetic unseen 1.0 16 7.5 0.8]
    lindex [refused fit_runs $family] 0
} -result {FIELDSIZER INPUT}

tcltest::test fit-two-widths {fit decks of two widths fail} -body {
    set family [fit_family 1.0]
    dict set family fit_w1 [synthetic fit 1.0 4 7.5 0.8]
    lindex [refused fit_runs $family] 0
} -result {FIELDSIZER INPUT}

tcltest::test deck-names {decks are named by role} -body {
    list [fieldsizer::deck_role fit/fit_l4.sp] [fieldsizer::deck_role fit/outside_l0p15.sp] \
        [lindex [refused fieldsizer::deck_role fit/pairs_l4.sp] 0] \
        [lindex [refused fieldsizer::deck_role fit/fit.sp] 0]
} -result {fit outside {FIELDSIZER INPUT} {FIELDSIZER INPUT}}

# ----------------------------------------------------------------------------
# Constants file
# ----------------------------------------------------------------------------

tcltest::test constants-round-trip {the constants file reads back} -body {
    set fit [fit_runs [fit_family 1.0]]
    dict set fit ngspice ngspice-45
    dict set fit decks {fit_l20.sp fit_l4.sp fit_l8.sp unseen_l16.sp}
    set path [file join $runs mismatch.tcl]
    write_constants $path $fit fit
    set read [read_constants $path]
    list [near [dict get $read avt] 7.5 1e-5] [near [dict get $read abeta] 0.8 1e-5] \
        [dict get $read width] [file exists $path.partial]
} -result {ok ok 0.42 0}

tcltest::test constants-missing {a missing constants file names make fit} -body {
    refused read_constants [file join $runs no_such_file.tcl]
} -match glob -result {{FIELDSIZER INPUT} {*run 'make fit'}}

tcltest::test constants-garbled {a constants file with a garbled value fails} -body {
    set path [file join $runs garbled.tcl]
    set stream [open $path w]
    puts $stream "avt_mv_um 7.5x\nabeta_pct_um 0\nfamily_width_um 0.42"
    puts $stream "family_length_min_um 4\nfamily_length_max_um 20"
    close $stream
    lindex [refused read_constants $path] 0
} -result {FIELDSIZER INPUT}

# ----------------------------------------------------------------------------
# Constants between fitted widths
# ----------------------------------------------------------------------------

proc family {width avt abeta {length_min 4} {length_max 20}} {
    dict create avt $avt abeta $abeta width $width length_min $length_min length_max $length_max
}

set families [list \
    [family 0.42 7.5 0.84] [family 1 6.0 0.7] [family 2 5.0 0.5] [family 4 5.1 0.6]]

tcltest::test widths-fitted {a fitted width gives its own family} -body {
    set constants [width_constants $families 2]
    list [dict get $constants avt] [dict get $constants abeta] [dict get $constants widths] \
        [dict get $constants length_min] [dict get $constants length_max]
} -result {5.0 0.5 2 4 20}

# At W = 1.5 um, 1/W lies a third of the way from 1/2 to 1/1, so
# A_VT = 5 + (6 - 5)/3 = 5.33333 and A_beta = 0.5 + (0.7 - 0.5)/3 = 0.566667.
# Interpolation linear in W would give 5.5, and swapped neighbours 5.66667.
tcltest::test widths-hand {between two widths by hand} -body {
    set constants [width_constants $families 1.5]
    list [near [dict get $constants avt] 5.333333] [near [dict get $constants abeta] 0.5666667] \
        [dict get $constants widths]
} -result {ok ok {1 2}}

tcltest::test widths-ends {the end widths are accepted and just past them refused} -body {
    list [dict get [width_constants $families 0.42] widths] [dict get [width_constants $families 4] widths] \
        [lindex [refused width_constants $families 0.4199] 0] \
        [lindex [refused width_constants $families 4.001] 0]
} -result {0.42 4 {FIELDSIZER INPUT} {FIELDSIZER INPUT}}

tcltest::test widths-orders {families in both orders give one result} -body {
    set forward [width_constants $families 3]
    set backward [width_constants [lreverse $families] 3]
    list [expr {$forward eq $backward}] [dict get $forward widths] \
        [near [dict get $forward avt] [expr {5.1 + (1.0 / 3 - 0.25) / 0.25 * (5.0 - 5.1)}]]
} -result {1 {2 4} ok}

tcltest::test widths-lengths {the lengths are those both neighbours fit} -body {
    set constants [width_constants [list [family 1 6.0 0.7 4 16] [family 2 5.0 0.5 8 20]] 1.5]
    list [dict get $constants length_min] [dict get $constants length_max]
} -result {8 16}

tcltest::test widths-no-common-length {neighbours without a common length fail} -body {
    lindex [refused width_constants [list [family 1 6.0 0.7 4 8] [family 2 5.0 0.5 10 20]] 1.5] 0
} -result {FIELDSIZER INPUT}

tcltest::test widths-no-family {no family fails} -body {
    refused width_constants {} 1.5
} -result {{FIELDSIZER INPUT} {there is no fitted width family}}

tcltest::test widths-twice {two families of one width fail} -body {
    lindex [refused width_constants [list [family 1 6.0 0.7] [family 1 5.8 0.6] [family 2 5.0 0.5]] 1.5] 0
} -result {FIELDSIZER INPUT}

tcltest::test widths-garbled-width {a width that is no number fails} -body {
    lindex [refused width_constants $families 1.5x] 0
} -result {FIELDSIZER INPUT}

# ----------------------------------------------------------------------------
# Width check
# ----------------------------------------------------------------------------
# A deck whose spreads the constants at its width give, scaled by s, is
# predicted with an error of 1/s - 1.

proc width_run {w l error} {
    set constants [width_constants $::families $w]
    synthetic width $w $l [dict get $constants avt] [dict get $constants abeta] [expr {1.0 / (1.0 + $error)}]
}

# The deck of 1.5/12 has the constants of widths-hand. At gm/Id = 12,
# sqrt(0.566667e-2^2 + (12 x 5.33333e-3)^2) / sqrt(18) = 0.0642504 / 4.24264
# = 1.51440 %, which against 1.6 % measured is -5.350 %. At gm/Id = 1.4,
# sqrt(0.566667e-2^2 + 7.46667e-3^2) / sqrt(18) = 0.220935 %, which against
# 0.2 % measured is +10.468 %.
tcltest::test width-hand {a deck between two widths is predicted as by hand} -body {
    set run [dict create w 1.5 l 12 area 18.0 pairs 200 \
        unit   [dict create gate 0.66 gm_id 12.0 spread 0.016] \
        strong [dict create gate 1.8 gm_id 1.4 spread 0.002]]
    set check [width_check [dict create w1p5_l12 $run] $families]
    set run [dict get $check runs w1p5_l12]
    list [near [dict get $run unit predicted] 0.0151440 1e-5] [format %.3f [expr {100 * [dict get $run unit error]}]] \
        [near [dict get $run strong predicted] 0.00220935 1e-5] [format %.3f [expr {100 * [dict get $run strong error]}]] \
        [dict get $run widths] [lindex [dict get $check worst] 0] [format %.3f [lindex [dict get $check worst] 1]]
} -result {ok -5.350 ok 10.468 {1 2} {w1p5_l12 strong} 0.105}

# At 0.55 um, 1/W lies (1/0.55 - 1)/(1/0.42 - 1) = 0.59248 of the way from
# 1/1 to 1/0.42, so A_VT = 6 + 0.59248 x 1.5 = 6.8887 and A_beta = 0.7 +
# 0.59248 x 0.14 = 0.7829. At 3 um the step from 1/4 is a third of the way
# to 1/2, so A_VT = 5.1 - 0.1/3 = 5.0667 and A_beta = 0.5667.
tcltest::test width-table {the table lists each deck by rising width with its families} -body {
    set check [width_check [dict create \
        w3_l10    [width_run 3 10 0.05] \
        w0p55_l14 [width_run 0.55 14 -0.02]] $families]
    set lines [fieldsizer::width_table [dict get $check runs]]
    list [llength $lines] [lindex $lines 0] \
        [lrange [lindex $lines 1] 0 3] [lrange [lindex $lines 1] 5 6] [lrange [lindex $lines 1] 9 10] \
        [lrange [lindex $lines 4] 0 3] [lrange [lindex $lines 4] 5 6] [lrange [lindex $lines 4] 9 10]
} -result [list 5 \
    "deck           W_um   L_um point     gm/Id     avt   abeta   sigma_% predict_%  error_%  fits_W_um" \
    {w0p55_l14 0.55 14 unit} {6.8887 0.7829} {-2.00 0.42,1} {w3_l10 3 10 strong} {5.0667 0.5667} {+5.00 2,4}]

foreach {name first second worst} {
    high-first   0.12 -0.15 {w3_l10 unit}
    high-second -0.15  0.12 {w0p55_l14 unit}
} {
    tcltest::test width-worst-$name "the greatest error is picked, $name" -body {
        set forward [dict create w0p55_l14 [width_run 0.55 14 $first] w3_l10 [width_run 3 10 $second]]
        set backward [dict create w3_l10 [width_run 3 10 $second] w0p55_l14 [width_run 0.55 14 $first]]
        set one [dict get [width_check $forward $families] worst]
        set two [dict get [width_check $backward $families] worst]
        list [lindex $one 0] [format %.3f [lindex $one 1]] [expr {$one eq $two}]
    } -result [list $worst -0.150 1]
}

foreach {name error verdict} {
    inside-high   0.199 ok
    inside-low   -0.199 ok
    past-high     0.201 refused
    past-low     -0.201 refused
} {
    tcltest::test width-limit-$name "a deck predicted with error $error" -body {
        set decks [dict create w1p5_l12 [width_run 1.5 12 $error] w3_l10 [width_run 3 10 0.01]]
        set result [catch {width_check $decks $families} check]
        list [expr {$result ? "refused" : "ok"}] \
            [expr {$result ? [lindex $::errorCode 0] : [format %.3f [lindex [dict get $check worst] 1]]}]
    } -result [list $verdict [expr {$verdict eq "ok" ? [format %.3f $error] : "FIELDSIZER"}]]
}

tcltest::test width-fitted {a deck at a fitted width fails} -body {
    refused width_check [dict create w2_l8 [width_run 2 8 0.0]] $families
} -match glob -result {{FIELDSIZER INPUT} {deck w2_l8 has W = 2* um, a fitted width*}}

tcltest::test width-outside {decks outside the fitted widths fail} -body {
    set narrow [synthetic width 0.4 16 7.5 0.84]
    set wide [synthetic width 4.5 16 5.1 0.6]
    list [lindex [refused width_check [dict create w0p4_l16 $narrow] $families] 0] \
        [lindex [refused width_check [dict create w4p5_l16 $wide] $families] 0]
} -result {{FIELDSIZER INPUT} {FIELDSIZER INPUT}}

tcltest::test width-long {a deck longer than the families fit fails} -body {
    set run [synthetic width 1.5 24 5.3 0.57]
    refused width_check [dict create w1p5_l24 $run] $families
} -match glob -result {{FIELDSIZER INPUT} {deck w1p5_l24 has L = 24* um, outside the lengths 4* to 20* um*}}

tcltest::test width-no-deck {no run to check fails} -body {
    lindex [refused width_check {} $families] 0
} -result {FIELDSIZER INPUT}

tcltest::test width-file-round-trip {the width check file reads back} -body {
    set check [width_check [dict create \
        w0p55_l14 [width_run 0.55 14 0.03] w3_l10 [width_run 3 10 -0.081]] $families]
    dict set check ngspice ngspice-45
    dict set check decks {w0p55_l14.sp w3_l10.sp}
    dict set check fits {a/mismatch.tcl b/mismatch.tcl}
    set path [file join $runs widths.tcl]
    fieldsizer::write_text $path [fieldsizer::width_text $check fit/widths]
    set read [read_spec $path {width_error_pct width_error_deck width_error_point width_limit_pct width_decks}]
    list [dict get $read width_error_pct] [dict get $read width_error_deck] [dict get $read width_error_point] \
        [dict get $read width_limit_pct] [dict get $read width_decks] [file exists $path.partial]
} -result {-8.10 w3_l10 unit 20 2 0}

# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

tcltest::test front-no-ngspice {without ngspice the fit fails and writes nothing} -body {
    set out [file join $runs no_ngspice.tcl]
    lassign [run /usr/bin:/bin fit -decks $root/fit -runs $runs/no_ngspice -out $out] code output
    list $code $output [file exists $out]
} -result {1 {fieldsizer: ngspice is not on the PATH, so no deck can run} 0}

tcltest::test front-failed-run {a deck that ngspice cannot read fails the fit} -body {
    set out [file join $runs broken.tcl]
    lassign [run "" fit -decks $cases/broken_include -runs $runs/broken_include -out $out] code output
    list $code $output [file exists $out]
} -match glob -result {1 {fieldsizer: ngspice failed on fit_l1.sp*} 0}

tcltest::test front-logged-error {an error in the log fails the fit, though ngspice exits 0} -body {
    lassign [run "" fit -decks $cases/bad_command -runs $runs/bad_command] code output
    list $code $output
} -match glob -result {1 {fieldsizer: ngspice reported an error on fit_l1.sp: no_such_command*}}

tcltest::test front-no-deck {a folder without decks fails} -body {
    run "" fit -decks $cases/hand -runs $runs/no_deck
} -match glob -result {1 {fieldsizer: there is no deck in */tests/cases/fit/hand}}

tcltest::test front-bad-jobs {a job count that is no positive integer fails} -body {
    lindex [run "" fit -decks $cases/bad_command -runs $runs/bad_jobs -jobs 0] 0
} -result 1

# ----------------------------------------------------------------------------
# Width check front end
# ----------------------------------------------------------------------------
# Every case but the last fails before any deck runs.

set fits [list $root/fit/mismatch.tcl $root/fit/w2/mismatch.tcl]

tcltest::test front-width-no-fit {a missing fit file fails the width check} -body {
    set out [file join $runs widths_no_fit.tcl]
    lassign [run "" widths -fits [list $root/fit/mismatch.tcl $runs/no_such_fit.tcl] \
        -decks $root/fit/widths -runs $runs/widths_no_fit -out $out] code output
    list $code $output [file exists $out]
} -match glob -result {1 {fieldsizer: fit file */no_such_fit.tcl does not exist*} 0}

tcltest::test front-width-garbled-fit {a garbled fit file fails the width check} -body {
    set path [file join $runs garbled_fit.tcl]
    set stream [open $path w]
    puts $stream "avt_mv_um 5.0\nabeta_pct_um 0.5\nfamily_width_um 1"
    puts $stream "family_length_min_um 4\nfamily_length_max_um"
    close $stream
    set out [file join $runs widths_garbled.tcl]
    lassign [run "" widths -fits [list $root/fit/mismatch.tcl $path] \
        -decks $root/fit/widths -runs $runs/widths_garbled -out $out] code output
    list $code $output [file exists $out]
} -match glob -result {1 {fieldsizer: fit file */garbled_fit.tcl is not a dict*} 0}

tcltest::test front-width-no-folder {a missing deck folder fails the width check} -body {
    set out [file join $runs widths_no_folder.tcl]
    lassign [run "" widths -fits $fits -decks $runs/no_such_folder \
        -runs $runs/widths_no_folder -out $out] code output
    list $code $output [file exists $out]
} -match glob -result {1 {fieldsizer: deck folder */no_such_folder does not exist} 0}

tcltest::test front-width-empty-folder {an empty deck folder fails the width check} -body {
    file mkdir $runs/empty_decks
    set out [file join $runs widths_empty.tcl]
    lassign [run "" widths -fits $fits -decks $runs/empty_decks \
        -runs $runs/widths_empty -out $out] code output
    list $code $output [file exists $out]
} -match glob -result {1 {fieldsizer: there is no deck in */empty_decks} 0}

tcltest::test front-width-no-fits {an empty fit list fails the width check} -body {
    lrange [run "" widths -fits "" -decks $root/fit/widths -runs $runs/widths_no_fits] 0 1
} -result {1 {fieldsizer: there is no fit file to predict from}}

tcltest::test front-width-no-ngspice {without ngspice the width check fails and writes nothing} -body {
    set out [file join $runs widths_no_ngspice.tcl]
    lassign [run /usr/bin:/bin widths -fits $fits -decks $root/fit/widths \
        -runs $runs/widths_no_ngspice -out $out] code output
    list $code $output [file exists $out]
} -result {1 {fieldsizer: ngspice is not on the PATH, so no deck can run} 0}

tcltest::test front-width-fitted {a run deck at a fitted width fails the width check} -body {
    set out [file join $runs widths_fitted.tcl]
    lassign [run "" widths -fits $fits -decks $cases/width_fitted \
        -runs $runs/widths_fitted -out $out] code output
    list $code $output [file exists $out]
} -match glob -result {1 {fieldsizer: deck w2_l8 has W = 2* um, a fitted width*} 0}

tcltest::cleanupTests
