# ============================================================================
# size.tcl    Sizing of the synapse DAC's cell devices
# ============================================================================
# Sizes are in um, voltages in V, currents in A and sigmas are fractions.

namespace eval fieldsizer {
    variable dac_keys {bits thermometer_bits unit_current limits corners fits
        inl_yield dnl_yield image_dbc image_share record cycles dies seed
        groups replica_units tracking_current global_current bias_first bias_max
        output_low load_spread margin source_target length_step
        cascode_w cascode_l switch_w switch_l splitter_w splitter_l}
    variable dac_lists {corners fits replica_units}

    # Keys of a sizes file
    variable size_keys {unit_w unit_l unit_series units_a units_b output_low cascode_w cascode_l switch_w switch_l
        splitter_w splitter_l replica_units load_ohm load_high_ohm worst_corner unit_sigma
        group_sigma copy_sigma bias_current bias_first unit_area_um2 source_area_um2}

    variable device sky130_fd_pr__nfet_01v8
}

# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

proc fieldsizer::read_dac_spec {path} {
    variable dac_keys
    variable dac_lists
    set raw [read_spec $path $dac_keys {} $dac_lists]
    set spec $raw

    set bits [bits [dict get $raw bits]]
    set thermometer [dict get $raw thermometer_bits]
    if {![regexp {^[1-9][0-9]*$} $thermometer] || $thermometer >= $bits} {
        fail "thermometer_bits must be an integer from 1 to [expr {$bits - 1}], not '$thermometer'"
    }
    foreach key {inl_yield dnl_yield image_share} {
        dict set spec $key [fraction $key [dict get $raw $key]]
    }
    if {[number image_dbc [dict get $raw image_dbc]] >= 0} {
        fail "image_dbc must be a negative dBc figure, not '[dict get $raw image_dbc]'"
    }
    foreach key {record cycles dies groups} {
        if {![regexp {^[1-9][0-9]*$} [dict get $raw $key]]} {
            fail "$key must be a positive integer, not '[dict get $raw $key]'"
        }
    }
    seed [dict get $raw seed]
    foreach key {unit_current tracking_current global_current bias_first bias_max
            output_low margin source_target length_step
            cascode_w cascode_l switch_w switch_l splitter_w splitter_l} {
        dict set spec $key [positive $key [dict get $raw $key]]
    }
    dict set spec load_spread [not_negative load_spread [dict get $raw load_spread]]
    if {[dict get $spec source_target] < [dict get $spec margin]} {
        fail "source_target must be at least the margin of [dict get $spec margin] V"
    }
    if {[dict get $spec bias_first] > [dict get $spec bias_max]} {
        fail "bias_first exceeds bias_max"
    }
    set replicas [dict get $raw replica_units]
    if {[llength $replicas] == 0} {
        fail "replica_units names no replica size"
    }
    foreach count $replicas {
        if {![regexp {^[1-9][0-9]*$} $count]} {
            fail "replica_units must hold positive integers, not '$count'"
        }
    }
    dict set spec replica_units [lsort -integer -unique $replicas]
    if {[llength [dict get $raw corners]] == 0} {
        fail "corners names no corner"
    }
    if {[llength [dict get $raw fits]] == 0} {
        fail "fits names no fit file"
    }

    # Corner parameters from the limits file
    set limits [dict get $raw limits]
    if {![file readable $limits]} {
        fail "limits file $limits (key limits) cannot be read"
    }
    dict set spec corner_table [read_limits $limits [dict get $raw corners]]

    # Fitted width families
    set families {}
    foreach file [dict get $raw fits] {
        if {![file exists $file]} {
            fail "fit file $file (key fits) does not exist; run 'make fit'"
        }
        set family [read_constants $file]
        dict set family file $file
        foreach other $families {
            if {[dict get $other width] == [dict get $family width]} {
                fail "fit files [dict get $other file] and $file (key fits) fit the same width"
            }
        }
        lappend families $family
    }
    dict set spec families $families
    return $spec
}

