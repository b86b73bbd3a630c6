# ============================================================================
# rules.tcl    Yield, area, impedance and skew rules with inverses
# ============================================================================
# Units are those of *Sizing rules of fieldsizer*, section 3.

package require math::special

namespace eval fieldsizer {
    variable pi [expr {acos(-1)}]
}

# ----------------------------------------------------------------------------
# Normal distribution
# ----------------------------------------------------------------------------
# math::special::invnorm is used instead of math::statistics'
# Inverse-cdf-normal, which reads 1.64544 for 1.64485 at p = 0.95 and stops
# near 5.16 as p nears 1.

proc fieldsizer::quantile {probability} {
    result "inverse normal of $probability" {[::math::special::invnorm $probability]}
}

proc fieldsizer::yield_constant {yield} {
    set yield [bounded yield $yield]
    quantile [expr {0.5 + $yield / 2.0}]
}

# ----------------------------------------------------------------------------
# Yield rule
# ----------------------------------------------------------------------------
# The printed form is sigma <= (2^N C)^-0.5. The original form of the
# statistical yield model that the paper cites is sigma <= 1/(2 C sqrt(2^N)).
# Both give the largest relative sigma of one unit source for an INL yield.

proc fieldsizer::sigma_for_yield {bits yield {form printed}} {
    set bits  [bits $bits]
    set form  [form $form]
    set c     [yield_constant $yield]
    if {$form eq "printed"} {
        result "unit sigma" {(2.0 ** $bits * $c) ** -0.5}
    } else {
        result "unit sigma" {1.0 / (2.0 * $c * sqrt(2.0 ** $bits))}
    }
}

proc fieldsizer::yield_for_sigma {bits sigma {form printed}} {
    set bits  [bits $bits]
    set form  [form $form]
    set sigma [bounded sigma $sigma]
    if {$form eq "printed"} {
        set c [result "yield constant" {1.0 / ($sigma ** 2 * 2.0 ** $bits)}]
    } else {
        set c [result "yield constant" {1.0 / (2.0 * $sigma * sqrt(2.0 ** $bits))}]
    }
    result "yield" {[::math::special::erf [expr {$c / sqrt(2.0)}]]}
}

# ----------------------------------------------------------------------------
# Area rule
# ----------------------------------------------------------------------------
# A_VT and A_beta are pair constants, so one device carries half of each
# variance, as in the paper's form.

proc fieldsizer::mismatch_term {avt abeta overdrive} {
    set avt       [bounded avt $avt]
    set abeta     [bounded abeta $abeta]
    set overdrive [bounded overdrive $overdrive]
    expr {2.0 * ($avt / 1e3) ** 2 / $overdrive ** 2 + ($abeta / 1e2) ** 2 / 2.0}
}

proc fieldsizer::area_for_sigma {sigma avt abeta overdrive} {
    set sigma [bounded sigma $sigma]
    set term  [mismatch_term $avt $abeta $overdrive]
    result "unit area" {$term / $sigma ** 2}
}

proc fieldsizer::sigma_for_area {area avt abeta overdrive} {
    set area [bounded area $area]
    set term [mismatch_term $avt $abeta $overdrive]
    result "unit sigma" {sqrt($term / $area)}
}

# ----------------------------------------------------------------------------
# Output-impedance rule
# ----------------------------------------------------------------------------
# SFDR = (2^(2-N) Zo / R_L)^2 as a power ratio, with Zo of one unit source
# and its switch and R_L on each output.

proc fieldsizer::sfdr_for_impedance {bits load impedance} {
    set bits      [bits $bits]
    set load      [bounded load $load]
    set impedance [bounded impedance $impedance]
    result "SFDR" {20.0 * log10(2.0 ** (2 - $bits) * $impedance / $load)}
}

proc fieldsizer::impedance_for_sfdr {bits load sfdr} {
    set bits [bits $bits]
    set load [bounded load $load]
    set sfdr [bounded sfdr $sfdr]
    result "output impedance" {$load * 2.0 ** ($bits - 2) * 10.0 ** ($sfdr / 20.0)}
}

# ----------------------------------------------------------------------------
# Skew rule
# ----------------------------------------------------------------------------

proc fieldsizer::sfdr_for_skew {frequency skew} {
    variable pi
    set frequency [bounded frequency $frequency]
    set skew      [bounded skew $skew]
    result "SFDR" {20.0 * log10(1.0 / ($skew * $pi * $frequency))}
}

proc fieldsizer::skew_for_sfdr {frequency sfdr} {
    variable pi
    set frequency [bounded frequency $frequency]
    set sfdr      [bounded sfdr $sfdr]
    result "skew" {1.0 / ($pi * $frequency * 10.0 ** ($sfdr / 20.0))}
}
