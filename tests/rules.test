# ============================================================================
# rules.test    Sizing rules, their inverses and their input checks
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 $root]
package require fieldsizer
namespace import fieldsizer::*

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Relative difference within tolerance, else the two values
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

# ----------------------------------------------------------------------------
# Proof cases of the papers
# ----------------------------------------------------------------------------

tcltest::test proof-yield {14 bits at 90 % yield gives 0.61 %} -body {
    set sigma [sigma_for_yield 14 0.9]
    puts "    14 bits, 90 %: sigma = [format %.6f [expr {100 * $sigma}]] %"
    format %.2f [expr {100 * $sigma}]
} -result 0.61

tcltest::test proof-skew {500 fs of skew at 2 GHz gives 50 dB} -body {
    set sfdr [sfdr_for_skew 2e9 500e-15]
    puts "    500 fs, 2 GHz: SFDR = [format %.4f $sfdr] dB"
    format %.0f $sfdr
} -result 50

# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------
# C values from a normal table: 1.644854 at 0.95 and 2.575829 at 0.995.

tcltest::test hand-constant {yield constant against the table} -body {
    list [near [yield_constant 0.9] 1.644854 1e-6] [near [yield_constant 0.99] 2.575829 1e-6]
} -result {ok ok}

# 1/sqrt(16384 x 1.644854) = 0.0060915 and 1/(2 x 1.644854 x 128) = 0.0023748
tcltest::test hand-yield-14 {both forms at 14 bits and 90 %} -body {
    list [near [sigma_for_yield 14 0.9 printed] 0.0060915 1e-4] \
         [near [sigma_for_yield 14 0.9 original] 0.0023748 1e-4]
} -result {ok ok}

# 1/sqrt(1024 x 1.644854) = 0.024366, the 2.44 % of finding R2
tcltest::test hand-yield-10 {both forms at 10 bits and 90 %} -body {
    list [near [sigma_for_yield 10 0.9 printed] 0.024366 1e-4] \
         [near [sigma_for_yield 10 0.9 original] 0.0094993 1e-4]
} -result {ok ok}

# 1/sqrt(4096 x 2.575829) = 0.0097356 and 1/(2 x 2.575829 x 64) = 0.0030330
tcltest::test hand-yield-12 {both forms at 12 bits and 99 %} -body {
    list [near [sigma_for_yield 12 0.99 printed] 0.0097356 1e-4] \
         [near [sigma_for_yield 12 0.99 original] 0.0030330 1e-4]
} -result {ok ok}

# C = 1/(0.02^2 x 1024) = 2.441406, yield 2 Phi(C) - 1 = 0.985370;
# C = 1/(2 x 0.02 x 32) = 0.78125, yield 0.565345
tcltest::test hand-yield-inverse {yield of a 2 % unit at 10 bits} -body {
    list [near [yield_for_sigma 10 0.02 printed] 0.985370 1e-5] \
         [near [yield_for_sigma 10 0.02 original] 0.565345 1e-5]
} -result {ok ok}

tcltest::test round-trip-yield {inverse of the yield rule, both forms} -body {
    set out {}
    foreach form {printed original} {
        foreach yield {0.5 0.9 0.98} {
            lappend out [near [yield_for_sigma 10 [sigma_for_yield 10 $yield $form] $form] $yield 1e-7]
        }
    }
    set out
} -result {ok ok ok ok ok ok}

# [2 x 0.005^2 / 0.2^2 + 0.01^2 / 2] / 0.01^2 = (1.25e-3 + 5e-5) / 1e-4 = 13 um2.
# Swapping A_VT and A_beta would give 50.1 um2.
tcltest::test hand-area {unit area at 5 mV.um, 1 %.um, 0.2 V and 1 %} -body {
    list [near [area_for_sigma 0.01 5 1 0.2] 13.0] \
         [near [area_for_sigma 0.02 5 1 0.2] 3.25] \
         [near [area_for_sigma 0.01 5 0 0.2] 12.5]
} -result {ok ok ok}