# ----------------------------------------------------------------------------
# Corners of the limits file
# ----------------------------------------------------------------------------
# Only the [[corner]] tables are read: name, process, vdd, temp and the
# inline params table, which must give inl_limit_lsb and dnl_limit_lsb.

proc fieldsizer::read_limits {path names} {
    if {[catch {open $path} stream]} {
        fail "cannot read limits file $path"
    }
    set lines [split [read $stream] \n]
    close $stream

    set corners {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $text -> table]} {
            if {$current ne ""} {
                lappend corners $current
            }
            set current [expr {$text eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            fail "$path line $number is not 'key = value': $text"
        }
        switch -- $key {
            name - process {
                if {![regexp {^"([A-Za-z0-9_]+)"$} $value -> word]} {
                    fail "$path line $number: $key must be a quoted word, not $value"
                }
                dict set current $key $word
            }
            vdd - temp {
                dict set current $key [number "$path line $number $key" $value]
            }
            params {
                if {![regexp {^\{(.*)\}$} $value -> body]} {
                    fail "$path line $number: params must be an inline table, not $value"
                }
                foreach item [split $body ,] {
                    if {![regexp {^\s*([A-Za-z_]+)\s*=\s*(\S+)\s*$} $item -> name figure]} {
                        fail "$path line $number: cannot read the parameter '$item'"
                    }
                    dict set current param_$name $figure
                }
            }
        }
    }
    if {$current ne ""} {
        lappend corners $current
    }

    set table {}
    foreach corner $corners {
        foreach key {name process vdd temp param_inl_limit_lsb param_dnl_limit_lsb} {
            if {![dict exists $corner $key]} {
                fail "$path: the corner at line [dict get $corner line] has no [string map {param_ {}} $key]"
            }
        }
        set name [dict get $corner name]
        if {[dict exists $table $name]} {
            fail "$path names corner $name twice"
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            fail "$path: corner $name has an unknown process '[dict get $corner process]'"
        }
        dict set table $name [dict create \
            process   [dict get $corner process] \
            vdd       [positive "vdd of $name" [dict get $corner vdd]] \
            temp      [dict get $corner temp] \
            inl_limit [positive "inl_limit_lsb of $name" [dict get $corner param_inl_limit_lsb]] \
            dnl_limit [positive "dnl_limit_lsb of $name" [dict get $corner param_dnl_limit_lsb]]]
    }

    set chosen {}
    foreach name $names {
        if {![dict exists $table $name]} {
            fail "corner $name (key corners) is not in the limits file $path"
        }
        if {[dict exists $chosen $name]} {
            fail "corner $name (key corners) is named twice"
        }
        dict set chosen $name [dict get $table $name]
    }
    return $chosen
}

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
# Each fitted family offers its width at every length from its least to its
# greatest fitted length in steps of length_step.

proc fieldsizer::candidates {spec} {
    set step [dict get $spec length_step]
    set list {}
    set index 0
    foreach family [dict get $spec families] {
        set width [dict get $family width]
        set low   [dict get $family length_min]
        set high  [dict get $family length_max]
        set count [expr {int(floor(($high - $low) / $step + 1e-9))}]
        for {set i 0} {$i <= $count} {incr i} {
            set length [expr {round(($low + $i * $step) * 100.0) / 100.0}]
            lappend list [dict create index $index w $width l $length \
                area [expr {$width * $length}] family $family]
            incr index
        }
    }
    return $list
}

# ----------------------------------------------------------------------------
# Operating-point decks
# ----------------------------------------------------------------------------
# For each candidate, units_half unit sources mirror a diode at their own
# current with their drains held at Vdsat plus source_target, and a
# diode-connected cascode carries the half's current with its source at the
# same voltage, which gives the cascode gate voltage. One switch per deck
# carries the half's current from the lowest output and sets the common
# node. The second op uses the Vdsat of the first.

