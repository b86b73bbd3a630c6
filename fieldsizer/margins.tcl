# ============================================================================
# margins.tcl    Saturation margins of a half cell over mismatch
# ============================================================================
# Margins and their sigmas are in V. A half's two margins are the unit's,
# Vds - Vdsat of its top device, and the cascode's, Vcommon - Vsource -
# Vdsat, where the switch that is on sets the common node.

namespace eval fieldsizer {
    # Kit devices that may serve as the switch
    variable switch_kit {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt}

    # The bias bench's spread rows of each margin: the two halves' own
    # devices, half A and half B
    variable bench_rows {
        source  {bias_margin_source_local_spread  bias_margin_source_a_spread  bias_margin_source_b_spread}
        cascode {bias_margin_cascode_local_spread bias_margin_cascode_a_spread bias_margin_cascode_b_spread}
    }
}

# ----------------------------------------------------------------------------
# Margins of a row
# ----------------------------------------------------------------------------

# Two margins in each half, two halves in each thermometer cell
proc fieldsizer::margin_count {spec} {
    expr {4 * (2 ** [dict get $spec thermometer_bits] - 1)}
}

# The sigmas below its centre at which each margin must still hold, so that
# every margin of a row holds in the share margin_yield of dies
proc fieldsizer::margin_k {spec} {
    set count [margin_count $spec]
    quantile [expr {[dict get $spec margin_yield] ** (1.0 / $count)}]
}

# Mean and sample sigma of a list of numbers
proc fieldsizer::sample_spread {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a spread needs at least two values, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}

# ----------------------------------------------------------------------------
# Spread deck
# ----------------------------------------------------------------------------
# margin_copies halves, each a unit stack of units_half devices in one
# instance with its mult, a cascode and the switch that is on, every device
# drawing its own offset. The unit gates and the cascode gates are held at
# the candidate's nominal VBS and VBC, so that the bias chain's own error
# is left out, and the output at the lowest output.

proc fieldsizer::margin_deck {spec candidate corner point switch} {
    variable device
    set copies [dict get $spec margin_copies]
    set series [dict get $candidate series]
    set lines [deck_header "Margins of [geometry $candidate] um halves with $switch at $corner" \
                   $corner $spec 1]
    lappend lines \
        ".option seed = [dict get $spec margin_seed]" \
        [format "vout  out  0  %.6f" [dict get $spec output_low]] \
        [format "vbs   vbs  0  %.6f" [dict get $point gate]] \
        [format "vbc   vbc  0  %.6f" [dict get $point cascode_gate]] ""

    set lets {}
    for {set i 0} {$i < $copies} {incr i} {
        lappend lines \
            {*}[stack_lines copy$i s$i vbs $candidate [units_half $spec]] \
            "xcas$i     x$i  vbc  s$i  0  $device  w=[dict get $spec cascode_w]  l=[dict get $spec cascode_l]" \
            "xswitch$i  out  vdd  x$i  0  $switch  w=[dict get $spec switch_w]  l=[dict get $spec switch_l]"
        set below [expr {$series == 1 ? "0" : "v(ncopy${i}_[expr {$series - 1}])"}]
        lappend lets \
            "let source$i = v(s$i) - $below - @m.xcopy${i}_$series.m$device\[vdsat\]" \
            "let cascode$i = v(x$i) - v(s$i) - @m.xcas$i.m$device\[vdsat\]"
    }
    lappend lines "" ".control" "set numdgt = 8" "op" {*}$lets "print all > margins.txt" \
        ".endc" "" ".end"
    join $lines \n
}

# Mean and sigma of both margins over the copies of one run
proc fieldsizer::margin_result {spec path} {
    set values [read_values $path]
    set copies [dict get $spec margin_copies]
    set result [dict create copies $copies]
    foreach margin {source cascode} {
        set list {}
        for {set i 0} {$i < $copies} {incr i} {
            if {![dict exists $values $margin$i]} {
                fail "$path has no $margin$i, so it holds fewer than $copies halves"
            }
            lappend list [dict get $values $margin$i]
        }
        if {[dict exists $values $margin$copies]} {
            fail "$path holds more than $copies halves"
        }
        lassign [sample_spread $list] mean sigma
        dict set result ${margin}_mean  $mean
        dict set result ${margin}_sigma $sigma
    }
    return $result
}

# Spread of both margins at every corner, for one unit and switch
proc fieldsizer::margin_spreads {spec candidate switch runs jobs} {
    set index [dict get $candidate index]
    set device [lindex [dict get $spec switch_devices] $switch]
    set decks {}
    foreach corner [dict keys [dict get $spec corner_table]] {
        lappend decks [write_deck [file join $runs decks] margins_${index}_s${switch}_$corner \
            [margin_deck $spec $candidate $corner [dict get $candidate points $corner] $device]]
    }
    set folders [run_decks $decks [file join $runs margins] $jobs]

    set spreads {}
    foreach corner [dict keys [dict get $spec corner_table]] folder $folders {
        dict set spreads $corner [margin_result $spec [file join $folder margins.txt]]
    }
    return $spreads
}

# The larger sigma of each margin at each corner
proc fieldsizer::largest_spreads {prior spreads} {
    dict for {corner spread} $spreads {
        foreach key {source_sigma cascode_sigma} {
            set sigma [dict get $spread $key]
            if {![dict exists $prior $corner $key] || $sigma > [dict get $prior $corner $key]} {
                dict set prior $corner $key $sigma
            }
        }
    }
    return $prior
}