# sqrt(1.3e-3 / 52) = 0.005
tcltest::test hand-area-inverse {unit sigma of a 52 um2 unit} -body {
    near [sigma_for_area 52 5 1 0.2] 0.005
} -result ok

# 20 log10(2^-8 x 1e9 / 2000) = 20 log10(1953.125) = 65.8146 dB, and
# 2000 x 2^8 x 10^(66/20) = 1.02157e9 ohm, the 1.02 Gohm of finding R10
tcltest::test hand-impedance {rule at 10 bits and 2 kohm} -body {
    list [near [sfdr_for_impedance 10 2000 1e9] 65.8146 1e-5] \
         [near [impedance_for_sfdr 10 2000 66] 1.02157e9 1e-5]
} -result {ok ok}

# 20 log10(1/(1e-9 x pi x 2.5e6)) = 20 log10(127.324) = 42.098 dB, and
# 1/(pi x 2.5e6 x 1000) = 0.12732 ns, the figures of case S1
tcltest::test hand-skew {rule at 2.5 MHz} -body {
    list [near [sfdr_for_skew 2.5e6 1e-9] 42.098 1e-4] \
         [near [skew_for_sfdr 2.5e6 60] 1.2732e-10 1e-4]
} -result {ok ok}

tcltest::test round-trip-others {inverses of the area, impedance and skew rules} -body {
    list [near [sigma_for_area [area_for_sigma 0.013 4 0.5 0.3] 4 0.5 0.3] 0.013] \
         [near [sfdr_for_impedance 8 500 [impedance_for_sfdr 8 500 72]] 72] \
         [near [sfdr_for_skew 1e8 [skew_for_sfdr 1e8 55]] 55]
} -result {ok ok ok}

# ----------------------------------------------------------------------------
# Yield limits
# ----------------------------------------------------------------------------

tcltest::test yield-zero {yield 0} -body {
    refused sigma_for_yield 10 0
} -result {{FIELDSIZER INPUT} {yield must lie from 0.5 to 0.9999, not 0.0}}

tcltest::test yield-one {yield 1} -body {
    refused sigma_for_yield 10 1
} -result {{FIELDSIZER INPUT} {yield must lie from 0.5 to 0.9999, not 1.0}}

tcltest::test yield-percent {yield typed as 90} -body {
    refused sigma_for_yield 10 90
} -result {{FIELDSIZER INPUT} {yield must lie from 0.5 to 0.9999, not 90.0}}

tcltest::test yield-negative {yield below 0} -body {
    lindex [refused sigma_for_yield 10 -0.1] 0
} -result {FIELDSIZER INPUT}

# A yield of 1e-320 would make 0.5 + Y/2 round to 0.5, so C would be 0, and
# a yield one step below 1 would make it round to 1, where the inverse normal
# has no value. Both now lie outside the yield's range.
tcltest::test yield-rounded {yields that round to the interval's ends} -body {
    list [lindex [refused sigma_for_yield 10 1e-320] 0] \
         [lindex [refused sigma_for_yield 10 0.9999999999999999] 0]
} -result {{FIELDSIZER INPUT} {FIELDSIZER INPUT}}

tcltest::test yield-garbled {yields that are no plain number} -body {
    set out {}
    foreach value {0.9x {} NaN Inf 0x1 { 0.9} {0.9 0.8}} {
        lappend out [lindex [refused sigma_for_yield 10 $value] 0]
    }
    lsort -unique $out
} -result {{FIELDSIZER INPUT}}

tcltest::test yield-form {unknown rule form} -body {
    lindex [refused sigma_for_yield 10 0.9 paper] 0
} -result {FIELDSIZER INPUT}

# ----------------------------------------------------------------------------
# Resolution limits
# ----------------------------------------------------------------------------

tcltest::test bits-zero {resolution 0} -body {
    refused sigma_for_yield 0 0.9
} -result {{FIELDSIZER INPUT} {resolution must lie from 1 to 16 bits, not 0}}

