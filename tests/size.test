# ============================================================================
# size.test    Numeric Monte Carlo, DAC specification and sizing helpers
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 $root]
package require fieldsizer
namespace import fieldsizer::*

# The specification's paths are relative to the repository root, as for the
# front end, so the suite runs from there whatever the caller's folder.
cd $root
set tool  [file join $root bin fieldsizer]
set cases [file join $root tests cases size]
set good  [file join $cases dac_spec.tcl]
set runs  [file join $root build tests size]
file delete -force $runs
file mkdir $runs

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

# Value inside a closed band, else the value and the band
proc within {value low high} {
    if {$value >= $low && $value <= $high} {
        return ok
    }
    return [list $value outside $low $high]
}

# Error code and message of a call that must fail
proc refused {args} {
    if {![catch {uplevel 1 $args} message options]} {
        return "accepted: $message"
    }
    return [list [dict get $options -errorcode] $message]
}

# Monte Carlo model of the synapse DAC, with keys replaced by args
proc model {args} {
    dict merge {
        bits              10
        thermometer_bits  6
        groups            4
        sigma_unit        0.02
        sigma_group       0
        sigma_split       0
        inl_limit         1
        dnl_limit         0.5
        image_dbc         -66
        record            256
        cycles            31
        dies              10000
        seed              20261219
    } $args
}

# Results kept by model, so that cases sharing a model run it once
proc mc {model} {
    if {![info exists ::results($model)]} {
        set ::results($model) [fieldsizer::monte_carlo $model]
    }
    return $::results($model)
}

# Edited copy of a text file, written under runs
proc edited {source target edit} {
    set stream [open $source]
    set text [read $stream]
    close $stream
    set changed [string map $edit $text]
    if {$changed eq $text} {
        error "edited $target: the edit changes nothing in [file tail $source]"
    }
    set stream [open $target w]
    puts -nonewline $stream $changed
    close $stream
    return $target
}

# Copy of the good specification with one edit, and optionally a copy of
# its limits file with another
proc variant {name edit {limits_edit {}}} {
    if {$limits_edit ne ""} {
        set limits [edited [file join $::cases limits.toml] \
            [file join $::runs $name.limits.toml] $limits_edit]
        lappend edit tests/cases/size/limits.toml $limits
    }
    edited $::good [file join $::runs $name.tcl] $edit
}

