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

    # Inputs of the rules, with the closed range over which each is taken
    # to serve a current-steering DAC, in the units of the front end
    variable bounds {
        bits       {resolution          1      16      bits}
        yield      {yield               0.5    0.9999  {}}
        sigma      {{unit sigma}        1e-4   0.1     {}}
        avt        {A_VT                0.5    50      mV.um}
        abeta      {A_beta              0      10      %.um}
        overdrive  {overdrive           0.05   1.8     V}
        area       {{unit area}         0.01   1e6     um2}
        load       {load                1      1e6     ohm}
        impedance  {{output impedance}  1      1e15    ohm}
        sfdr       {SFDR                20     120     dB}
        frequency  {frequency           1e3    1e10    Hz}
        skew       {skew                1e-15  1e-6    s}
    }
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
    variable bounds
    if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
        fail "resolution must be a whole number of bits, not '$value'"
    }
    lassign [dict get $bounds bits] - least greatest
    if {$value < $least || $value > $greatest} {
        fail "resolution must lie from $least to $greatest bits, not $value"
    }
    return $value
}

# A rule input inside its range of the bounds table
proc fieldsizer::bounded {key value} {
    variable bounds
    lassign [dict get $bounds $key] name least greatest unit
    set value [number $name $value]
    if {$value < $least || $value > $greatest} {
        set range [string trim "$least to $greatest $unit"]
        fail "$name must lie from $range, not $value"
    }
    return $value
}

# Whole text of an input file, whose kind each message names
proc fieldsizer::read_text {path kind} {
    if {[file isdirectory $path]} {
        fail "cannot read $kind $path, which is a folder"
    }
    if {[catch {open $path} stream]} {
        fail "cannot read $kind $path"
    }
    set failed [catch {read $stream} text]
    close $stream
    if {$failed} {
        fail "cannot read $kind $path"
    }
    return $text
}

# Number of ngspice runs at a time
proc fieldsizer::jobs {value} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        fail "jobs must be a positive integer, not '$value'"
    }
    return $value
}

# A file that a command is to write, named before any work starts
proc fieldsizer::output_file {path} {
    if {$path eq ""} {
        fail "the output file has an empty name"
    }
    if {[file isdirectory $path] || [string index $path end] eq "/"} {
        fail "output $path names a folder, not a file"
    }
    return $path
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
