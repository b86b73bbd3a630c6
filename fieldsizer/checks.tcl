# ============================================================================
# checks.tcl    Input and result checks of the sizing engine
# ============================================================================

namespace eval fieldsizer {
    namespace export yield_constant sigma_for_yield yield_for_sigma \
        area_for_sigma sigma_for_area sfdr_for_impedance impedance_for_sfdr \
        sfdr_for_skew skew_for_sfdr read_spec \
        read_run fit_mismatch predicted_spread worst_error fit_runs fit_decks \
        write_constants read_constants width_constants width_check width_decks

    # Plain decimal numbers only. Tcl would also read hexadecimal, octal,
    # padded and non-finite strings as doubles, and a typing slip of that kind
    # must not reach a size.
    variable number_pattern {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

proc fieldsizer::fail {message} {
    return -code error -level 2 -errorcode {FIELDSIZER INPUT} $message
}

proc fieldsizer::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {$value - $value}}]}
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc fieldsizer::number {name value} {
    variable number_pattern
    if {![regexp $number_pattern $value] || ![finite $value]} {
        fail "$name must be a finite decimal number, not '$value'"
    }
    return [expr {double($value)}]
}

proc fieldsizer::positive {name value} {
    set value [number $name $value]
    if {$value <= 0} {
        fail "$name must be positive, not $value"
    }
    return $value
}

proc fieldsizer::not_negative {name value} {
    set value [number $name $value]
    if {$value < 0} {
        fail "$name must not be negative, not $value"
    }
    return $value
}

proc fieldsizer::fraction {name value} {
    set value [number $name $value]
    if {$value <= 0 || $value >= 1} {
        fail "$name must lie in the open interval (0, 1), not $value"
    }
    return $value
}

proc fieldsizer::bits {value} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        fail "resolution must be a positive integer number of bits, not '$value'"
    }
    return $value
}

proc fieldsizer::form {value} {
    if {$value ni {printed original}} {
        fail "yield rule form must be printed or original, not '$value'"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
# Tcl's expr returns Inf for a division by zero or an overflow instead of an
# error, so every result passes through here before it is returned.

proc fieldsizer::result {name script} {
    if {[catch {uplevel 1 [list expr $script]} value]} {
        fail "$name cannot be computed from these inputs: $value"
    }
    if {![finite $value] || $value <= 0} {
        fail "$name is not finite and positive for these inputs: $value"
    }
    return $value
}