# Exit code and output of one run of the front end, without ngspice on the
# PATH so that a specification that reads cannot start a sizing
proc run {args} {
    set saved $::env(PATH)
    set ::env(PATH) /usr/bin:/bin
    set code [catch {exec [info nameofexecutable] $::tool {*}$args 2>@1} output options]
    set ::env(PATH) $saved
    if {$code} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Kolmogorov's law of the largest excursion of a Brownian bridge
proc bridge_yield {x} {
    set sum 0.0
    for {set k 1} {$k <= 20} {incr k} {
        set sum [expr {$sum + (-1) ** ($k - 1) * exp(-2.0 * $k ** 2 * $x ** 2)}]
    }
    expr {1.0 - 2.0 * $sum}
}

# Three sampling errors of a share p of the given dies
proc sampling_band {p dies} {
    expr {3.0 * sqrt($p * (1.0 - $p) / $dies)}
}

# ----------------------------------------------------------------------------
# Image share by integration
# ----------------------------------------------------------------------------
# The image sum_i d_i w_i over the tone is a 2-D Gaussian. The difference d_i
# of an element's halves is 8 units a half, sigma_half = sigma / sqrt(8):
# 8 sigma_half (zA - zB), of variance 64 sigma^2 / 8 x 2 = 16 sigma^2. Bit
# k >= 1 holds 2^(k-1) units a half, of variance 2^k sigma^2, and bit 0 half
# a unit through the splitter, of variance 0.5 (sigma^2 + sigma_split^2).
# The held output weights the image at fs/2 - f by the zero-order hold's
# sin(pi x)/(pi x) against the tone at f, which the limit r takes as its
# inverse. Along the principal axes, of variances major >= minor,
# P(|image| < r) is the integral over x of the density of the first axis
# times the chance that the second lies within sqrt(r^2 - x^2); x = r sin(u)
# takes the root out of the integrand.

proc hold_ratio {record cycles} {
    set pi    [expr {acos(-1)}]
    set tone  [expr {double($cycles) / $record}]
    set image [expr {0.5 - $tone}]
    expr {(sin($pi * $image) / ($pi * $image)) / (sin($pi * $tone) / ($pi * $tone))}
}

proc image_share {model hold} {
    dict with model {}
    set weights [tone_weights_checked $bits $thermometer_bits $record $cycles]
    set tone [dict get $weights tone]
    set terms {}
    foreach {re im} [dict get $weights elements] {
        lappend terms [expr {16.0 * $sigma_unit ** 2}] $re $im
    }
    set k 0
    foreach {re im} [dict get $weights bits] {
        if {$k == 0} {
            lappend terms [expr {0.5 * ($sigma_unit ** 2 + $sigma_split ** 2)}] $re $im
        } else {
            lappend terms [expr {2.0 ** $k * $sigma_unit ** 2}] $re $im
        }
        incr k
    }

    # Covariance over the tone
    set real       0.0
    set imaginary  0.0
    set covariance 0.0
    foreach {variance re im} $terms {
        set real       [expr {$real + $variance * $re * $re / $tone ** 2}]
        set imaginary  [expr {$imaginary + $variance * $im * $im / $tone ** 2}]
        set covariance [expr {$covariance + $variance * $re * $im / $tone ** 2}]
    }
    set middle [expr {($real + $imaginary) / 2.0}]
    set spread [expr {hypot(($real - $imaginary) / 2.0, $covariance)}]
    set major  [expr {$middle + $spread}]
    set minor  [expr {max(0.0, $middle - $spread)}]

    # Midpoint rule in u
    set pi    [expr {acos(-1)}]
    set r     [expr {10.0 ** ($image_dbc / 20.0) / $hold}]
    set steps 2000
    set sum   0.0
    for {set i 0} {$i < $steps} {incr i} {
        set u [expr {$pi * (($i + 0.5) / $steps - 0.5)}]
        set x [expr {$r * sin($u)}]
        set y [expr {$r * cos($u)}]
        set inner 1.0
        if {$minor > 0} {
            set inner [::math::special::erf [expr {$y / sqrt(2.0 * $minor)}]]
        }
        set density [expr {exp(-($x ** 2) / (2.0 * $major)) / sqrt(2.0 * $pi * $major)}]
        set sum [expr {$sum + $density * $inner * $y}]
    }
    expr {$sum * $pi / $steps}
}

# The weights, after checking that they add up to the tone: 16 units an
# element and 2^k LSB a bit, against the transform of the codes
proc tone_weights_checked {bits thermometer record cycles} {
    set weights [fieldsizer::tone_weights $bits $thermometer $record $cycles]
    set pi [expr {acos(-1)}]
    set re 0.0
    set im 0.0
    set n 0
    foreach code [fieldsizer::tone_codes $bits $record $cycles] {
        set re [expr {$re + $code * cos(2.0 * $pi * $cycles * $n / $record)}]
        set im [expr {$im - $code * sin(2.0 * $pi * $cycles * $n / $record)}]
        incr n
    }
    set units [expr {2 ** ($bits - $thermometer)}]
    foreach {w_re w_im} [dict get $weights elements] {
        set re [expr {$re - $units * $w_re}]
        set im [expr {$im - $units * $w_im}]
    }
    set k 0
    foreach {w_re w_im} [dict get $weights bits] {
        set re [expr {$re - 2 ** $k * $w_re}]
        set im [expr {$im - 2 ** $k * $w_im}]
        incr k
    }
    if {hypot($re, $im) > 1e-6 * [dict get $weights tone]} {
        error "the tone weights miss the tone by [expr {hypot($re, $im)}]"
    }
    return $weights
}

# ----------------------------------------------------------------------------
# Tone of the image
# ----------------------------------------------------------------------------
# 31 is prime to 256, so the phases 2 pi 31 n / 256 visit every multiple of
# 2 pi / 256, among them pi/2 and 3 pi/2: the codes reach 0 and 1023. A sine
# of amplitude 511.5 reads 256 x 511.5 / 2 = 65472 at its bin.

tcltest::test tone-codes {the tone spans the codes and reads its amplitude} -body {
    set codes [fieldsizer::tone_codes 10 256 31]
    list [llength $codes] [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes] \
        [near [dict get [tone_weights_checked 10 6 256 31] tone] 65472 1e-4]
} -result {256 0 1023 ok}

tcltest::test tone-hold {the hold ratio of the weights is that of the comment on S2} -body {
    near [dict get [fieldsizer::tone_weights 10 6 256 31] hold] [hold_ratio 256 31] 1e-9
} -result ok

tcltest::test tone-weights-unary {without binary bits the elements alone make the tone} -body {
    set weights [tone_weights_checked 8 8 256 31]
    list [llength [dict get $weights elements]] [dict get $weights bits]
} -result {510 {}}

# ----------------------------------------------------------------------------
# R2: INL yield at the printed rule's sigma
# ----------------------------------------------------------------------------
# For a unary bridge P(max|INL| <= 1) = 1 - 2 sum_k (-1)^(k-1) exp(-2 k^2 x^2)
# with x = 1/(32 sigma). The printed rule gives sigma = (1024 C)^-0.5 with
# C = 1.644854, so x^2 = C and 1 - 2 (0.037265 - 0.0000019) = 0.9255. At
# 1.25 sigma, x^2 = C / 1.5625 = 1.05271 and 1 - 2 (0.121795 - 0.000220) =
# 0.7568. The segmented model is not the continuous bridge: its 64 coarse
# steps raise the yield and the binary bits' own INL lowers it, so the band
# allows 0.02 for the model and three sampling errors of 10000 dies, 0.008
# at 0.925 and 0.013 at 0.757.

set sigma_printed [sigma_for_yield 10 0.9 printed]

tcltest::test r2-printed {the printed rule's 2.44 % reads near 92 % INL yield} -body {
    set hand [bridge_yield [expr {1.0 / (32.0 * $sigma_printed)}]]
    set result [mc [model sigma_unit $sigma_printed]]
    puts [format "    sigma %.4f %%: INL yield %.4f, hand %.4f" \
        [expr {100 * $sigma_printed}] [dict get $result inl_yield] $hand]
    list [near $hand 0.9255 1e-3] \
        [within [dict get $result inl_yield] [expr {$hand - 0.028}] [expr {$hand + 0.028}]]
} -result {ok ok}

tcltest::test r2-ff-m40 {a sigma 1.25 times larger reads near 75 %} -body {
    set sigma [expr {1.25 * $sigma_printed}]
    set hand [bridge_yield [expr {1.0 / (32.0 * $sigma)}]]
    set result [mc [model sigma_unit $sigma]]
    puts [format "    sigma %.4f %%: INL yield %.4f, hand %.4f" \
        [expr {100 * $sigma}] [dict get $result inl_yield] $hand]
    list [near $hand 0.7568 1e-3] \
        [within [dict get $result inl_yield] [expr {$hand - 0.033}] [expr {$hand + 0.033}]]
} -result {ok ok}

# ----------------------------------------------------------------------------
# R4: group errors and the DNL yield
# ----------------------------------------------------------------------------
# Without groups each of the 63 carries steps by an element of 16 units less
# the binary bits' 8 + 4 + 2 + 0.5 = 14.5 units of variance, a spread of
# sqrt(30.5) x 2.4366 % = 0.1346 LSB, so 0.5 LSB lies 3.716 sigma out and
# the carries pass together with at least 1 - 126 x 1.013e-4 = 0.987. A
# 16-unit replica and an equal PMOS copy give sigma_group = sigma sqrt(2)/4.

tcltest::test r4-group-sigma {a 16-unit replica with its copy gives sigma sqrt(2)/4} -body {
    near [fieldsizer::group_sigma 0.02 16] [expr {0.02 * sqrt(2.0) / 4.0}] 1e-12
} -result ok

tcltest::test r4-groups {group errors lower the DNL yield into the review's range} -body {
    set flat    [mc [model sigma_unit $sigma_printed]]
    set grouped [mc [model sigma_unit $sigma_printed \
        sigma_group [expr {$sigma_printed * sqrt(2.0) / 4.0}]]]
    puts [format "    DNL yield %.4f without groups, %.4f with groups" \
        [dict get $flat dnl_yield] [dict get $grouped dnl_yield]]
    list [within [dict get $flat dnl_yield] 0.95 1.0] \
        [within [dict get $grouped dnl_yield] 0.70 0.87]
} -result {ok ok}

# ----------------------------------------------------------------------------
# S2: share of dies within the A/B image limit
# ----------------------------------------------------------------------------
# For this tone n -> 128 - n keeps sin(2 pi 31 n / 256), 31 being odd, and
# turns the cosine's sign, so every weight is imaginary and minor is 0. The
# hold reads sin(1.19037)/1.19037 = 0.78002 at x = 0.5 - 31/256 and
# sin(0.38043)/0.38043 = 0.97605 at x = 31/256, a ratio of 0.79915. With it
# the integral gives 0.665 at 2 %, so a third of dies miss -66 dBc as the
# review estimated, and 0.962 at 0.93 %; without it, 0.559 and 0.902. The
# tolerance is three sampling errors of 10000 dies, 0.014 and 0.006.

foreach sigma {0.02 0.0093} {
    tcltest::test s2-share-$sigma "the image share at sigma $sigma agrees with the integral" -body {
        set model [model sigma_unit $sigma]
        set expected [image_share $model [hold_ratio 256 31]]
        set share [dict get [mc $model] image_share]
        puts [format "    sigma %.2f %%: image share %.4f, integral %.4f" \
            [expr {100 * $sigma}] $share $expected]
        set band [sampling_band $expected 10000]
        within $share [expr {$expected - $band}] [expr {$expected + $band}]
    } -result ok
}

tcltest::test s2-integral {the hold and the integral read the figures of the comment} -body {
    set hold [hold_ratio 256 31]
    list [format %.5f $hold] \
        [lmap sigma {0.02 0.0093} {format %.3f [image_share [model sigma_unit $sigma] $hold]}] \
        [lmap sigma {0.02 0.0093} {format %.3f [image_share [model sigma_unit $sigma] 1.0]}]
} -result {0.79915 {0.665 0.962} {0.559 0.902}}

# ----------------------------------------------------------------------------
# Mid-code INL
# ----------------------------------------------------------------------------
# A unary bridge of 2^N units has a variance of sigma^2 2^N / 4 at the middle
# code, so sigma_mid = 2 % x 16 / 2 = 0.16 LSB at 8 bits. A die of 255
# elements costs about five segmented ones, so 2000 dies: the estimate's
# relative error is 1/sqrt(2 x 2000) = 1.6 %, and 5 % is three of them.

tcltest::test mid-unary {unary mid-code INL sigma against the hand value} -body {
    set result [mc [model bits 8 thermometer_bits 8 groups 1 dies 2000]]
    set hand [expr {0.02 * sqrt(2 ** 8) / 2.0}]
    puts [format "    mid-code sigma %.4f LSB, hand %.4f, ratio %.4f" \
        [dict get $result inl_mid_sigma] $hand [expr {[dict get $result inl_mid_sigma] / $hand}]]
    near [dict get $result inl_mid_sigma] $hand 0.05
} -result ok

# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------
# The draws of the last structure and seed are kept, so a call with another
# seed comes between the two calls with the first. 2000 dies suffice to tell
# the seeds apart.

tcltest::test draws-repeat {the same seed repeats the yields, another seed moves the share} -body {
    set first  [fieldsizer::monte_carlo [model dies 2000 seed 1]]
    set other  [fieldsizer::monte_carlo [model dies 2000 seed 2]]
    set second [fieldsizer::monte_carlo [model dies 2000 seed 1]]
    list [expr {$first eq $second}] \
        [expr {[dict get $first image_share] != [dict get $other image_share]}]
} -result {1 1}

tcltest::test draws-count {each die holds sums, differences and group draws} -body {
    set dies [fieldsizer::draws 63 4 4 3 5]
    list [llength $dies] [llength [lindex $dies 0 0]] [llength [lindex $dies 0 1]] \
        [llength [lindex $dies 0 2]]
} -result {3 67 67 4}

# ----------------------------------------------------------------------------
# Model checks
# ----------------------------------------------------------------------------

tcltest::test model-missing {a model without any one key fails, naming it} -body {
    set missed {}
    foreach key [dict keys [model]] {
        set message [lindex [refused fieldsizer::monte_carlo [dict remove [model] $key]] 1]
        if {![string match "*no $key" $message]} {
            lappend missed $key $message
        }
    }
    return $missed
} -result {}

tcltest::test model-half-rate {a tone at half the update rate is refused, one below is not} -body {
    list [refused fieldsizer::check_model [model cycles 128]] \
        [expr {[fieldsizer::check_model [model cycles 127]] eq [model cycles 127]}]
} -result {{{FIELDSIZER INPUT} {a tone of 128 cycles in 256 updates lies at or above half the update rate}} 1}

tcltest::test model-above-half {a tone above half the update rate is refused} -body {
    lindex [refused fieldsizer::check_model [model cycles 200]] 0
} -result {FIELDSIZER INPUT}

tcltest::test model-garbled {garbled model values are refused as input} -body {
    lmap {key value} {
        sigma_unit 0 sigma_group -0.01 thermometer_bits 11 dies 0 image_dbc 3 seed -1
    } {
        lindex [refused fieldsizer::check_model [model $key $value]] 0
    }
} -result [lrepeat 6 {FIELDSIZER INPUT}]

# Tcl's expr reads 08 as a bad octal number and 007 as seven, so a seed
# with a leading zero must be refused as input
tcltest::test model-seed-padded {a seed with a leading zero is refused as input} -body {
    list [lindex [refused fieldsizer::monte_carlo [model dies 2 seed 08]] 0] \
        [lindex [refused fieldsizer::monte_carlo [model dies 2 seed 007]] 0]
} -result {{FIELDSIZER INPUT} {FIELDSIZER INPUT}}

# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

tcltest::test worst-orders {the highest gm/Id wins in both orders} -body {
    list [fieldsizer::worst_corner {tt_27 6.1 ff_m40 7.6}] \
        [fieldsizer::worst_corner {ff_m40 7.6 tt_27 6.1}] \
        [fieldsizer::worst_corner {tt_27 6.1 ff_m40 7.6 ss_85 5.2}] \
        [fieldsizer::worst_corner {ss_85 5.2 ff_m40 7.6 tt_27 6.1}]
} -result {ff_m40 ff_m40 ff_m40 ff_m40}

tcltest::test worst-garbled {a garbled gm/Id fails} -body {
    list [refused fieldsizer::worst_corner {tt_27 6.1 ff_m40 7.6x}] \
        [lindex [refused fieldsizer::worst_corner {tt_27 -6.1 ff_m40 7.6}] 0]
} -result {{{FIELDSIZER INPUT} {gm/Id at ff_m40 must be a finite decimal number, not '7.6x'}} {FIELDSIZER INPUT}}

tcltest::test worst-empty {no corner to pick from fails} -body {
    lindex [refused fieldsizer::worst_corner {}] 0
} -result {FIELDSIZER INPUT}

# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

tcltest::test spec-good {the good case reads with its corners, fits and replicas} -body {
    set spec [fieldsizer::read_dac_spec $good]
    list [dict keys [dict get $spec corner_table]] \
        [dict get $spec corner_table ff_m40] \
        [lmap family [dict get $spec families] {dict get $family width}] \
        [dict get $spec replica_units] [dict get $spec inl_yield]
} -result {{tt_27 ff_m40} {process ff vdd 1.8 temp -40.0 inl_limit 1.5 dnl_limit 0.75} {0.42 2.0} {16 32 48 64} 0.98}

tcltest::test spec-good-front {the good case reads in the front end, which stops without ngspice} -body {
    set out [file join $runs good.sizes.tcl]
    lassign [run size $good -runs [file join $runs good.runs] -out $out] code output
    list $code $output [file exists $out] [file exists [file join $runs good.runs]]
} -match glob -result {1 {fieldsizer: ngspice is not on the PATH*} 0 0}

# Each bad case: its edit of the specification, its edit of the limits
# file, and a pattern that the message must match
set bad_cases {
    missing-key         {{unit_current       250e-9} {}}                {}
        {has no 'unit_current'}
    garbled-current     {250e-9 250nA}                                  {}
        {^unit_current .*'250nA'}
    yield-zero          {{inl_yield          0.98} {inl_yield 0}}       {}
        {^inl_yield .*\(0, 1\)}
    yield-one           {{inl_yield          0.98} {inl_yield 1}}       {}
        {^inl_yield .*\(0, 1\)}
    yield-percent       {{dnl_yield          0.98} {dnl_yield 98}}      {}
        {^dnl_yield .*\(0, 1\)}
    share-percent       {{image_share        0.90} {image_share 90}}    {}
        {^image_share .*\(0, 1\)}
    bits-fraction       {{bits               10} {bits 10.5}}           {}
        {\mbits\M.*'10\.5'}
    thermometer-all     {{thermometer_bits   6} {thermometer_bits 10}}  {}
        {^thermometer_bits .*'10'}
    dies-zero           {{dies               1000} {dies 0}}            {}
        {^dies .*'0'}
    image-positive      {{image_dbc          -66} {image_dbc 66}}       {}
        {^image_dbc .*'66'}
    seed-padded         {{seed               20261219} {seed 08}}       {}
        {^seed .*'08'}
    fit-missing         {mismatch_w2.tcl no_such_fit.tcl}               {}
        {no_such_fit\.tcl \(key fits\) does not exist; run 'make fit'}
    fit-same-width      {tests/cases/size/mismatch_w2.tcl fit/mismatch.tcl} {}
        {\(key fits\) fit the same width}
    corner-unknown      {{tt_27 ff_m40} {tt_27 ff_85}}                 {}
        {^corner ff_85 \(key corners\) is not in the limits file}
    corner-twice        {{tt_27 ff_m40} {tt_27 ff_m40 tt_27}}          {}
        {^corner tt_27 \(key corners\) is named twice}
    limits-missing      {limits.toml no_such_limits.toml}               {}
        {no_such_limits\.toml \(key limits\) cannot be read}
    limits-garbled      {}  {{temp    = 27} {temp    = 27C}}
        {limits-garbled\.limits\.toml line 12 temp .*'27C'}
    limits-no-equals    {}  {{vdd     = 1.6} {vdd     1.6}}
        {limits-no-equals\.limits\.toml line 25 is not 'key = value'}
    limits-no-inl       {}  {{inl_limit_lsb = 1.5, } {}}
        {limits-no-inl\.limits\.toml: the corner at line 15 has no inl_limit_lsb}
    limits-corner-twice {}  {{"ss_85"} {"ff_m40"}}
        {\mff_m40\M.*twice}
}

foreach {name edit limits_edit pattern} $bad_cases {
    tcltest::test bad-$name "a specification with $name fails, names the key and writes nothing" -body {
        set path   [variant $name $edit $limits_edit]
        set out    [file join $runs $name.sizes.tcl]
        set folder [file join $runs $name.runs]
        if {[catch {fieldsizer::read_dac_spec $path} message options]} {
            set error [dict get $options -errorcode]
        } else {
            set error accepted
            set message ""
        }
        lassign [run size $path -runs $folder -out $out] code output
        set verdict [list $error $code [file exists $out] [file exists $folder]]
        if {![regexp $pattern $message]} {
            lappend verdict "message '$message' misses '$pattern'"
        }
        if {$output ne "fieldsizer: $message"} {
            lappend verdict "front end said '$output'"
        }
        return $verdict
    } -result {{FIELDSIZER INPUT} 1 0 0}
}

# ----------------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------------

tcltest::test limits-locked {the locked limits file gives 1 and 0.5 LSB at every corner} -body {
    set names {tt_27 tt_m40 tt_85 ss_27 ss_m40 ss_85 ff_27 ff_m40 ff_85}
    set table [fieldsizer::read_limits [file join $root signoff synapse_dac.limits.toml] $names]
    list [expr {[dict keys $table] eq $names}] \
        [lsort -unique [lmap name $names {dict get $table $name inl_limit}]] \
        [lsort -unique [lmap name $names {dict get $table $name dnl_limit}]] \
        [dict get $table ff_m40 temp]
} -result {1 1.0 0.5 -40.0}

tcltest::test limits-order {corners come back in the order named} -body {
    dict keys [fieldsizer::read_limits [file join $cases limits.toml] {ss_85 tt_27}]
} -result {ss_85 tt_27}

# ----------------------------------------------------------------------------
# Sigmas, bias and model of a corner
# ----------------------------------------------------------------------------
# The W = 2 um case family has A_VT = 5 mV.um and A_beta = 1 %.um. At gm/Id
# 10 and 2 x 5 um2 a pair spreads sqrt(0.01^2 + 0.05^2) / sqrt(10) =
# 0.050990 / 3.16228 = 1.61245 %, one device 1.61245 / sqrt(2) = 1.14018 %
# and the splitter's half 1.61245 / 2 = 0.80623 %.

set spec [fieldsizer::read_dac_spec $good]
set wide [lindex [dict get $spec families] 1]

tcltest::test sigma-unit {unit sigma of the W = 2 um family by hand} -body {
    near [fieldsizer::unit_sigma $wide 10 10] 0.0114018 1e-5
} -result ok

tcltest::test sigma-split {splitter sigma by hand, and splitters outside the fits} -body {
    set splitter [dict merge $spec {splitter_w 2 splitter_l 5}]
    list [near [fieldsizer::split_sigma $splitter 10] 0.0080623 1e-5] \
        [refused fieldsizer::split_sigma [dict merge $spec {splitter_w 1}] 10] \
        [lindex [refused fieldsizer::split_sigma [dict merge $spec {splitter_w 2 splitter_l 9}] 10] 0]
} -result {ok {{FIELDSIZER INPUT} {splitter width 1 um belongs to no fitted family (key fits)}} {FIELDSIZER INPUT}}

# 4 x (16 x 250 nA + 2 uA) + 2 uA = 26 uA
tcltest::test bias-current {bias current of four groups by hand} -body {
    near [fieldsizer::bias_current $spec 16] 26e-6 1e-9
} -result ok

tcltest::test mc-model {the model takes the corner's limits and the replica's group sigma} -body {
    set model [fieldsizer::mc_model $spec ff_m40 0.02 0.004 16]
    list [dict get $model inl_limit] [dict get $model dnl_limit] \
        [near [dict get $model sigma_group] 0.0070711 1e-4] [dict get $model sigma_split] \
        [dict get $model dies] [expr {[fieldsizer::check_model $model] eq $model}]
} -result {1.5 0.75 ok 0.004 1000 1}

# ----------------------------------------------------------------------------
# Candidates and decks
# ----------------------------------------------------------------------------
# W = 0.42 um from 4 to 20 um gives 17 lengths, W = 2 um from 4 to 8 gives 5.

tcltest::test candidates-count {each family offers every length step} -body {
    set list [fieldsizer::candidates $spec]
    list [llength $list] \
        [lmap candidate [lrange $list 15 18] {list [dict get $candidate w] [dict get $candidate l]}] \
        [dict get [lindex $list end] index] [dict get [lindex $list 18] area]
} -result {22 {{0.42 19.0} {0.42 20.0} {2.0 4.0} {2.0 5.0}} 21 10.0}

# 8 units a half at 250 nA carry 2 uA
tcltest::test deck-half {the half deck mirrors 8 units at 2 uA at the corner's conditions} -body {
    set members [lrange [fieldsizer::candidates $spec] 0 2]
    set deck [fieldsizer::half_deck ff_m40 $spec $members]
    list [regexp -all -line {^xunit\d+ .* m=8  mult=8$} $deck] \
        [regexp -all -line {^ibias\d+ +vdd +g\d+ +2e-06$} $deck] \
        [regexp -line {^\.temp -40\.0$} $deck] [regexp {parameters_fet_ff\.spice} $deck] \
        [regexp -line {^vdd  vdd  0  1\.8$} $deck]
} -result {3 3 1 1 1}

# ----------------------------------------------------------------------------
# Assessment of a candidate
# ----------------------------------------------------------------------------

proc point {gm_id {margin 0.2}} {
    dict create gm_id $gm_id vdsat 0.1 current 2e-6 source_margin $margin \
        cascode_margin 0.3 cascode_gate 1.0
}

tcltest::test assess-orders {the sigma is that of the highest gm/Id in both orders} -body {
    set candidate [lindex [fieldsizer::candidates $spec] 18]
    set expected [fieldsizer::unit_sigma $wide 7.6 10.0]
    lmap points [list \
        [dict create 18 [dict create tt_27 [point 6.1] ff_m40 [point 7.6]]] \
        [dict create 18 [dict create ff_m40 [point 7.6] tt_27 [point 6.1]]]] {
        set assessed [lindex [fieldsizer::assess $spec [list $candidate] $points] 0]
        list [dict get $assessed worst] [near [dict get $assessed sigma] $expected 1e-12] \
            [dict get $assessed headroom]
    }
} -result {{ff_m40 ok 1} {ff_m40 ok 1}}

tcltest::test assess-headroom {a margin just under the limit loses the headroom} -body {
    set candidate [lindex [fieldsizer::candidates $spec] 18]
    set points [dict create 18 [dict create tt_27 [point 6.1 0.05] ff_m40 [point 7.6 0.0499]]]
    dict get [lindex [fieldsizer::assess $spec [list $candidate] $points] 0] headroom
} -result 0

tcltest::test assess-missing-corner {a candidate without every corner is left out} -body {
    set candidate [lindex [fieldsizer::candidates $spec] 18]
    llength [fieldsizer::assess $spec [list $candidate] [dict create 18 [dict create tt_27 [point 6.1]]]]
} -result 0

# ----------------------------------------------------------------------------
# Replica of a candidate
# ----------------------------------------------------------------------------
# 1000 dies of the case specification, since only the order of the picks is
# at stake. Bias: 16 units take 26 uA, 32 take 42 uA and 48 take 58 uA.

set trial [dict create sigmas {tt_27 0.024 ff_m40 0.03}]
set splits {tt_27 0.004 ff_m40 0.005}

tcltest::test replica-least {the least replica that meets the DNL row is taken} -body {
    array unset fieldsizer::evaluations
    set demand [dict merge $spec {dnl_yield 0.9}]
    set yields {}
    set expected ""
    foreach replica {16 32 48 64} {
        set result [mc [fieldsizer::mc_model $demand tt_27 0.024 0.004 $replica]]
        lappend yields $replica [dict get $result dnl_yield]
        if {$expected eq "" && [dict get $result dnl_yield] >= 0.9} {
            set expected $replica
        }
    }
    set picked [dict get [fieldsizer::evaluate $demand $trial tt_27 $splits] replica]
    puts "    DNL yield by replica: $yields; picked $picked"
    list [expr {$expected ni {"" 16}}] [expr {$picked == $expected}]
} -result {1 1}

tcltest::test replica-budget {an unmet row stops at the last replica within bias_max} -body {
    array unset fieldsizer::evaluations
    set demand [dict merge $spec {dnl_yield 0.9999 bias_max 50e-6}]
    dict get [fieldsizer::evaluate $demand $trial tt_27 $splits] replica
} -result 32

tcltest::test replica-none {no replica within bias_max fails} -body {
    array unset fieldsizer::evaluations
    refused fieldsizer::evaluate [dict merge $spec {bias_max 20e-6}] $trial tt_27 $splits
} -result {{FIELDSIZER INPUT} {no replica of replica_units fits within bias_max}}

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
# The yields are counts over dies, so 9800 / 10000 is the double nearest
# 0.98, the spec's target, and 9799 / 10000 lies one die below.

proc counted {inl dnl image} {
    dict create inl_yield [expr {$inl / 10000.0}] dnl_yield [expr {$dnl / 10000.0}] \
        image_share [expr {$image / 10000.0}]
}

tcltest::test meets-targets {a result at each target meets, one die under any does not} -body {
    list [fieldsizer::meets $spec [counted 9800 9800 9000]] \
        [fieldsizer::meets $spec [counted 9799 9800 9000]] \
        [fieldsizer::meets $spec [counted 9800 9799 9000]] \
        [fieldsizer::meets $spec [counted 9800 9800 8999]] \
        [fieldsizer::meets $spec [counted 10000 10000 10000]]
} -result {1 0 0 0 1}

# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------
# Load at the least vdd: (1.8 - 1.24) V / (1023 x 250 nA) = 2189.6 ohm high,
# 2189.6 / 1.14 = 1920.7 ohm nominal. Group sigma 0.9 % x sqrt(2/16) =
# 0.3182 %, copy 0.9 % / 4 = 0.225 %, source area 1024 x 10 um2.

proc row {gm_id sigma} {
    dict create gm_id $gm_id sigma $sigma inl_yield 1.0 dnl_yield 1.0 image_share 0.95 \
        printed 1.0 original 0.96 cascode_gate 1.05 cascode_margin 0.45
}

tcltest::test sizes-round-trip {the sizes file reads back its figures} -body {
    set sized [dict create \
        chosen     {w 2.0 l 5.0 area 10.0 worst ff_m40 sigma 0.009} \
        replica    16 \
        table      [dict create tt_27 [row 13.0 0.0077] ff_m40 [row 15.4 0.009]] \
        dropped    {} \
        candidates 22]
    set path [file join $runs sizes.tcl]
    fieldsizer::write_text $path [fieldsizer::sizes_text $spec $sized $good ngspice-45]
    set sizes [fieldsizer::read_sizes $path]
    list [dict get $sizes unit_w] [dict get $sizes unit_l] [dict get $sizes replica_units] \
        [dict get $sizes load_high_ohm] [dict get $sizes load_ohm] [dict get $sizes group_sigma] \
        [dict get $sizes copy_sigma] [dict get $sizes bias_current] [dict get $sizes source_area_um2] \
        [dict get $sizes worst_corner] [file exists $path.partial]
} -result {2 5 16 2189.6 1920.7 0.003182 0.00225 2.6e-05 10240 ff_m40 0}

tcltest::test sizes-missing {a missing sizes file names make size} -body {
    refused fieldsizer::read_sizes [file join $runs no_such_sizes.tcl]
} -match glob -result {{FIELDSIZER INPUT} {*run 'make size'}}

tcltest::test sizes-unknown-key {a sizes file with a key the sizing never writes fails} -body {
    set path [file join $runs unknown_key.tcl]
    set stream [open $path w]
    puts $stream "unit_w 2\nunit_l 14\nreplica_units 16\nunit_width 2"
    close $stream
    lindex [refused fieldsizer::read_sizes $path] 0
} -result {FIELDSIZER INPUT}

tcltest::test candidate-lines {one line per candidate with its worst sigma and headroom} -body {
    fieldsizer::candidate_lines [dict create assessed {
        {w 0.42 l 19.0 area 7.98 worst ff_m40 sigma 0.013306 headroom 1}
        {w 2.0 l 14.0 area 28.0 worst ss_m40 sigma 0.011256 headroom 0}
    }]
} -result [list \
    {candidate  area_um2 worst      sigma_% headroom} \
    {0.42/19        7.98 ff_m40      1.3306     kept} \
    {2/14          28.00 ss_m40      1.1256     lost}]

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