tcltest::test bits-one {resolution 1, just inside} -body {
    near [sigma_for_yield 1 0.9] [expr {(2 * 1.6448536269514715) ** -0.5}]
} -result ok

tcltest::test bits-garbled {resolutions that are no positive integer} -body {
    set out {}
    foreach value {-1 10.5 1e1 ten 010 0x0A {} { 10}} {
        lappend out [lindex [refused sigma_for_yield $value 0.9] 0]
    }
    lsort -unique $out
} -result {{FIELDSIZER INPUT}}

# 2^2000 would overflow to Inf and give a sigma of zero, but the range of
# the resolution refuses it first
tcltest::test bits-overflow {resolution whose result is not finite} -body {
    list [lindex [refused sigma_for_yield 2000 0.9] 0] \
         [lindex [refused sigma_for_yield 2000 0.9 original] 0] \
         [lindex [refused impedance_for_sfdr 2000 2000 60] 0]
} -result {{FIELDSIZER INPUT} {FIELDSIZER INPUT} {FIELDSIZER INPUT}}

# ----------------------------------------------------------------------------
# Limits of the other inputs
# ----------------------------------------------------------------------------
# Each positive input is tried at zero, just below zero and just above zero.
# A_beta may be zero, because the kit's nfet_01v8 draws no current-factor
# mismatch and the fit then returns A_beta near or at zero.

tcltest::test inputs-zero {each input at and just past its limit} -body {
    set calls {
        {yield_for_sigma 10 %}
        {area_for_sigma % 5 1 0.2}
        {area_for_sigma 0.01 % 1 0.2}
        {area_for_sigma 0.01 5 1 %}
        {sigma_for_area % 5 1 0.2}
        {sfdr_for_impedance 10 % 1e9}
        {sfdr_for_impedance 10 2000 %}
        {impedance_for_sfdr 10 % 60}
        {impedance_for_sfdr 10 2000 %}
        {sfdr_for_skew % 1e-9}
        {sfdr_for_skew 2.5e6 %}
        {skew_for_sfdr % 60}
        {skew_for_sfdr 2.5e6 %}
    }
    set out {}
    foreach call $calls {
        set zero  [lindex [refused {*}[string map {% 0} $call]] 0]
        set below [lindex [refused {*}[string map {% -1e-12} $call]] 0]
        lappend out [list $zero $below]
    }
    lsort -unique $out
} -result {{{FIELDSIZER INPUT} {FIELDSIZER INPUT}}}

tcltest::test abeta-limit {A_beta at zero and just below} -body {
    list [near [area_for_sigma 0.01 5 0 0.2] 12.5] \
         [refused area_for_sigma 0.01 5 -1e-12 0.2]
} -result {ok {{FIELDSIZER INPUT} {A_beta must lie from 0 to 10 %.um, not -1e-12}}}

# ----------------------------------------------------------------------------
# Ranges of the inputs
# ----------------------------------------------------------------------------
# Each input is tried at both ends of its range, which pass, and a relative
# 1e-6 past each end, which fails. The resolution steps by one bit, and
# A_beta's least value is 0, so its value below is -1e-12. The other inputs
# of each call keep the result finite and positive at both ends.

set range_cases {
    {sigma_for_yield % 0.9}           1       16
    {sigma_for_yield 10 %}            0.5     0.9999
    {yield_for_sigma 10 %}            1e-4    0.1
    {area_for_sigma % 5 1 0.2}        1e-4    0.1
    {area_for_sigma 0.01 % 1 0.2}     0.5     50
    {area_for_sigma 0.01 5 % 0.2}     0       10
    {area_for_sigma 0.01 5 1 %}       0.05    1.8
    {sigma_for_area % 5 1 0.2}        0.01    1e6
    {impedance_for_sfdr 10 % 60}      1       1e6
    {impedance_for_sfdr 10 2000 %}    20      120
    {sfdr_for_impedance 1 1 %}        1       1e15
    {skew_for_sfdr % 60}              1e3     1e10
    {skew_for_sfdr 2.5e6 %}           20      120
    {sfdr_for_skew 1e3 %}             1e-15   1e-6
}