proc fieldsizer::deck_header {title corner spec} {
    set table [dict get $spec corner_table $corner]
    set process [dict get $table process]
    set kit {$PDK_ROOT/sky130A/libs.tech/combined}
    list $title \
        "* Generated by bin/fieldsizer (fieldsizer/size.tcl) for corner $corner." \
        ".param MC_MM_SWITCH      = 0" \
        ".param MC_PR_SWITCH      = 0" \
        ".param corner_factor     = 1" \
        ".param process_mc_factor = 1" \
        ".param mismatch_factor   = 1" \
        ".include $kit/continuous/parameters_fet_$process.spice" \
        ".include $kit/continuous/parameters_res_nom.spice" \
        ".include $kit/continuous/parameters_cap_nom.spice" \
        ".include $kit/continuous/models_global.spice" \
        ".include $kit/continuous/models_fet.spice" \
        ".include $kit/corners/$process.spice" \
        ".temp [dict get $table temp]" \
        ".option klu" \
        "" \
        "vdd  vdd  0  [dict get $table vdd]"
}

proc fieldsizer::units_half {spec} {
    expr {2 ** ([dict get $spec bits] - [dict get $spec thermometer_bits]) / 2}
}

proc fieldsizer::half_deck {corner spec candidates} {
    variable device
    set units   [units_half $spec]
    set current [expr {$units * [dict get $spec unit_current]}]
    set lines [deck_header "Operating points of unit sources with cascode at $corner" $corner $spec]
    lappend lines \
        "vout     out  0  [dict get $spec output_low]" \
        "xswitch  out  vdd  common  0  $device  w=[dict get $spec switch_w]  l=[dict get $spec switch_l]" \
        [format "iswitch  common  0  %.6g" $current] ""

    set lets {}
    set alters {}
    foreach candidate $candidates {
        set i [dict get $candidate index]
        set w [dict get $candidate w]
        set l [dict get $candidate l]
        lappend lines \
            "* candidate $i, W = $w um, L = $l um" \
            [format "ibias%-4d vdd  g%-4d %.6g" $i $i $current] \
            "xdiode$i  g$i  g$i  0  0  $device  w=$w  l=$l  m=$units  mult=$units" \
            "xunit$i   s$i  g$i  0  0  $device  w=$w  l=$l  m=$units  mult=$units" \
            "vsource$i s$i  0  0.3" \
            [format "icas%-5d vdd  c%-4d %.6g" $i $i $current] \
            "xcas$i    c$i  c$i  t$i  0  $device  w=[dict get $spec cascode_w]  l=[dict get $spec cascode_l]" \
            "vtail$i   t$i  0  0.3" ""
        set unit "@m.xunit$i.m$device"
        set cascode "@m.xcas$i.m$device"
        lappend alters \
            "let target = $unit\[vdsat\] + [dict get $spec source_target]" \
            "alter vsource$i dc = \$&target" \
            "alter vtail$i dc = \$&target"
        lappend lets \
            "let candidate${i}_gm_id = $unit\[gm\] / $unit\[id\]" \
            "let candidate${i}_vdsat = $unit\[vdsat\]" \
            "let candidate${i}_current = $unit\[id\]" \
            "let candidate${i}_source_margin = v(s$i) - $unit\[vdsat\]" \
            "let candidate${i}_cascode_margin = v(common) - v(t$i) - $cascode\[vdsat\]" \
            "let candidate${i}_cascode_gate = v(c$i)"
    }
    lappend lines ".control" "set numdgt = 8" "op" {*}$alters "op" {*}$lets \
        "print all > op.txt" ".endc" "" ".end"
    join $lines \n
}

# The splitter: two equal devices share one unit's current, gates at a
# cascode-like bias and drains at the common switch node.
proc fieldsizer::splitter_deck {corner spec} {
    variable device
    set w [dict get $spec splitter_w]
    set l [dict get $spec splitter_l]
    set lines [deck_header "Operating point of the LSB splitter at $corner" $corner $spec]
    lappend lines \
        "vgate  gate  0  1.25" \
        "vnode  node  0  0.9" \
        "isplit split 0  [dict get $spec unit_current]" \
        "xone   node  gate  split  0  $device  w=$w  l=$l" \
        "xtwo   node  gate  split  0  $device  w=$w  l=$l" \
        "" ".control" "set numdgt = 8" "op" \
        "let splitter_gm_id = @m.xone.m$device\[gm\] / @m.xone.m$device\[id\]" \
        "print all > op.txt" ".endc" "" ".end"
    join $lines \n
}

