# ============================================================================
# size.tcl    Sizing of the synapse DAC's cell devices
# ============================================================================
# Sizes are in um, voltages in V, currents in A and sigmas are fractions.

namespace eval fieldsizer {
    variable dac_keys {bits thermometer_bits unit_current limits full_scale_row corners fits
        width_check widths series_max length_step inl_yield dnl_yield image_dbc image_share
        record cycles dies seed confirm_pairs confirm_seed confirm_runs
        groups replica_units tracking_current global_current bias_first bias_max
        order local_width global_width load_width gradient_linear gradient_quadratic gradient_budget
        output_low load_device resistor_models load_spread margin source_target
        margin_yield margin_copies margin_seed margin_runs margin_agreement
        cascode_w cascode_l switch_devices switch_w switch_l splitter_w splitter_l}
    variable dac_lists {corners fits widths replica_units switch_devices}

    # Keys of a sizes file
    variable size_keys {unit_w unit_l unit_series units_a units_b output_low cascode_w cascode_l switch_w switch_l
        switch_device splitter_w splitter_l replica_units load_ohm load_high_ohm load_corner worst_corner unit_sigma
        fitted_sigma confirm_sigma confirm_ratio width_error_pct
        group_sigma copy_sigma bias_current bias_first unit_area_um2 source_area_um2
        margin_k source_sigma cascode_sigma slot_units}

    # Keys of a sizes file that hold a list: corners and values, and the
    # slots whose cell has another unit count than units_a + units_b, each
    # slot with its count
    variable size_lists {source_sigma cascode_sigma slot_units}

    # Keys of the width check, of which the sizing reads the first
    variable width_check_keys {width_error_pct width_error_deck width_error_point
        width_limit_pct width_decks}

    variable device sky130_fd_pr__nfet_01v8

    # Gate step of the confirmation deck's current search
    variable confirm_step 0.005
}

# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

proc fieldsizer::read_dac_spec {path} {
    variable dac_keys
    variable dac_lists
    variable width_check_keys
    variable row_keys
    variable switch_kit
    set raw [read_spec $path $dac_keys {} $dac_lists]
    set spec $raw

    set bits [bits [dict get $raw bits]]
    set thermometer [dict get $raw thermometer_bits]
    if {![regexp {^[1-9][0-9]*$} $thermometer] || $thermometer >= $bits} {
        fail "thermometer_bits must be an integer from 1 to [expr {$bits - 1}], not '$thermometer'"
    }
    foreach key {inl_yield dnl_yield image_share margin_yield margin_agreement} {
        dict set spec $key [fraction $key [dict get $raw $key]]
    }
    if {[number image_dbc [dict get $raw image_dbc]] >= 0} {
        fail "image_dbc must be a negative dBc figure, not '[dict get $raw image_dbc]'"
    }
    foreach key {record cycles dies groups confirm_runs margin_runs} {
        if {![regexp {^[1-9][0-9]*$} [dict get $raw $key]]} {
            fail "$key must be a positive integer, not '[dict get $raw $key]'"
        }
    }
    seed [dict get $raw seed]
    if {[catch {seed [dict get $raw confirm_seed]}]} {
        fail "confirm_seed must be an integer from 1 to 2147483646 without leading zeros,\
not '[dict get $raw confirm_seed]'"
    }
    if {[catch {seed [dict get $raw margin_seed]}]} {
        fail "margin_seed must be an integer from 1 to 2147483646 without leading zeros,\
not '[dict get $raw margin_seed]'"
    }
    set copies [dict get $raw margin_copies]
    if {![regexp {^[1-9][0-9]*$} $copies] || $copies < 10 || $copies > 1000} {
        fail "margin_copies must be an integer from 10 to 1000, not '$copies'"
    }
    set switches [dict get $raw switch_devices]
    if {[llength $switches] == 0} {
        fail "switch_devices names no device"
    }
    foreach switch $switches {
        if {$switch ni $switch_kit} {
            fail "switch_devices may name [join $switch_kit { and }], not '$switch'"
        }
    }
    if {[llength [lsort -unique $switches]] != [llength $switches]} {
        fail "switch_devices names a device twice"
    }
    set pairs [dict get $raw confirm_pairs]
    if {![regexp {^[1-9][0-9]*$} $pairs] || $pairs % 10 != 0 || $pairs < 100} {
        fail "confirm_pairs must be a multiple of 10 from 100 up, not '$pairs'"
    }
    set series [dict get $raw series_max]
    if {![regexp {^[1-4]$} $series]} {
        fail "series_max must be an integer from 1 to 4, not '$series'"
    }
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

    # Corner parameters and the full-scale row of the limits file
    set limits [beside $path [dict get $raw limits]]
    if {![file readable $limits]} {
        fail "limits file $limits (key limits) cannot be read"
    }
    dict set spec corner_table [read_limits $limits [dict get $raw corners]]
    set row [limit_row $limits [dict get $raw full_scale_row]]
    if {![dict exists $row max] || [dict get $row unit] ne "uA"} {
        fail "the row [dict get $raw full_scale_row] of $limits (key full_scale_row) gives no max in uA"
    }
    dict set spec full_scale_max [expr {1e-6 * [positive "max of [dict get $raw full_scale_row]" [dict get $row max]]}]

    # Temperature coefficients of the load from the kit's model card
    dict set spec load_temperature [resistor_temperature \
        [kit_path $path [dict get $raw resistor_models] resistor_models] [dict get $raw load_device]]

    # Fitted width families and the check at unused widths
    set families {}
    foreach file [dict get $raw fits] {
        set file [beside $path $file]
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
    set check [beside $path [dict get $raw width_check]]
    if {![file exists $check]} {
        fail "width check $check (key width_check) does not exist; run 'make fit'"
    }
    set figures [read_spec $check $width_check_keys {} {} "width check"]
    dict set spec width_error [number "width_error_pct of $check" [dict get $figures width_error_pct]]

    if {[llength [dict get $raw widths]] == 0} {
        fail "widths names no width"
    }
    set widths {}
    foreach width [dict get $raw widths] {
        set width [positive "width of key widths" $width]
        if {[catch {width_constants $families $width} message]} {
            fail "$message (key widths)"
        }
        lappend widths $width
    }
    dict set spec widths [lsort -real -unique $widths]
    dict set spec load [load_figures $spec]

    # Groups of the Monte Carlo from the placement order
    set row [check_row [dict filter $raw key {*}$row_keys]]
    dict set spec row $row
    dict set spec placement [read_order [beside $path [dict get $raw order]] $row]
    return $spec
}

# A path of a specification, read from the specification's folder. The
# joined path is shortened by its '..' parts without following links, so
# that sizes.tcl, which records the order's path, keeps the short form
# build/order/order.tcl.
proc fieldsizer::beside {spec path} {
    if {[file pathtype $path] ne "relative"} {
        return $path
    }
    set parts {}
    foreach part [file split [file join [file dirname $spec] $path]] {
        if {$part eq "."} {
            continue
        }
        if {$part eq ".." && [llength $parts] > 0 && [lindex $parts end] ne ".."} {
            if {[file pathtype [lindex $parts end]] eq "relative"} {
                set parts [lrange $parts 0 end-1]
            }
            continue
        }
        lappend parts $part
    }
    if {[llength $parts] == 0} {
        return .
    }
    file join {*}$parts
}

# A path under the kit's combined models, with $PDK_ROOT taken from the
# environment, or one beside the specification
proc fieldsizer::kit_path {spec path key} {
    if {[string first {$PDK_ROOT} $path] >= 0} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "PDK_ROOT is not set, so $path (key $key) cannot be found"
        }
        set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $path]
    }
    set path [beside $spec $path]
    if {![file readable $path] || [file isdirectory $path]} {
        fail "$path (key $key) cannot be read"
    }
    return $path
}