# ----------------------------------------------------------------------------
# Check at one corner
# ----------------------------------------------------------------------------
# Each margin is taken at the lesser of its nominal value and its mean over
# mismatch, less k sigma. spread holds the sigmas and, where a spread deck
# of the candidate ran, the means.

proc fieldsizer::margin_check {spec point switch spread k} {
    set low {}
    set nominal [dict create \
        source  [dict get $point source_margin] \
        cascode [lindex [dict get $point cascode_margins] $switch]]
    if {[dict get $nominal cascode] eq ""} {
        fail "the operating point gives no cascode margin for switch $switch"
    }
    set result {}
    foreach margin {source cascode} {
        set centre [dict get $nominal $margin]
        if {[dict exists $spread ${margin}_mean]} {
            set centre [expr {min($centre, [dict get $spread ${margin}_mean])}]
        }
        set sigma 0.0
        if {[dict exists $spread ${margin}_sigma]} {
            set sigma [not_negative "$margin margin sigma" [dict get $spread ${margin}_sigma]]
        }
        dict set result ${margin}_nominal [dict get $nominal $margin]
        dict set result ${margin}_sigma   $sigma
        dict set result ${margin}_low     [expr {$centre - $k * $sigma}]
    }
    set binding [expr {[dict get $result source_low] <= [dict get $result cascode_low] ? "source" : "cascode"}]
    dict set result binding $binding
    dict set result holds [expr {[dict get $result ${binding}_low] >= [dict get $spec margin]}]
    dict set result measured [dict exists $spread source_mean]
    return $result
}

# ----------------------------------------------------------------------------
# Sizing against the bias bench
# ----------------------------------------------------------------------------
# The bench's spread rows give sigmas in mV over the sign-off samples, in
# the table that signoff writes for datasheets, one line a row and corner. The
# sizing's decks hold VBS and VBC ideal, so their sigma is compared with the
# spread of the difference of the two halves over sqrt(2), from which the
# bias lines cancel; each half's own spread, which adds theirs, is printed
# beside it.

# The value of a row at a corner in the sign-off table, whose where field
# reads the corner, followed for a sampled row by its statistic
proc fieldsizer::bench_figure {table row corner} {
    set found ""
    foreach entry $table {
        if {[dict get $entry row] ne $row || [lindex [split [dict get $entry where] ,] 0] ne $corner} {
            continue
        }
        if {$found ne ""} {
            fail "the sign-off table gives $row at $corner twice"
        }
        set found $entry
    }
    if {$found eq ""} {
        fail "the sign-off table has no $row at $corner"
    }
    positive "$row at $corner in the sign-off table" [dict get $found value]
}

# The rows of spec/values.csv that signoff writes beside its report
proc fieldsizer::read_bench_table {path} {
    package require csv
    set lines [split [string trimright [read_text $path "sign-off table"] \n] \n]
    set header {row where value unit netlist}
    if {[csv::split [lindex $lines 0]] ne $header} {
        fail "the sign-off table $path does not start with the columns [join $header ,]"
    }
    set table {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $header]} {
            fail "the sign-off table $path line $number is not [llength $header] columns: $line"
        }
        set entry {}
        foreach key $header field $fields {
            dict set entry $key $field
        }
        dict set entry value [number "$path line $number" [dict get $entry value]]
        lappend table $entry
    }
    if {[llength $table] == 0} {
        fail "the sign-off table $path holds no row"
    }
    return $table
}

proc fieldsizer::margin_agreement {spec sizes table corners} {
    variable bench_rows
    set limit [dict get $spec margin_agreement]
    set rows {}
    foreach margin {source cascode} {
        set sigmas [dict get $sizes ${margin}_sigma]
        if {[catch {dict size $sigmas}]} {
            fail "${margin}_sigma of the sizes is not a list of corners and sigmas"
        }
        foreach corner $corners {
            if {![dict exists $sigmas $corner]} {
                fail "${margin}_sigma of the sizes gives no sigma at $corner"
            }
            set sized [positive "${margin}_sigma at $corner" [dict get $sigmas $corner]]
            lassign [lmap row [dict get $bench_rows $margin] {
                expr {1e-3 * [bench_figure $table $row $corner]}
            }] local half_a half_b
            set ratio [expr {$sized / $local}]
            lappend rows [dict create margin $margin corner $corner sized $sized local $local \
                half_a $half_a half_b $half_b ratio $ratio agrees [expr {abs($ratio - 1.0) <= $limit}]]
        }
    }
    return $rows
}

proc fieldsizer::agreement_lines {rows limit} {
    set lines [list [format "%-8s %-8s %8s %8s %7s %9s %9s  %s" \
        margin corner sized_mV local_mV ratio half_A_mV half_B_mV verdict]]
    foreach row $rows {
        lappend lines [format "%-8s %-8s %8.2f %8.2f %7.3f %9.2f %9.2f  %s" \
            [dict get $row margin] [dict get $row corner] [expr {1e3 * [dict get $row sized]}] \
            [expr {1e3 * [dict get $row local]}] [dict get $row ratio] \
            [expr {1e3 * [dict get $row half_a]}] [expr {1e3 * [dict get $row half_b]}] \
            [expr {[dict get $row agrees] ? "agrees" : [format "outside %g %%" [expr {100 * $limit}]]}]]
    }
    return $lines
}