# ----------------------------------------------------------------------------
# Running the decks
# ----------------------------------------------------------------------------
# A deck whose run fails is run again one candidate at a time, because the
# kit refuses some geometries at some corners (nfet_01v8 of 0.42/20 does
# not solve at the ss corners, and reads a negative Pclm). A candidate whose
# own run fails is dropped with its reason, and a failed splitter run fails
# the sizing.

proc fieldsizer::write_deck {folder name text} {
    file mkdir $folder
    set path [file join $folder $name.sp]
    set stream [open $path w]
    puts $stream $text
    close $stream
    return $path
}

proc fieldsizer::operating_points {spec candidates runs jobs} {
    set decks_folder [file join $runs decks]
    file delete -force $decks_folder

    # Whole decks
    set decks {}
    set plan {}
    foreach corner [dict keys [dict get $spec corner_table]] {
        foreach family [dict get $spec families] {
            set members [lmap c $candidates {
                expr {[dict get $c w] == [dict get $family width] ? $c : [continue]}
            }]
            set name "half_${corner}_w[string map {. p} [format %g [dict get $family width]]]"
            lappend decks [write_deck $decks_folder $name [half_deck $corner $spec $members]]
            lappend plan [list $corner $members]
        }
        set name "splitter_$corner"
        lappend decks [write_deck $decks_folder $name [splitter_deck $corner $spec]]
        lappend plan [list $corner splitter]
    }
    set outcomes [run_decks_outcomes $decks [file join $runs op] $jobs]

    # Results, and single runs for the decks that failed
    set points {}
    set dropped {}
    set retry {}
    foreach deck $decks item $plan {
        lassign $item corner members
        set folder [file normalize [file join $runs op [file rootname [file tail $deck]]]]
        set message [dict get $outcomes $folder]
        if {$members eq "splitter"} {
            if {$message ne ""} {
                fail "the splitter cannot be simulated: $message"
            }
            set values [read_values [file join $folder op.txt]]
            if {![dict exists $values splitter_gm_id]} {
                fail "$folder/op.txt has no splitter_gm_id"
            }
            dict set points splitter $corner [positive "splitter gm/Id at $corner" \
                [dict get $values splitter_gm_id]]
            continue
        }
        if {$message eq ""} {
            set points [merge_points $points $corner [file join $folder op.txt] $members]
            continue
        }
        foreach candidate $members {
            set name "single_${corner}_[dict get $candidate index]"
            lappend retry [list [write_deck $decks_folder $name [half_deck $corner $spec [list $candidate]]] \
                $corner $candidate]
        }
    }
    if {[llength $retry] > 0} {
        set outcomes [run_decks_outcomes [lmap item $retry {lindex $item 0}] [file join $runs op] $jobs]
        foreach item $retry {
            lassign $item deck corner candidate
            set folder [file normalize [file join $runs op [file rootname [file tail $deck]]]]
            set message [dict get $outcomes $folder]
            if {$message ne ""} {
                dict lappend dropped [dict get $candidate index] "$corner: $message"
                continue
            }
            set points [merge_points $points $corner [file join $folder op.txt] [list $candidate]]
        }
    }
    dict create points $points dropped $dropped
}

proc fieldsizer::merge_points {points corner path members} {
    set values [read_values $path]
    foreach candidate $members {
        set i [dict get $candidate index]
        foreach key {gm_id vdsat current source_margin cascode_margin cascode_gate} {
            set name candidate${i}_$key
            if {![dict exists $values $name]} {
                fail "$path has no $name"
            }
            dict set points $i $corner $key [dict get $values $name]
        }
        positive "gm/Id of candidate $i at $corner" [dict get $points $i $corner gm_id]
        positive "current of candidate $i at $corner" [dict get $points $i $corner current]
    }
    return $points
}