# ----------------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------------
# Only the [[corner]] and [[spec]] tables are read. Each of their lines must
# read 'key = value'. A corner gives name, process, vdd, temp and the inline
# params table, which must hold inl_limit_lsb and dnl_limit_lsb.

proc fieldsizer::limits_tables {path} {
    set lines [split [read_text $path "limits file"] \n]

    set tables {}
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
                lappend tables $current
            }
            set current [expr {$text in {{[[corner]]} {[[spec]]}} ? [dict create table $table line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            fail "$path line $number is not 'key = value': $text"
        }
        if {[dict exists $current keys $key]} {
            fail "$path line $number gives $key twice in one table"
        }
        dict set current keys $key [list $number [string trim $value]]
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return $tables
}

proc fieldsizer::read_limits {path names} {
    set corners {}
    foreach table [limits_tables $path] {
        if {[dict get $table table] ne "corner"} {
            continue
        }
        set corner [dict create line [dict get $table line]]
        dict for {key item} [dict get $table keys] {
            lassign $item number value
            switch -- $key {
                name - process {
                    if {![regexp {^"([A-Za-z0-9_]+)"$} $value -> word]} {
                        fail "$path line $number: $key must be a quoted word, not $value"
                    }
                    dict set corner $key $word
                }
                vdd - temp {
                    dict set corner $key [number "$path line $number $key" $value]
                }
                params {
                    if {![regexp {^\{(.*)\}$} $value -> body]} {
                        fail "$path line $number: params must be an inline table, not $value"
                    }
                    foreach entry [split $body ,] {
                        if {![regexp {^\s*([A-Za-z_]+)\s*=\s*(\S+)\s*$} $entry -> name figure]} {
                            fail "$path line $number: cannot read the parameter '$entry'"
                        }
                        dict set corner param_$name $figure
                    }
                }
            }
        }
        lappend corners $corner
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

# The unit and bounds of one [[spec]] row, by name
proc fieldsizer::limit_row {path name} {
    set found {}
    foreach table [limits_tables $path] {
        if {[dict get $table table] ne "spec" || ![dict exists $table keys name]} {
            continue
        }
        if {[lindex [dict get $table keys name] 1] ne "\"$name\""} {
            continue
        }
        if {$found ne ""} {
            fail "$path holds the row $name twice"
        }
        set found [dict create]
        foreach key {min max} {
            if {[dict exists $table keys $key]} {
                lassign [dict get $table keys $key] number value
                dict set found $key [number "$path line $number $key" $value]
            }
        }
        set unit ""
        if {[dict exists $table keys unit]} {
            regexp {^"(.*)"$} [lindex [dict get $table keys unit] 1] -> unit
        }
        dict set found unit $unit
    }
    if {$found eq ""} {
        fail "$path has no row $name"
    }
    return $found
}

# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------
# The kit's resistor card gives tc1, tc2 and tnom of the resistor body,
# either as numbers or as names of .param lines of the same file. Comment
# lines are skipped, because the card keeps an older head model there.

proc fieldsizer::resistor_temperature {path device} {
    set lines [split [read_text $path "the kit's resistor models"] \n]

    set inside 0
    set found {}
    set params {}
    foreach line $lines {
        set text [string trim $line]
        if {[string index $text 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.param\s+([A-Za-z0-9_]+)\s*=\s*(\S+)} $text -> name value]} {
            dict set params $name $value
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $text -> name]} {
            set inside [expr {$name eq $device}]
            continue
        }
        if {[regexp -nocase {^\.ends} $text]} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        foreach key {tc1 tc2 tnom} {
            foreach {- value} [regexp -all -inline -nocase "(?:^|\\s)$key\\s*=\\s*(\\S+)" $text] {
                dict lappend found $key $value
            }
        }
    }

    set result {}
    foreach key {tc1 tc2 tnom} {
        if {![dict exists $found $key]} {
            fail "the card of $device in $path gives no $key"
        }
        set values [dict get $found $key]
        if {[llength $values] != 1} {
            fail "the card of $device in $path gives $key [llength $values] times"
        }
        set value [lindex $values 0]
        if {[regexp {^\{([A-Za-z0-9_]+)\}$} $value -> name]} {
            if {![dict exists $params $name]} {
                fail "$path has no .param $name for $key of $device"
            }
            set value [dict get $params $name]
        }
        dict set result $key [number "$key of $device in $path" $value]
    }
    return $result
}

proc fieldsizer::temperature_factor {coefficients temperature} {
    set delta [expr {$temperature - [dict get $coefficients tnom]}]
    result "load temperature factor" {1.0 + [dict get $coefficients tc1] * $delta
        + [dict get $coefficients tc2] * $delta ** 2}
}

# The load that gives output_low at the corner where the highest full-scale
# current meets the high-end sheet at its own temperature, and the lowest
# output of every corner
proc fieldsizer::load_figures {spec} {
    set current [dict get $spec full_scale_max]
    set spread  [expr {1.0 + [dict get $spec load_spread]}]
    set low     [dict get $spec output_low]
    set load ""
    dict for {corner table} [dict get $spec corner_table] {
        set factor [temperature_factor [dict get $spec load_temperature] [dict get $table temp]]
        set fits [expr {([dict get $table vdd] - $low) / ($current * $spread * $factor)}]
        if {$fits <= 0} {
            fail "output_low of $low V lies above the supply at $corner"
        }
        if {$load eq "" || $fits < $load} {
            set load    $fits
            set binding $corner
            set highest $factor
        }
    }
    set outputs {}
    dict for {corner table} [dict get $spec corner_table] {
        set factor [temperature_factor [dict get $spec load_temperature] [dict get $table temp]]
        dict set outputs $corner [expr {[dict get $table vdd] - $current * $load * $spread * $factor}]
    }
    dict create load $load high [expr {$load * $spread * $highest}] corner $binding \
        factor $highest outputs $outputs
}

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
# Each width offers single devices at every length step from the least to
# the greatest fitted length, and stacks of two up to series_max devices
# where the stack is longer than one device fewer could be. The constants of
# a width come from its fitted neighbours.

proc fieldsizer::candidates {spec} {
    set step [dict get $spec length_step]
    set list {}
    set index 0
    foreach width [dict get $spec widths] {
        set constants [width_constants [dict get $spec families] $width]
        set low  [dict get $constants length_min]
        set high [dict get $constants length_max]
        set count [expr {int(floor(($high - $low) / $step + 1e-9))}]
        for {set series 1} {$series <= [dict get $spec series_max]} {incr series} {
            set shortest [expr {$series == 1 ? $low - $step : ($series - 1) * $high / $series}]
            for {set i 0} {$i <= $count} {incr i} {
                set length [expr {round(($low + $i * $step) * 100.0) / 100.0}]
                if {$length <= $shortest + 1e-9} {
                    continue
                }
                lappend list [dict create index $index w $width l $length series $series \
                    area [expr {$series * $width * $length}] constants $constants]
                incr index
            }
        }
    }
    return $list
}

proc fieldsizer::geometry {candidate} {
    set text [format %g/%g [dict get $candidate w] [dict get $candidate l]]
    if {[dict get $candidate series] > 1} {
        append text " x[dict get $candidate series]"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Operating-point decks
# ----------------------------------------------------------------------------
# For each candidate, units_half unit sources mirror a diode at their own
# current with the drain of their top device held at its Vdsat plus
# source_target, and a diode-connected cascode carries the half's current
# with its source at the same voltage, which gives the cascode gate
# voltage. One switch per deck carries the half's current from the lowest
# output and sets the common node. The second op uses the Vdsat of the
# first.
#
# A stack's gm is built from the bottom up. The devices below a node act as
# I = sum(c_k v_k) + r v, where v_k are the gate voltages and v the node
# voltage. A device above, of gm, gmbs and gds, with g = gm + gmbs + gds,
# scales every c_k by g / (r + g), adds its own c = gm r / (r + g) and
# leaves r' = gds r / (r + g). The stack's gm is the sum of the c_k, and a
# threshold offset of sigma in each device gives the current a spread of
# sigma sqrt(sum(c_k^2)), which reads as an effective gm/Id of
# sqrt(n sum(c_k^2)) / Id over the stack's whole area.

proc fieldsizer::deck_header {title corner spec {mismatch 0}} {
    set table [dict get $spec corner_table $corner]
    set process [dict get $table process]
    set kit {$PDK_ROOT/sky130A/libs.tech/combined}
    list $title \
        "* Generated by bin/fieldsizer (fieldsizer/size.tcl) for corner $corner." \
        ".param MC_MM_SWITCH      = $mismatch" \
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

# Devices of one stack from VSS up; device k of stack name is x<name>_k and
# the node above it n<name>_k, the top one's being the drain
proc fieldsizer::stack_lines {name drain gate candidate {count 1}} {
    variable device
    set series [dict get $candidate series]
    set lines {}
    set below 0
    for {set k 1} {$k <= $series} {incr k} {
        set node [expr {$k == $series ? $drain : "n${name}_$k"}]
        lappend lines [format "x%-10s %-10s %-6s %-10s 0  %s  w=%g  l=%g  m=%d  mult=%d" \
            ${name}_$k $node $gate $below $device [dict get $candidate w] [dict get $candidate l] \
            $count $count]
        set below $node
    }
    return $lines
}

# ngspice lines that leave the stack's gm in chain_gm<i> and the sum of the
# squared weights in chain_square<i>
proc fieldsizer::chain_lines {i candidate} {
    variable device
    set series [dict get $candidate series]
    set lines {}
    for {set k 1} {$k <= $series} {incr k} {
        set part "@m.xunit${i}_$k.m$device"
        if {$k == 1} {
            lappend lines "let chain_c${i}_1 = $part\[gm\]" "let chain_r$i = $part\[gds\]"
            continue
        }
        lappend lines "let chain_g$i = $part\[gm\] + $part\[gmbs\] + $part\[gds\]"
        for {set j 1} {$j < $k} {incr j} {
            lappend lines "let chain_c${i}_$j = chain_c${i}_$j * chain_g$i / (chain_r$i + chain_g$i)"
        }
        lappend lines \
            "let chain_c${i}_$k = $part\[gm\] * chain_r$i / (chain_r$i + chain_g$i)" \
            "let chain_r$i = $part\[gds\] * chain_r$i / (chain_r$i + chain_g$i)"
    }
    set weights {}
    set squares {}
    for {set k 1} {$k <= $series} {incr k} {
        lappend weights chain_c${i}_$k
        lappend squares "chain_c${i}_$k * chain_c${i}_$k"
    }
    lappend lines "let chain_gm$i = [join $weights { + }]" "let chain_square$i = [join $squares { + }]"
    return $lines
}

proc fieldsizer::half_deck {corner spec candidates} {
    variable device
    set units   [units_half $spec]
    set current [expr {$units * [dict get $spec unit_current]}]
    set lines [deck_header "Operating points of unit sources with cascode at $corner" $corner $spec]
    lappend lines "vout      out  0  [dict get $spec output_low]"
    set switches [dict get $spec switch_devices]
    for {set k 0} {$k < [llength $switches]} {incr k} {
        lappend lines \
            "xswitch$k  out  vdd  common$k  0  [lindex $switches $k]  w=[dict get $spec switch_w]  l=[dict get $spec switch_l]" \
            [format "iswitch$k  common$k  0  %.6g" $current]
    }
    lappend lines ""

    set alters {}
    set lets {}
    foreach candidate $candidates {
        set i [dict get $candidate index]
        set series [dict get $candidate series]
        lappend lines \
            "* candidate $i, W = [dict get $candidate w] um, L = [dict get $candidate l] um, $series in series" \
            [format "ibias%-4d vdd  g%-4d %.6g" $i $i $current] \
            {*}[stack_lines diode$i g$i g$i $candidate $units] \
            {*}[stack_lines unit$i s$i g$i $candidate $units] \
            "vsource$i s$i  0  0.3" \
            [format "icas%-5d vdd  c%-4d %.6g" $i $i $current] \
            "xcas$i    c$i  c$i  t$i  0  $device  w=[dict get $spec cascode_w]  l=[dict get $spec cascode_l]" \
            "vtail$i   t$i  0  0.3" ""
        set top "@m.xunit${i}_$series.m$device"
        set below [expr {$series == 1 ? "0" : "v(nunit${i}_[expr {$series - 1}])"}]
        set cascode "@m.xcas$i.m$device"
        lappend alters \
            "let target = $below + $top\[vdsat\] + [dict get $spec source_target]" \
            "alter vsource$i dc = \$&target" \
            "alter vtail$i dc = \$&target"
        lappend lets {*}[chain_lines $i $candidate] \
            "let candidate${i}_gm_id = chain_gm$i / $top\[id\]" \
            "let candidate${i}_mismatch_gm_id = sqrt($series * chain_square$i) / $top\[id\]" \
            "let candidate${i}_vdsat = $top\[vdsat\]" \
            "let candidate${i}_current = $top\[id\]" \
            "let candidate${i}_source_margin = v(s$i) - $below - $top\[vdsat\]" \
            "let candidate${i}_cascode_gate = v(c$i)" \
            "let candidate${i}_gate = v(g$i)" \
            "let candidate${i}_drain = v(s$i)"
        for {set k 0} {$k < [llength $switches]} {incr k} {
            lappend lets "let candidate${i}_cascode_margin$k = v(common$k) - v(t$i) - $cascode\[vdsat\]"
        }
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

    # Whole decks, one per corner and width
    set work {}
    foreach corner [dict keys [dict get $spec corner_table]] {
        foreach width [lsort -real -unique [lmap c $candidates {dict get $c w}]] {
            set members [lmap c $candidates {
                expr {[dict get $c w] == $width ? $c : [continue]}
            }]
            lappend work [list "half_${corner}_w[string map {. p} [format %g $width]]" $corner $members]
        }
        lappend work [list "splitter_$corner" $corner splitter]
    }

    # A deck that fails is split in two and both halves run again, until
    # the candidates that fail stand alone
    set points {}
    set dropped {}
    while {[llength $work] > 0} {
        set decks {}
        foreach item $work {
            lassign $item name corner members
            set text [expr {$members eq "splitter" ? [splitter_deck $corner $spec]
                : [half_deck $corner $spec $members]}]
            lappend decks [write_deck $decks_folder $name $text]
        }
        set outcomes [run_decks_outcomes $decks [file join $runs op] $jobs]

        set next {}
        foreach deck $decks item $work {
            lassign $item name corner members
            set folder [file normalize [file join $runs op $name]]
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
                set points [merge_points $spec $points $corner [file join $folder op.txt] $members]
                continue
            }
            if {[llength $members] == 1} {
                dict lappend dropped [dict get [lindex $members 0] index] "$corner: $message"
                continue
            }
            set half [expr {[llength $members] / 2}]
            foreach part [list [lrange $members 0 [expr {$half - 1}]] [lrange $members $half end]] {
                set first [dict get [lindex $part 0] index]
                lappend next [list "part_${corner}_${first}_[llength $part]" $corner $part]
            }
        }
        set work $next
    }
    dict create points $points dropped $dropped
}

proc fieldsizer::merge_points {spec points corner path members} {
    set values [read_values $path]
    foreach candidate $members {
        set i [dict get $candidate index]
        set keys {gm_id mismatch_gm_id vdsat current source_margin cascode_gate gate drain}
        for {set k 0} {$k < [llength [dict get $spec switch_devices]]} {incr k} {
            lappend keys cascode_margin$k
        }
        foreach key $keys {
            set name candidate${i}_$key
            if {![dict exists $values $name]} {
                fail "$path has no $name"
            }
            dict set points $i $corner $key [dict get $values $name]
        }
        set margins {}
        for {set k 0} {$k < [llength [dict get $spec switch_devices]]} {incr k} {
            lappend margins [dict get $points $i $corner cascode_margin$k]
            dict unset points $i $corner cascode_margin$k
        }
        dict set points $i $corner cascode_margins $margins
        positive "gm/Id of candidate $i at $corner" [dict get $points $i $corner gm_id]
        positive "mismatch gm/Id of candidate $i at $corner" [dict get $points $i $corner mismatch_gm_id]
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

# sigma(I)/I of one unit; the fitted constants are those of a pair
proc fieldsizer::unit_sigma {constants gm_id area} {
    expr {[predicted_spread [dict get $constants avt] [dict get $constants abeta] $gm_id $area] / sqrt(2.0)}
}

# Bit 0 is one half of a unit split by a pair of devices, so its error is
# half the pair's relative spread
proc fieldsizer::split_sigma {spec gm_id} {
    set width  [dict get $spec splitter_w]
    set length [dict get $spec splitter_l]
    if {[catch {width_constants [dict get $spec families] $width} constants]} {
        fail "splitter width: $constants (key fits)"
    }
    if {$length < [dict get $constants length_min] || $length > [dict get $constants length_max]} {
        fail "splitter length $length um lies outside the fitted lengths of W = $width um"
    }
    expr {[predicted_spread [dict get $constants avt] [dict get $constants abeta] \
        $gm_id [expr {$width * $length}]] / 2.0}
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
    set placement [order_groups [dict get $spec placement]]
    dict create \
        bits             [dict get $spec bits] \
        thermometer_bits [dict get $spec thermometer_bits] \
        groups           [dict get $spec groups] \
        element_groups   [dict get $placement element_groups] \
        lsb_group        [dict get $placement lsb_group] \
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
# Confirmation of the unit
# ----------------------------------------------------------------------------
# confirm_pairs pairs of the unit, each device drawing its own offset, at
# the unit's drain voltage and the corner of its highest gm/Id. The gate is
# moved once, by a Newton step on the log of the bank's mean current, so
# that the mean lands at the unit current. The shell variable keeps the
# first mean, because every op starts a new plot.

proc fieldsizer::confirm_deck {spec candidate corner point} {
    variable confirm_step
    set pairs [dict get $spec confirm_pairs]
    set lines [deck_header "Confirmation of the unit [geometry $candidate] um at $corner" $corner $spec 1]
    lappend lines \
        ".option seed = [dict get $spec confirm_seed]" \
        [format "vdrain  d  0  %.6f" [dict get $point drain]] \
        [format "vgate   g  0  %.6f" [dict get $point gate]] \
        "" \
        ".subckt confirm_pair d g" \
        "vone  d  one  0" \
        "vtwo  d  two  0" \
        {*}[stack_lines one one g $candidate] \
        {*}[stack_lines two two g $candidate] \
        ".ends confirm_pair" \
        "" \
        ".subckt confirm_block d g"
    for {set i 0} {$i < 10} {incr i} {
        lappend lines "xp$i  d  g  confirm_pair"
    }
    lappend lines ".ends confirm_block" ""
    for {set i 0} {$i < $pairs / 10} {incr i} {
        lappend lines "xb$i  d  g  confirm_block"
    }
    set devices [expr {2 * $pairs}]
    set gate [format %.6f [dict get $point gate]]
    lappend lines "" ".control" "set numdgt = 8" \
        "op" \
        "let mean = -i(vdrain) / $devices" \
        "set start = \"\$&mean\"" \
        "alter vgate dc = [expr {$gate + $confirm_step}]" \
        "op" \
        "let mean = -i(vdrain) / $devices" \
        "let slope = ln(mean / \$start) / $confirm_step" \
        "let vg = $gate + ln([format %.6g [dict get $spec unit_current]] / \$start) / slope" \
        "alter vgate dc = \$&vg" \
        "op" \
        "print all > confirm.txt" ".endc" "" ".end"
    join $lines \n
}

# The unit sigma of the confirmation run and its ratio to the fitted one
proc fieldsizer::confirm_unit {spec candidate runs} {
    set corner [dict get $candidate worst]
    set name "confirm_[dict get $candidate index]"
    set deck [write_deck [file join $runs decks] $name \
        [confirm_deck $spec $candidate $corner [dict get $candidate points $corner]]]
    set folder [lindex [run_decks [list $deck] [file join $runs confirm] 1] 0]
    confirm_result $spec $candidate [file join $folder confirm.txt]
}

proc fieldsizer::confirm_result {spec candidate path} {
    set data  [read_point $path]
    set pairs [dict get $data pairs]
    if {[dict size $pairs] != [dict get $spec confirm_pairs]} {
        fail "$path holds [dict size $pairs] pairs, not [dict get $spec confirm_pairs]"
    }
    set mean   [mean_current $pairs]
    set target [dict get $spec unit_current]
    if {abs($mean / $target - 1.0) > 0.02} {
        fail [format "%s gives a mean current of %.4g A, not within 2 %% of %.4g A" $path $mean $target]
    }
    set sigma  [expr {[pair_spread $pairs] / sqrt(2.0)}]
    set fitted [dict get $candidate fitted_sigma]
    dict create corner [dict get $candidate worst] sigma $sigma fitted $fitted \
        ratio [expr {$sigma / $fitted}] pairs [dict size $pairs] gate [dict get $data gate] \
        mean $mean geometry [geometry $candidate]
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

# Per candidate: the sigma at every corner from the gm/Id that sets its
# mismatch, the worst corner and whether the headroom holds with the switch
# of that index. A candidate's margins take the sigmas of its own spread
# decks where they ran, else those of prior, else none.
proc fieldsizer::assess {spec candidates points {switch 0} {spreads {}} {prior {}}} {
    set k [margin_k $spec]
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
        set margins {}
        set headroom 1
        dict for {corner point} $corners {
            dict set gm_ids $corner [dict get $point mismatch_gm_id]
            dict set sigmas $corner [unit_sigma [dict get $candidate constants] \
                [dict get $point mismatch_gm_id] [dict get $candidate area]]
            set spread {}
            if {[dict exists $spreads $i $corner]} {
                set spread [dict get $spreads $i $corner]
            } elseif {[dict exists $prior $corner]} {
                set spread [dict get $prior $corner]
            }
            set check [margin_check $spec $point $switch $spread $k]
            dict set margins $corner $check
            if {![dict get $check holds]} {
                set headroom 0
            }
            dict set corners $corner cascode_margin [lindex [dict get $point cascode_margins] $switch]
        }
        set worst [worst_corner $gm_ids]
        dict set candidate fitted_sigmas $sigmas
        dict set candidate fitted_sigma [dict get $sigmas $worst]
        dict set candidate worst $worst
        dict set candidate headroom $headroom
        dict set candidate switch $switch
        dict set candidate margins $margins
        dict set candidate points $corners
        lappend assessed [scaled $candidate 1.0]
    }
    return $assessed
}

# A candidate whose sigmas are the fitted ones times factor
proc fieldsizer::scaled {candidate factor} {
    set sigmas {}
    dict for {corner sigma} [dict get $candidate fitted_sigmas] {
        dict set sigmas $corner [expr {$sigma * $factor}]
    }
    dict set candidate factor $factor
    dict set candidate sigmas $sigmas
    dict set candidate sigma [dict get $sigmas [dict get $candidate worst]]
    return $candidate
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

proc fieldsizer::by_key {key list} {
    lsort -command [list apply {{key a b} {
        expr {[dict get $a $key] < [dict get $b $key] ? -1 : [dict get $a $key] > [dict get $b $key]}
    }} $key] $list
}

# Bisect the candidates ordered by worst sigma for the largest that passes,
# since the yields fall as the sigma grows, then take the least area at or
# below that sigma that meets the targets when checked
proc fieldsizer::search {spec usable split_sigmas} {
    set ordered [by_key sigma $usable]
    set low -1
    set high [llength $ordered]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set candidate [lindex $ordered $middle]
        if {[meets $spec [evaluate $spec $candidate [dict get $candidate worst] $split_sigmas]]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {$low < 0} {
        set best [lindex $ordered 0]
        set result [evaluate $spec $best [dict get $best worst] $split_sigmas]
        fail [format "no candidate meets the yields; the best, %s um, reads INL %.4f, DNL %.4f, image %.4f at %s" \
            [geometry $best] [dict get $result inl_yield] \
            [dict get $result dnl_yield] [dict get $result image_share] [dict get $best worst]]
    }
    foreach candidate [by_key area [lrange $ordered 0 $low]] {
        set result [evaluate $spec $candidate [dict get $candidate worst] $split_sigmas]
        if {[meets $spec $result]} {
            return [dict create chosen $candidate result $result]
        }
    }
    fail "no candidate at or below the passing sigma meets the yields when checked"
}

# The chosen unit is confirmed by its own pair deck and sized on the larger
# of its fitted and confirmed sigma. If it then misses, the search goes on,
# with every candidate not yet confirmed scaled by the largest ratio met so
# far, and stops after confirm_runs confirmations. Confirmations are kept
# in the caller's dict, because they do not depend on the switch.
proc fieldsizer::choose_unit {spec usable split_sigmas runs confirmations_name} {
    upvar 1 $confirmations_name confirmations
    set used {}
    set prior 1.0
    dict for {index confirmation} $confirmations {
        set prior [expr {max($prior, [dict get $confirmation ratio])}]
    }
    while 1 {
        set pool {}
        foreach candidate $usable {
            set index [dict get $candidate index]
            if {[dict exists $confirmations $index]} {
                set factor [expr {max(1.0, [dict get $confirmations $index ratio])}]
            } else {
                set factor $prior
            }
            lappend pool [scaled $candidate $factor]
        }
        set found [search $spec $pool $split_sigmas]
        set candidate [dict get $found chosen]
        set index [dict get $candidate index]
        if {[dict exists $used $index] || [dict exists $confirmations $index]} {
            return $found
        }
        if {[dict size $used] >= [dict get $spec confirm_runs]} {
            fail "no unit meets the targets on its confirmed sigma after [dict size $used] confirmation runs"
        }
        set confirmation [confirm_unit $spec $candidate $runs]
        dict set confirmations $index $confirmation
        dict set used $index 1
        set ratio [dict get $confirmation ratio]
        set prior [expr {max($prior, $ratio)}]
        set candidate [scaled $candidate [expr {max(1.0, $ratio)}]]
        set result [evaluate $spec $candidate [dict get $candidate worst] $split_sigmas]
        if {[meets $spec $result]} {
            return [dict create chosen $candidate result $result]
        }
    }
}

# The unit chosen with one switch. Its margins are checked at k sigma from
# its own spread decks; one that misses them is set aside, and every
# candidate without decks of its own takes the largest sigmas met so far,
# until margin_runs units have had their decks.
proc fieldsizer::size_for_switch {spec switch candidates points split_sigmas runs jobs confirmations_name} {
    upvar 1 $confirmations_name confirmations
    set device [lindex [dict get $spec switch_devices] $switch]
    set spreads {}
    set prior {}
    while 1 {
        set assessed [assess $spec $candidates $points $switch $spreads $prior]
        set usable [lmap c $assessed {expr {[dict get $c headroom] ? $c : [continue]}}]
        if {[llength $usable] == 0} {
            fail "no candidate keeps its margins at every corner with $device"
        }
        set found [choose_unit $spec $usable $split_sigmas $runs confirmations]
        set chosen [dict get $found chosen]
        set index [dict get $chosen index]
        if {[dict exists $spreads $index]} {
            return [dict merge $found [dict create assessed $assessed spreads $spreads]]
        }
        if {[dict size $spreads] >= [dict get $spec margin_runs]} {
            fail "no unit keeps its margins over mismatch with $device after [dict size $spreads] spread runs"
        }
        set spread [margin_spreads $spec $chosen $switch $runs $jobs]
        dict set spreads $index $spread
        set prior [largest_spreads $prior $spread]
    }
}

# Every offered switch is tried, and the one whose unit takes the least
# area is kept; at equal area the switch named first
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

    set confirmations {}
    set best ""
    set outcomes {}
    set switches [dict get $spec switch_devices]
    for {set switch 0} {$switch < [llength $switches]} {incr switch} {
        set device [lindex $switches $switch]
        if {[catch {size_for_switch $spec $switch $candidates $points $split_sigmas $runs $jobs confirmations} \
                found options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "FIELDSIZER"} {
                return -options $options $found
            }
            dict set outcomes $device $found
            continue
        }
        set chosen [dict get $found chosen]
        dict set outcomes $device [format "%s um, %.2f um2" [geometry $chosen] [dict get $chosen area]]
        if {$best eq "" || [dict get $chosen area] < [dict get $best chosen area] - 1e-9} {
            set best $found
        }
    }
    if {$best eq ""} {
        fail "no switch device serves: [join [lmap {device reason} $outcomes {string cat "$device, " $reason}] {; }]"
    }
    set chosen [dict get $best chosen]
    set replica [dict get $best result replica]

    set dropped {}
    foreach candidate $candidates {
        set index [dict get $candidate index]
        if {[dict exists $run dropped $index]} {
            dict set dropped [geometry $candidate] \
                [lmap reason [dict get $run dropped $index] {lindex [split $reason :] 0}]
        }
    }

    dict create chosen $chosen replica $replica \
        table [corner_results $spec $chosen $split_sigmas $replica] \
        split_sigmas $split_sigmas assessed [dict get $best assessed] dropped $dropped \
        candidates [llength $candidates] confirmations $confirmations \
        confirmation [dict get $confirmations [dict get $chosen index]] \
        switch_outcomes $outcomes spreads [dict get $best spreads] \
        load [dict get $spec load]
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
        dict set table $corner [dict merge $mc [dict get $chosen points $corner] \
            [dict get $chosen margins $corner]]
    }
    return $table
}

# ----------------------------------------------------------------------------
# Prediction of given sizes
# ----------------------------------------------------------------------------
# The sizes' own confirmation ratio scales the fitted sigma, as in the
# sizing.

proc fieldsizer::predict_dac {spec sizes runs jobs} {
    set width  [positive "unit_w of the sizes" [dict get $sizes unit_w]]
    set length [positive "unit_l of the sizes" [dict get $sizes unit_l]]
    foreach key {replica_units unit_series} {
        if {![dict exists $sizes $key] || ![regexp {^[1-9][0-9]*$} [dict get $sizes $key]]} {
            fail "$key of the sizes must be a positive integer"
        }
    }
    set replica [dict get $sizes replica_units]
    set series  [dict get $sizes unit_series]
    if {![dict exists $sizes switch_device]} {
        fail "the sizes give no switch_device"
    }
    set switch [lsearch -exact [dict get $spec switch_devices] [dict get $sizes switch_device]]
    if {$switch < 0} {
        fail "switch_device [dict get $sizes switch_device] of the sizes is not one of the specification's switch_devices"
    }
    set ratio 1.0
    if {[dict exists $sizes confirm_ratio]} {
        set ratio [positive "confirm_ratio of the sizes" [dict get $sizes confirm_ratio]]
    }
    if {[catch {width_constants [dict get $spec families] $width} constants]} {
        fail "the unit's width: $constants (key fits)"
    }
    if {$length < [dict get $constants length_min] - 1e-9 || $length > [dict get $constants length_max] + 1e-9} {
        fail [format "the unit's length %g um lies outside the fitted lengths of W = %g um" $length $width]
    }
    set candidate [dict create index 0 w $width l $length series $series \
        area [expr {$series * $width * $length}] constants $constants]
    set run [operating_points $spec [list $candidate] $runs $jobs]
    if {[dict exists $run dropped 0]} {
        fail "the unit cannot be simulated: [join [dict get $run dropped 0] {; }]"
    }
    set split_sigmas {}
    dict for {corner gm_id} [dict get $run points splitter] {
        dict set split_sigmas $corner [split_sigma $spec $gm_id]
    }
    set assessed [lindex [assess $spec [list $candidate] [dict get $run points] $switch] 0]
    set spreads [dict create 0 [margin_spreads $spec $assessed $switch $runs $jobs]]
    set assessed [lindex [assess $spec [list $candidate] [dict get $run points] $switch $spreads] 0]
    set assessed [scaled $assessed [expr {max(1.0, $ratio)}]]
    dict create chosen $assessed replica $replica \
        table [corner_results $spec $assessed $split_sigmas $replica]
}

# ----------------------------------------------------------------------------
# Report and sizes file
# ----------------------------------------------------------------------------

# The margins' columns give each nominal margin, its sigma over mismatch
# and the lesser of the two margins at k sigma below its centre
proc fieldsizer::corner_lines {spec table} {
    set lines [list [format "%-8s %6s %7s %7s %7s %7s %8s %8s %7s %7s %8s %6s %7s %7s" \
        corner gm/Id sigma_% INL_mc DNL_mc image INL_prnt INL_orig Vbc_V src_mV casc_mV \
        src_sd casc_sd low_mV]]
    dict for {corner row} $table {
        lappend lines [format "%-8s %6.3f %7.4f %7.4f %7.4f %7.4f %8.4f %8.4f %7.4f %7.1f %8.1f %6.2f %7.2f %7.1f" \
            $corner [dict get $row mismatch_gm_id] [expr {100 * [dict get $row sigma]}] \
            [dict get $row inl_yield] [dict get $row dnl_yield] [dict get $row image_share] \
            [dict get $row printed] [dict get $row original] [dict get $row cascode_gate] \
            [expr {1e3 * [dict get $row source_margin]}] [expr {1e3 * [dict get $row cascode_margin]}] \
            [expr {1e3 * [dict get $row source_sigma]}] [expr {1e3 * [dict get $row cascode_sigma]}] \
            [expr {1e3 * min([dict get $row source_low], [dict get $row cascode_low])}]]
    }
    return $lines
}

# The switch of each offered device, or why it does not serve
proc fieldsizer::switch_lines {sized} {
    set lines {}
    dict for {device outcome} [dict get $sized switch_outcomes] {
        lappend lines [format "%-28s %s" $device $outcome]
    }
    return $lines
}

# Sigma of one margin at every corner, in V, as a list of corners and values
proc fieldsizer::margin_sigmas {sized margin} {
    set list {}
    dict for {corner row} [dict get $sized table] {
        lappend list $corner [format %.4g [dict get $row ${margin}_sigma]]
    }
    return $list
}

# Every candidate that kept its corners, with its fitted worst sigma
proc fieldsizer::candidate_lines {sized} {
    set lines [list [format "%-14s %8s %-8s %9s %8s" candidate area_um2 worst sigma_% headroom]]
    foreach candidate [dict get $sized assessed] {
        lappend lines [format "%-14s %8.2f %-8s %9.4f %8s" \
            [geometry $candidate] [dict get $candidate area] [dict get $candidate worst] \
            [expr {100 * [dict get $candidate fitted_sigma]}] \
            [expr {[dict get $candidate headroom] ? "kept" : "lost"}]]
    }
    return $lines
}

# One line per confirmation run, in the order run
proc fieldsizer::confirmation_lines {sized} {
    set lines [list [format "%-14s %-8s %6s %9s %9s %7s" unit corner pairs fitted_% confirm_% ratio]]
    dict for {index confirmation} [dict get $sized confirmations] {
        lappend lines [format "%-14s %-8s %6d %9.4f %9.4f %7.4f" \
            [dict get $confirmation geometry] [dict get $confirmation corner] \
            [dict get $confirmation pairs] [expr {100 * [dict get $confirmation fitted]}] \
            [expr {100 * [dict get $confirmation sigma]}] [dict get $confirmation ratio]]
    }
    return $lines
}

proc fieldsizer::sizes_figures {spec sized} {
    set chosen       [dict get $sized chosen]
    set replica      [dict get $sized replica]
    set sigma        [dict get $chosen sigma]
    set confirmation [dict get $sized confirmation]
    set load         [dict get $sized load]
    set units        [units_half $spec]
    set count        [expr {2 ** [dict get $spec bits]}]
    list \
        unit_w          [format %.4g [dict get $chosen w]] \
        unit_l          [format %.4g [dict get $chosen l]] \
        unit_series     [dict get $chosen series] \
        units_a         $units \
        units_b         $units \
        cascode_w       [format %.4g [dict get $spec cascode_w]] \
        cascode_l       [format %.4g [dict get $spec cascode_l]] \
        switch_w        [format %.4g [dict get $spec switch_w]] \
        switch_l        [format %.4g [dict get $spec switch_l]] \
        switch_device   [lindex [dict get $spec switch_devices] [dict get $chosen switch]] \
        splitter_w      [format %.4g [dict get $spec splitter_w]] \
        splitter_l      [format %.4g [dict get $spec splitter_l]] \
        replica_units   $replica \
        output_low      [format %.4g [dict get $spec output_low]] \
        load_ohm        [format %.1f [dict get $load load]] \
        load_high_ohm   [format %.1f [dict get $load high]] \
        load_corner     [dict get $load corner] \
        worst_corner    [dict get $chosen worst] \
        fitted_sigma    [format %.4g [dict get $chosen fitted_sigma]] \
        confirm_sigma   [format %.4g [dict get $confirmation sigma]] \
        confirm_ratio   [format %.4f [dict get $confirmation ratio]] \
        unit_sigma      [format %.4g $sigma] \
        group_sigma     [format %.4g [group_sigma $sigma $replica]] \
        copy_sigma      [format %.4g [expr {$sigma / sqrt($replica)}]] \
        width_error_pct [format %.2f [dict get $spec width_error]] \
        bias_current    [format %.4g [bias_current $spec $replica]] \
        bias_first      [format %.4g [dict get $spec bias_first]] \
        unit_area_um2   [format %.4g [dict get $chosen area]] \
        source_area_um2 [format %.5g [expr {$count * [dict get $chosen area]}]] \
        margin_k        [format %.4f [margin_k $spec]] \
        source_sigma    [list [margin_sigmas $sized source]] \
        cascode_sigma   [list [margin_sigmas $sized cascode]]
}

# The order whose groups the Monte Carlo used
proc fieldsizer::placement_line {spec} {
    set placement [dict get $spec placement]
    set groups [dict get $spec groups]
    set how [expr {[interleaved $placement $groups]
        ? "which interleaves the $groups groups in every run of $groups elements"
        : "which does not interleave the $groups groups"}]
    return "Groups of the Monte Carlo from the placement order [dict get $placement path], $how."
}

proc fieldsizer::sizes_text {spec sized source version} {
    set table [dict get $sized table]
    set load  [dict get $sized load]
    set temperature [dict get $spec load_temperature]
    set lines [list \
        "# [string repeat = 76]" \
        "# sizes.tcl    Device sizes of the synapse DAC" \
        "# [string repeat = 76]" \
        "# Generated by bin/fieldsizer size (fieldsizer/size.tcl) from $source; do not edit." \
        "# Run: $version operating points of [dict get $sized candidates] candidate units at\
[dict size $table] corners, numeric Monte Carlo of [dict get $spec dies] dies, seed [dict get $spec seed]." \
        "# [placement_line $spec]" \
        "# Sizes in um, currents in A, sigmas as fractions. unit_w and unit_l are those of one" \
        "# device, and a unit is unit_series devices in series." \
        "#"]
    foreach line [corner_lines $spec $table] {
        lappend lines "# $line"
    }
    lappend lines "#" [format "# Margins: nominal and over %d halves a deck, seed %s, each held at %.4f sigma\
below its centre, so that %d margins hold in %g %% of dies." [dict get $spec margin_copies] \
        [dict get $spec margin_seed] [margin_k $spec] [margin_count $spec] \
        [expr {100 * [dict get $spec margin_yield]}]] "# Switch devices:"
    foreach line [switch_lines $sized] {
        lappend lines "#   $line"
    }
    lappend lines "#" "# Confirmation runs: $version, [dict get $spec confirm_pairs] pairs,\
seed [dict get $spec confirm_seed], one thread, at the unit's drain voltage and 250 nA mean."
    foreach line [confirmation_lines $sized] {
        lappend lines "#   $line"
    }
    lappend lines "#" [format "# Load: %.6g A at most at full scale, sheet +%g %%, tc1 %g, tc2 %g, tnom %g C." \
        [dict get $spec full_scale_max] [expr {100 * [dict get $spec load_spread]}] \
        [dict get $temperature tc1] [dict get $temperature tc2] [dict get $temperature tnom]]
    set outputs {}
    dict for {corner output} [dict get $load outputs] {
        lappend outputs [format "%s %.4f" $corner $output]
    }
    lappend lines "# Lowest output in V: [join $outputs {, }]."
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
    output_file $path
    parent_check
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
    variable size_lists
    if {![file exists $path]} {
        fail "sizes file $path does not exist; run 'make size'"
    }
    read_spec $path $required [lmap key $size_keys {expr {$key in $required ? [continue] : $key}}] \
        $size_lists "sizes file"
}
