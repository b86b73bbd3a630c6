# ============================================================================
# predict.tcl    Numeric Monte Carlo of the segmented DAC
# ============================================================================
# Currents are in units of one unit source. Relative sigmas are fractions.
# A model dict holds:
#
#   bits              resolution N
#   thermometer_bits  MSBs decoded to 2^K - 1 equal elements
#   groups            number of local bias groups
#   element_groups    group of each thermometer element, in switching order
#   lsb_group         group of the LSB cell
#   sigma_unit        sigma(I)/I of one unit source
#   sigma_group       sigma of one group's gain
#   sigma_split       sigma of the split of the last unit into bit 0 and dummy
#   inl_limit         |INL| limit in LSB
#   dnl_limit         |DNL| limit in LSB
#   image_dbc         limit of the A/B image in dBc, negative
#   record, cycles    coherent tone of the image, cycles in record updates
#   dies, seed        draws and the seed of Tcl's generator

namespace eval fieldsizer {
    variable model_keys {bits thermometer_bits groups element_groups lsb_group
        sigma_unit sigma_group sigma_split
        inl_limit dnl_limit image_dbc record cycles dies seed}
}

# ----------------------------------------------------------------------------
# Model checks
# ----------------------------------------------------------------------------

proc fieldsizer::check_model {model} {
    variable model_keys
    foreach key $model_keys {
        if {![dict exists $model $key]} {
            fail "the Monte Carlo model has no $key"
        }
    }
    set bits [bits [dict get $model bits]]
    set thermometer [dict get $model thermometer_bits]
    if {![regexp {^[0-9]+$} $thermometer] || $thermometer < 1 || $thermometer > $bits} {
        fail "thermometer bits must be an integer from 1 to $bits, not '$thermometer'"
    }
    foreach key {groups record cycles dies} {
        if {![regexp {^[1-9][0-9]*$} [dict get $model $key]]} {
            fail "$key must be a positive integer, not '[dict get $model $key]'"
        }
    }
    set groups [dict get $model groups]
    set count [expr {2 ** $thermometer - 1}]
    if {[llength [dict get $model element_groups]] != $count} {
        fail "the Monte Carlo model gives the group of [llength [dict get $model element_groups]]\
thermometer elements, not $count"
    }
    foreach group [concat [dict get $model element_groups] [list [dict get $model lsb_group]]] {
        if {![regexp {^(0|[1-9][0-9]*)$} $group] || $group >= $groups} {
            fail "the Monte Carlo model names group '$group', but its groups are 0 to [expr {$groups - 1}]"
        }
    }
    seed [dict get $model seed]
    set record [dict get $model record]
    set cycles [dict get $model cycles]
    if {2 * $cycles >= $record} {
        fail "a tone of $cycles cycles in $record updates lies at or above half the update rate"
    }
    positive "unit sigma" [dict get $model sigma_unit]
    not_negative "group sigma" [dict get $model sigma_group]
    not_negative "split sigma" [dict get $model sigma_split]
    positive "INL limit" [dict get $model inl_limit]
    positive "DNL limit" [dict get $model dnl_limit]
    if {[number "image limit" [dict get $model image_dbc]] >= 0} {
        fail "the image limit must be a negative dBc figure, not [dict get $model image_dbc]"
    }
    return $model
}