proc past {value sense integer} {
    if {$integer} {
        return [expr {$value + $sense}]
    }
    if {$value == 0} {
        return [expr {$sense * 1e-12}]
    }
    expr {$value * (1 + $sense * 1e-6)}
}

tcltest::test range-ends {every input at both ends of its range passes} -body {
    set out {}
    foreach {call least greatest} $range_cases {
        foreach value [list $least $greatest] {
            set result [{*}[string map [list % $value] $call]]
            lappend out [expr {$result > 0 ? "ok" : "$call at $value gave $result"}]
        }
    }
    lsort -unique $out
} -result ok

tcltest::test range-past {every input just past each end of its range fails} -body {
    set out {}
    foreach {call least greatest} $range_cases {
        set integer [expr {[lindex $call 0] eq "sigma_for_yield" && [lindex $call 1] eq "%"}]
        foreach value [list [past $least -1 $integer] [past $greatest 1 $integer]] {
            set refusal [refused {*}[string map [list % $value] $call]]
            lappend out [expr {[lindex $refusal 0] eq "FIELDSIZER INPUT" &&
                [string match "* must lie from *" [lindex $refusal 1]] ? "ok" : "$call at $value: $refusal"}]
        }
    }
    lsort -unique $out
} -result ok

# The ranges of *Sizing rules of fieldsizer*, section 5, row by row against
# the table that the code holds
tcltest::test range-document {the document's table of ranges is the code's} -body {
    set stream [open [file join $root doc rules.rst]]
    set text [read $stream]
    close $stream
    set first [string first "they are given in the following table" $text]
    set last  [string first "A_β of zero is accepted" $text]
    set cells [regexp -all -inline {\n +(?:\* )?- ([^\n]*)} [string range $text $first $last]]
    set rows {}
    foreach {match cell} [lrange $cells 8 end] {
        lappend rows $cell
    }
    set out {}
    foreach {name least greatest unit} $rows {key bound} $fieldsizer::bounds {
        lassign $bound - code_least code_greatest
        lappend out [expr {$least == $code_least && $greatest == $code_greatest ? "ok" : "$name $least $greatest"}]
    }
    list [llength $rows] [lsort -unique $out]
} -result {48 ok}

tcltest::test range-messages {the probe's resolution of 1000 bits and SFDR of 400 dB} -body {
    list [lindex [refused sigma_for_yield 1000 0.9] 1] [lindex [refused skew_for_sfdr 2.5e6 400] 1]
} -result {{resolution must lie from 1 to 16 bits, not 1000} {SFDR must lie from 20 to 120 dB, not 400.0}}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# 1 ohm on 10 bits and 2 kohm gives -114 dB, and 1 us of skew at 1 GHz
# -70 dB, both from inputs inside their ranges
tcltest::test result-not-positive {results at or below zero} -body {
    list [refused sfdr_for_impedance 10 2000 1] [refused sfdr_for_skew 1e9 1e-6]
} -match glob -result {{{FIELDSIZER INPUT} {SFDR is not finite and positive*}} {{FIELDSIZER INPUT} {SFDR is not finite and positive*}}}

# The ranges keep every result finite, so the overflow and underflow guards
# are tried on the result check itself
tcltest::test result-guards {an overflow, an underflow and a domain error} -body {
    list [lindex [refused fieldsizer::result area {1e300 * 1e300}] 1] \
         [lindex [refused fieldsizer::result yield {1e-300 * 1e-300}] 1] \
         [lindex [refused fieldsizer::result sigma {sqrt(-1.0)}] 0]
} -result {{area is not finite and positive for these inputs: Inf} {yield is not finite and positive for these inputs: 0.0} {FIELDSIZER INPUT}}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