# ----------------------------------------------------------------------------
# Sigmas
# ----------------------------------------------------------------------------

# Corner of highest gm/Id from a dict of corner and gm/Id
proc fieldsizer::worst_corner {gm_ids} {
    if {[dict size $gm_ids] == 0} {
        fail "there is no corner to pick the worst from"
    }
    set worst ""
    dict for {corner value} $gm_ids {
        set value [positive "gm/Id at $corner" $value]
        if {$worst eq "" || $value > $highest} {
            set worst $corner
            set highest $value
        }
    }
    return $worst
}

# sigma(I)/I of one device; the fitted constants are those of a pair
proc fieldsizer::unit_sigma {family gm_id area} {
    expr {[predicted_spread [dict get $family avt] [dict get $family abeta] $gm_id $area] / sqrt(2.0)}
}

# Bit 0 is one half of a unit split by a pair of devices, so its error is
# half the pair's relative spread
proc fieldsizer::split_sigma {spec gm_id} {
    set width [dict get $spec splitter_w]
    set length [dict get $spec splitter_l]
    foreach family [dict get $spec families] {
        if {[dict get $family width] == $width} {
            if {$length < [dict get $family length_min] || $length > [dict get $family length_max]} {
                fail "splitter length $length um lies outside the fitted family of W = $width um"
            }
            return [expr {[predicted_spread [dict get $family avt] [dict get $family abeta] \
                $gm_id [expr {$width * $length}]] / 2.0}]
        }
    }
    fail "splitter width $width um belongs to no fitted family (key fits)"
}

# The PMOS copy into a local block is sized for the sigma of that block's
# replica, so a group's gain error has twice the replica's variance
proc fieldsizer::group_sigma {sigma_unit replica} {
    expr {$sigma_unit * sqrt(2.0 / $replica)}
}

proc fieldsizer::bias_current {spec replica} {
    expr {[dict get $spec groups] * ($replica * [dict get $spec unit_current]
        + [dict get $spec tracking_current]) + [dict get $spec global_current]}
}

proc fieldsizer::mc_model {spec corner sigma_unit sigma_split replica} {
    set table [dict get $spec corner_table $corner]
    dict create \
        bits             [dict get $spec bits] \
        thermometer_bits [dict get $spec thermometer_bits] \
        groups           [dict get $spec groups] \
        sigma_unit       $sigma_unit \
        sigma_group      [group_sigma $sigma_unit $replica] \
        sigma_split      $sigma_split \
        inl_limit        [dict get $table inl_limit] \
        dnl_limit        [dict get $table dnl_limit] \
        image_dbc        [dict get $spec image_dbc] \
        record           [dict get $spec record] \
        cycles           [dict get $spec cycles] \
        dies             [dict get $spec dies] \
        seed             [dict get $spec seed]
}