# Tcl's srand keeps the low 31 bits and reads a leading zero as octal, so a
# seed is a plain decimal from 1 to 2^31 - 2
proc fieldsizer::seed {value} {
    if {![regexp {^[1-9][0-9]{0,9}$} $value] || $value > 2147483646} {
        fail "seed must be an integer from 1 to 2147483646 without leading zeros, not '$value'"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Standard normal draws
# ----------------------------------------------------------------------------
# Box-Muller on Tcl's own generator, which srand makes repeatable on every
# platform. rand() lies in the open interval (0, 1), so the logarithm is safe.

proc fieldsizer::normals {count} {
    set values {}
    set twopi [expr {2.0 * acos(-1)}]
    for {set i 0} {$i < $count} {incr i 2} {
        set radius [expr {sqrt(-2.0 * log(rand()))}]
        set angle  [expr {$twopi * rand()}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    lrange $values 0 [expr {$count - 1}]
}

# Draws of every die, kept for the next call with the same structure and
# seed, so that every corner and every candidate sees the same dies. Each die
# holds the sums and the differences of the two halves' draws of every
# element and bit, then the draws of the groups.

proc fieldsizer::draws {count binary groups dies seed} {
    variable draw_cache
    set key [list $count $binary $groups $dies $seed]
    if {[info exists draw_cache] && [dict get $draw_cache key] eq $key} {
        return [dict get $draw_cache dies]
    }
    set pairs [expr {$count + $binary}]
    expr {srand($seed)}
    set result {}
    for {set die 0} {$die < $dies} {incr die} {
        set z [normals [expr {2 * $pairs + $groups}]]
        set sums {}
        set differences {}
        foreach {a b} [lrange $z 0 [expr {2 * $pairs - 1}]] {
            lappend sums [expr {$a + $b}]
            lappend differences [expr {$a - $b}]
        }
        lappend result [list $sums $differences [lrange $z [expr {2 * $pairs}] end]]
    }
    set draw_cache [dict create key $key dies $result]
    return $result
}

# ----------------------------------------------------------------------------
# Tone of the image
# ----------------------------------------------------------------------------
# The codes of a full-scale coherent tone, and for each element and bit the
# sums of exp(-j 2 pi k n / record) over the updates at which it is on, at
# the tone's bin k = cycles and at the image bin k = record/2 - cycles. The
# record's own DFT at the image bin is kept for the report.

proc fieldsizer::tone_codes {bits record cycles} {
    set pi   [expr {acos(-1)}]
    set half [expr {(2 ** $bits - 1) / 2.0}]
    set codes {}
    for {set n 0} {$n < $record} {incr n} {
        lappend codes [expr {int(round($half * (1.0 + sin(2.0 * $pi * $cycles * $n / $record))))}]
    }
    return $codes
}

proc fieldsizer::tone_weights {bits thermometer record cycles} {
    set pi     [expr {acos(-1)}]
    set binary [expr {$bits - $thermometer}]
    set count  [expr {2 ** $thermometer - 1}]
    set image_bin [expr {$record / 2.0 - $cycles}]
    foreach name {tone image} {
        for {set t 0} {$t < $count} {incr t} {
            set element_re($name,$t) 0.0
            set element_im($name,$t) 0.0
        }
        for {set k 0} {$k < $binary} {incr k} {
            set bit_re($name,$k) 0.0
            set bit_im($name,$k) 0.0
        }
        set sum_re($name) 0.0
        set sum_im($name) 0.0
    }

    set n 0
    foreach code [tone_codes $bits $record $cycles] {
        set on [expr {$code >> $binary}]
        foreach name {tone image} bin [list $cycles $image_bin] {
            set phase [expr {-2.0 * $pi * $bin * $n / $record}]
            set re [expr {cos($phase)}]
            set im [expr {sin($phase)}]
            set sum_re($name) [expr {$sum_re($name) + $code * $re}]
            set sum_im($name) [expr {$sum_im($name) + $code * $im}]
            for {set t 0} {$t < $on} {incr t} {
                set element_re($name,$t) [expr {$element_re($name,$t) + $re}]
                set element_im($name,$t) [expr {$element_im($name,$t) + $im}]
            }
            for {set k 0} {$k < $binary} {incr k} {
                if {($code >> $k) & 1} {
                    set bit_re($name,$k) [expr {$bit_re($name,$k) + $re}]
                    set bit_im($name,$k) [expr {$bit_im($name,$k) + $im}]
                }
            }
        }
        incr n
    }

    set result {}
    foreach name {tone image} prefix {{} image_} {
        set elements {}
        for {set t 0} {$t < $count} {incr t} {
            lappend elements $element_re($name,$t) $element_im($name,$t)
        }
        set bit_weights {}
        for {set k 0} {$k < $binary} {incr k} {
            lappend bit_weights $bit_re($name,$k) $bit_im($name,$k)
        }
        dict set result ${prefix}elements $elements
        dict set result ${prefix}bits $bit_weights
    }

    # Zero-order hold of the output, image against tone
    set tone_x  [expr {double($cycles) / $record}]
    set image_x [expr {0.5 - $tone_x}]
    dict set result hold [expr {(sin($pi * $image_x) / $image_x) / (sin($pi * $tone_x) / $tone_x)}]
    dict set result tone [expr {hypot($sum_re(tone), $sum_im(tone))}]
    dict set result code [list $sum_re(image) $sum_im(image)]
    return $result
}

# ----------------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------------

# Least and greatest deviation of levels from the line through zero of the
# given step, both taken with the zero level
proc fieldsizer::deviations {levels step} {
    set least    0.0
    set greatest 0.0
    set index 0
    foreach level $levels {
        set value [expr {$level - $index * $step}]
        if {$value > $greatest} {set greatest $value}
        if {$value < $least} {set least $value}
        incr index
    }
    list $least $greatest
}

# Each element of 2^(N-K) units is two halves, A and B, and each half is
# drawn as one Gaussian of its units. Bit k of the binary LSBs takes 2^(k-1)
# units a half, and bit 0 half of one unit through the splitter. In normal
# mode both halves carry the code, and INL and DNL use the endpoint line. In
# random return-to-zero mode half A carries the code on even updates and
# half B on odd ones, so the output is (S_A + S_B)/2 + (-1)^n (S_A - S_B)/2.
# At the image bin fs/2 - f the second term gives the conjugate of
# DFT(S_A - S_B) at the tone's bin, and the first the DFT of S_A + S_B
# there, which is the quantised record's own content plus the sum's error.
# The image's ratio to the tone is the magnitude of their sum over
# |DFT(code)| at the tone's bin, times the ratio of the zero-order hold's
# response at the image and at the tone, as an oversampled spectrum of the
# held output sees it.

proc fieldsizer::monte_carlo {model} {
    check_model $model
    dict with model {}
    set binary    [expr {$bits - $thermometer_bits}]
    set count     [expr {2 ** $thermometer_bits - 1}]
    set unit_half [expr {2 ** $binary / 2.0}]
    set sigma_half [expr {$sigma_unit / sqrt($unit_half)}]
    set mid       [expr {2 ** ($thermometer_bits - 1)}]
    set image_limit [expr {10.0 ** ($image_dbc / 20.0)}]

    # Binary bits, per half: weight and sigma
    set bit_weight {}
    set bit_sigma  {}
    for {set k 0} {$k < $binary} {incr k} {
        if {$k == 0} {
            lappend bit_weight 0.5
            lappend bit_sigma [expr {hypot($sigma_unit, $sigma_split)}]
        } else {
            set units [expr {2 ** ($k - 1)}]
            lappend bit_weight $units
            lappend bit_sigma [expr {$sigma_unit / sqrt($units)}]
        }
    }
    # Each fine level is a lower level plus its lowest set bit
    set fine_plan {}
    for {set l 1} {$l < 2 ** $binary} {incr l} {
        set lowest [expr {$l & -$l}]
        lappend fine_plan [expr {$l - $lowest}] [expr {int(round(log($lowest) / log(2)))}]
    }

    set weights   [tone_weights $bits $thermometer_bits $record $cycles]
    set tone      [dict get $weights tone]
    set element_w [dict get $weights elements]
    set bit_w     [dict get $weights bits]
    set hold      [dict get $weights hold]
    set element_v [dict get $weights image_elements]
    set bit_v     [dict get $weights image_bits]

    set inl_pass   0
    set dnl_pass   0
    set image_pass 0
    set mid_sum    0.0
    set mid_square 0.0

    foreach die [draws $count $binary $groups $dies $seed] {
        lassign $die sums differences group_draws

        # Group gains
        set gains {}
        foreach value $group_draws {
            lappend gains [expr {1.0 + $sigma_group * $value}]
        }

        # Elements and the image sum of the thermometer part
        set levels   {0.0}
        set elements {}
        set total    0.0
        set image_re 0.0
        set image_im 0.0
        set record_re 0.0
        set record_im 0.0
        foreach group $element_groups {w_re w_im} $element_w {v_re v_im} $element_v \
                sum [lrange $sums 0 [expr {$count - 1}]] \
                split [lrange $differences 0 [expr {$count - 1}]] {
            set gain [lindex $gains $group]
            set element [expr {$unit_half * (2.0 + $sigma_half * $sum) * $gain}]
            set total [expr {$total + $element}]
            lappend elements $element
            lappend levels $total
            set difference [expr {$unit_half * $sigma_half * $split * $gain}]
            set image_re [expr {$image_re + $difference * $w_re}]
            set image_im [expr {$image_im + $difference * $w_im}]
            set record_re [expr {$record_re + $element * $v_re}]
            set record_im [expr {$record_im + $element * $v_im}]
        }

        # Binary bits and the binary part of the image
        set gain [lindex $gains $lsb_group]
        set bit_current {}
        foreach weight $bit_weight sigma $bit_sigma {w_re w_im} $bit_w {v_re v_im} $bit_v \
                sum [lrange $sums $count end] split [lrange $differences $count end] {
            set current [expr {$weight * (2.0 + $sigma * $sum) * $gain}]
            lappend bit_current $current
            set difference [expr {$weight * $sigma * $split * $gain}]
            set image_re [expr {$image_re + $difference * $w_re}]
            set image_im [expr {$image_im + $difference * $w_im}]
            set record_re [expr {$record_re + $current * $v_re}]
            set record_im [expr {$record_im + $current * $v_im}]
        }
        set fine {0.0}
        foreach {previous k} $fine_plan {
            lappend fine [expr {[lindex $fine $previous] + [lindex $bit_current $k]}]
        }
        set fine_top [lindex $fine end]

        # Endpoint line
        set lsb [expr {($total + $fine_top) / (2 ** $bits - 1)}]
        set step [expr {2 ** $binary * $lsb}]

        # INL is the sum of a coarse and a fine part, so its extremes are
        # the sums of their extremes
        lassign [deviations $levels $step] coarse_min coarse_max
        lassign [deviations $fine $lsb] fine_min fine_max
        set mid_value [expr {[lindex $levels $mid] - $mid * $step}]
        set inl [expr {max($coarse_max + $fine_max, -($coarse_min + $fine_min)) / $lsb}]

        # DNL inside a segment and at each carry
        set dnl 0.0
        set previous 0.0
        foreach level [lrange $fine 1 end] {
            set dnl [expr {max($dnl, abs($level - $previous - $lsb))}]
            set previous $level
        }
        foreach element $elements {
            set dnl [expr {max($dnl, abs($element - $fine_top - $lsb))}]
        }
        set dnl [expr {$dnl / $lsb}]

        set image [expr {$hold * hypot($record_re + $image_re, $record_im - $image_im) / $tone}]

        if {$inl <= $inl_limit} {incr inl_pass}
        if {$dnl <= $dnl_limit} {incr dnl_pass}
        if {$image < $image_limit} {incr image_pass}
        set mid_inl [expr {$mid_value / $lsb}]
        set mid_sum [expr {$mid_sum + $mid_inl}]
        set mid_square [expr {$mid_square + $mid_inl ** 2}]
    }

    set mean [expr {$mid_sum / $dies}]
    dict create \
        dies          $dies \
        inl_yield     [expr {double($inl_pass) / $dies}] \
        dnl_yield     [expr {double($dnl_pass) / $dies}] \
        image_share   [expr {double($image_pass) / $dies}] \
        inl_mid_sigma [expr {$dies > 1 ? sqrt(max(0.0, ($mid_square - $dies * $mean ** 2) / ($dies - 1))) : 0.0}]
}