proc fieldsizer::meets {spec result} {
    expr {[dict get $result inl_yield] >= [dict get $spec inl_yield]
        && [dict get $result dnl_yield] >= [dict get $spec dnl_yield]
        && [dict get $result image_share] >= [dict get $spec image_share]}
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# Per candidate: the sigma at every corner, the worst corner and whether the
# headroom holds
proc fieldsizer::assess {spec candidates points} {
    set margin [dict get $spec margin]
    set assessed {}
    foreach candidate $candidates {
        set i [dict get $candidate index]
        if {![dict exists $points $i]} {
            continue
        }
        set corners [dict get $points $i]
        if {[dict size $corners] != [dict size [dict get $spec corner_table]]} {
            continue
        }
        set gm_ids {}
        set sigmas {}
        set headroom 1
        dict for {corner point} $corners {
            dict set gm_ids $corner [dict get $point gm_id]
            dict set sigmas $corner [unit_sigma [dict get $candidate family] \
                [dict get $point gm_id] [dict get $candidate area]]
            if {[dict get $point source_margin] < $margin || [dict get $point cascode_margin] < $margin} {
                set headroom 0
            }
        }
        set worst [worst_corner $gm_ids]
        dict set candidate sigmas $sigmas
        dict set candidate worst $worst
        dict set candidate sigma [dict get $sigmas $worst]
        dict set candidate headroom $headroom
        dict set candidate points $corners
        lappend assessed $candidate
    }
    return $assessed
}

# Monte Carlo of one candidate at one corner with the smallest replica that
# meets the DNL row within the bias budget; results are kept by key
proc fieldsizer::evaluate {spec candidate corner split_sigmas} {
    variable evaluations
    set sigma [dict get $candidate sigmas $corner]
    set split [dict get $split_sigmas $corner]
    set result {}
    foreach replica [dict get $spec replica_units] {
        if {[bias_current $spec $replica] > [dict get $spec bias_max] * (1 + 1e-9)} {
            break
        }
        set key [list $sigma $split $replica $corner]
        if {![info exists evaluations($key)]} {
            set evaluations($key) [monte_carlo [mc_model $spec $corner $sigma $split $replica]]
        }
        set result [dict merge $evaluations($key) [dict create replica $replica]]
        if {[dict get $result dnl_yield] >= [dict get $spec dnl_yield]} {
            break
        }
    }
    if {$result eq ""} {
        fail "no replica of replica_units fits within bias_max"
    }
    return $result
}

proc fieldsizer::size_dac {spec runs jobs} {
    variable evaluations
    array unset evaluations
    set candidates [candidates $spec]
    set run [operating_points $spec $candidates $runs $jobs]
    set points [dict get $run points]

    set split_sigmas {}
    dict for {corner gm_id} [dict get $points splitter] {
        dict set split_sigmas $corner [split_sigma $spec $gm_id]
    }

    set assessed [assess $spec $candidates $points]
    set usable [lmap c $assessed {expr {[dict get $c headroom] ? $c : [continue]}}]
    if {[llength $usable] == 0} {
        fail "no candidate keeps its headroom at every corner"
    }

    # Bisect the candidates ordered by worst sigma for the largest that
    # passes; the yields fall as the sigma grows
    set ordered [lsort -command {apply {{a b} {
        expr {[dict get $a sigma] < [dict get $b sigma] ? -1 : [dict get $a sigma] > [dict get $b sigma]}
    }}} $usable]
    set low -1
    set high [llength $ordered]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set candidate [lindex $ordered $middle]
        set result [evaluate $spec $candidate [dict get $candidate worst] $split_sigmas]
        if {[meets $spec $result]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {$low < 0} {
        set best [lindex $ordered 0]
        set result [evaluate $spec $best [dict get $best worst] $split_sigmas]
        fail [format "no candidate meets the yields; the best, W = %g um, L = %g um, reads INL %.4f, DNL %.4f, image %.4f at %s" \
            [dict get $best w] [dict get $best l] [dict get $result inl_yield] \
            [dict get $result dnl_yield] [dict get $result image_share] [dict get $best worst]]
    }

    # Least area among those at or below the passing sigma, each confirmed
    set passing [lrange $ordered 0 $low]
    set by_area [lsort -command {apply {{a b} {
        expr {[dict get $a area] < [dict get $b area] ? -1 : [dict get $a area] > [dict get $b area]}
    }}} $passing]
    set chosen ""
    foreach candidate $by_area {
        set result [evaluate $spec $candidate [dict get $candidate worst] $split_sigmas]
        if {[meets $spec $result]} {
            set chosen $candidate
            break
        }
    }
    if {$chosen eq ""} {
        fail "no candidate at or below the passing sigma meets the yields when checked"
    }
    set replica [dict get $result replica]

    set dropped {}
    foreach candidate $candidates {
        set index [dict get $candidate index]
        if {[dict exists $run dropped $index]} {
            dict set dropped [format %g/%g [dict get $candidate w] [dict get $candidate l]] \
                [lmap reason [dict get $run dropped $index] {lindex [split $reason :] 0}]
        }
    }

    dict create chosen $chosen replica $replica \
        table [corner_results $spec $chosen $split_sigmas $replica] \
        split_sigmas $split_sigmas assessed $assessed dropped $dropped \
        candidates [llength $candidates]
}

# Monte Carlo at every corner, with the yields of both forms of the rule
proc fieldsizer::corner_results {spec chosen split_sigmas replica} {
    set table {}
    foreach corner [dict keys [dict get $spec corner_table]] {
        set sigma [dict get $chosen sigmas $corner]
        set mc [monte_carlo [mc_model $spec $corner $sigma [dict get $split_sigmas $corner] $replica]]
        dict set mc sigma    $sigma
        dict set mc split    [dict get $split_sigmas $corner]
        dict set mc printed  [yield_for_sigma [dict get $spec bits] $sigma printed]
        dict set mc original [yield_for_sigma [dict get $spec bits] $sigma original]
        dict set table $corner [dict merge $mc [dict get $chosen points $corner]]
    }
    return $table
}

# ----------------------------------------------------------------------------
# Prediction of given sizes
# ----------------------------------------------------------------------------

proc fieldsizer::predict_dac {spec sizes runs jobs} {
    set width  [positive "unit_w of the sizes" [dict get $sizes unit_w]]
    set length [positive "unit_l of the sizes" [dict get $sizes unit_l]]
    set replica [dict get $sizes replica_units]
    if {![regexp {^[1-9][0-9]*$} $replica]} {
        fail "replica_units of the sizes must be a positive integer, not '$replica'"
    }
    set family ""
    foreach candidate [dict get $spec families] {
        if {[dict get $candidate width] == $width} {
            set family $candidate
        }
    }
    if {$family eq "" || $length < [dict get $family length_min] - 1e-9
            || $length > [dict get $family length_max] + 1e-9} {
        fail "the unit $width/$length lies in no fitted family (key fits)"
    }
    set candidate [dict create index 0 w $width l $length area [expr {$width * $length}] family $family]
    set run [operating_points $spec [list $candidate] $runs $jobs]
    if {[dict exists $run dropped 0]} {
        fail "the unit cannot be simulated: [join [dict get $run dropped 0] {; }]"
    }
    set split_sigmas {}
    dict for {corner gm_id} [dict get $run points splitter] {
        dict set split_sigmas $corner [split_sigma $spec $gm_id]
    }
    set assessed [lindex [assess $spec [list $candidate] [dict get $run points]] 0]
    dict create chosen $assessed replica $replica \
        table [corner_results $spec $assessed $split_sigmas $replica]
}

# ----------------------------------------------------------------------------
# Report and sizes file
# ----------------------------------------------------------------------------

proc fieldsizer::corner_lines {spec table} {
    set lines [list [format "%-8s %6s %7s %7s %7s %7s %8s %8s %7s %8s"         corner gm/Id sigma_% INL_mc DNL_mc image INL_prnt INL_orig Vbc_V casc_mV]]
    dict for {corner row} $table {
        lappend lines [format "%-8s %6.3f %7.4f %7.4f %7.4f %7.4f %8.4f %8.4f %7.4f %8.1f"             $corner [dict get $row gm_id] [expr {100 * [dict get $row sigma]}]             [dict get $row inl_yield] [dict get $row dnl_yield] [dict get $row image_share]             [dict get $row printed] [dict get $row original]             [dict get $row cascode_gate] [expr {1e3 * [dict get $row cascode_margin]}]]
    }
    return $lines
}

# Every candidate that kept its corners, by family and length
proc fieldsizer::candidate_lines {sized} {
    set lines [list [format "%-10s %8s %-8s %9s %8s" candidate area_um2 worst sigma_% headroom]]
    foreach candidate [dict get $sized assessed] {
        lappend lines [format "%-10s %8.2f %-8s %9.4f %8s" \
            [format %g/%g [dict get $candidate w] [dict get $candidate l]] \
            [dict get $candidate area] [dict get $candidate worst] \
            [expr {100 * [dict get $candidate sigma]}] \
            [expr {[dict get $candidate headroom] ? "kept" : "lost"}]]
    }
    return $lines
}

proc fieldsizer::sizes_figures {spec sized} {
    set chosen  [dict get $sized chosen]
    set replica [dict get $sized replica]
    set worst   [dict get $chosen worst]
    set sigma   [dict get $chosen sigma]
    set units   [units_half $spec]
    set full    [expr {(2 ** [dict get $spec bits] - 1) * [dict get $spec unit_current]}]
    set vdd     [tcl::mathfunc::min {*}[lmap c [dict values [dict get $spec corner_table]] {dict get $c vdd}]]
    set high    [expr {($vdd - [dict get $spec output_low]) / $full}]
    set group   [group_sigma $sigma $replica]
    set count   [expr {2 ** [dict get $spec bits]}]
    list \
        unit_w          [format %.4g [dict get $chosen w]] \
        unit_l          [format %.4g [dict get $chosen l]] \
        units_a         $units \
        units_b         $units \
        cascode_w       [format %.4g [dict get $spec cascode_w]] \
        cascode_l       [format %.4g [dict get $spec cascode_l]] \
        switch_w        [format %.4g [dict get $spec switch_w]] \
        switch_l        [format %.4g [dict get $spec switch_l]] \
        splitter_w      [format %.4g [dict get $spec splitter_w]] \
        splitter_l      [format %.4g [dict get $spec splitter_l]] \
        replica_units   $replica \
        load_ohm        [format %.1f [expr {$high / (1.0 + [dict get $spec load_spread])}]] \
        load_high_ohm   [format %.1f $high] \
        worst_corner    $worst \
        unit_sigma      [format %.4g $sigma] \
        group_sigma     [format %.4g $group] \
        copy_sigma      [format %.4g [expr {$sigma / sqrt($replica)}]] \
        bias_current    [format %.4g [bias_current $spec $replica]] \
        bias_first      [format %.4g [dict get $spec bias_first]] \
        unit_area_um2   [format %.4g [dict get $chosen area]] \
        source_area_um2 [format %.5g [expr {$count * [dict get $chosen area]}]]
}

proc fieldsizer::sizes_text {spec sized source version} {
    set table [dict get $sized table]
    set lines [list \
        "# [string repeat = 76]" \
        "# sizes.tcl    Device sizes of the synapse DAC" \
        "# [string repeat = 76]" \
        "# Generated by bin/fieldsizer size (fieldsizer/size.tcl) from $source; do not edit." \
        "# Run: $version operating points of [dict get $sized candidates] candidate units at\
[dict size $table] corners, numeric Monte Carlo of [dict get $spec dies] dies, seed [dict get $spec seed]." \
        "# Sizes in um, currents in A, sigmas as fractions." \
        "#"]
    foreach line [corner_lines $spec $table] {
        lappend lines "# $line"
    }
    set dropped [dict get $sized dropped]
    if {[dict size $dropped] > 0} {
        lappend lines "#" "# Candidates that the kit cannot simulate at some corner:"
        dict for {geometry corners} $dropped {
            lappend lines "#   $geometry um at [join $corners {, }]"
        }
    }
    lappend lines ""
    foreach {name value} [sizes_figures $spec $sized] {
        lappend lines [format "%-16s %s" $name $value]
    }
    join $lines \n
}

proc fieldsizer::write_text {path text} {
    set partial $path.partial
    if {[catch {
        file mkdir [file dirname $path]
        set stream [open $partial w]
        puts $stream $text
        close $stream
        file rename -force $partial $path
    } message]} {
        fail "cannot write $path: $message"
    }
}

# The keys that a caller needs must be present; every key of the file must
# be one that the sizing writes
proc fieldsizer::read_sizes {path {required {unit_w unit_l replica_units}}} {
    variable size_keys
    if {![file exists $path]} {
        fail "sizes file $path does not exist; run 'make size'"
    }
    read_spec $path $required [lmap key $size_keys {expr {$key in $required ? [continue] : $key}}]
}
