#!/usr/bin/env tclsh
# ============================================================================
# row_bench.tcl    Deck and figures of the row bench
# ============================================================================

proc fail {message} {
    puts stderr "row_bench: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path} stream]} {
        fail "cannot read $path"
    }
    set text [read $stream]
    close $stream
    return $text
}

proc write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# Net of a piece of an extracted net, which Magic names NET__suffix
proc base {node} {
    regsub {__.*$} [string tolower $node] {} node
    return $node
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Ports of synapse_dac and its transistors as {drain gate source}, from a
# netlist whose lines may continue with +
proc read_row {path} {
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports ""
    set inside 0
    set devices {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt" && [string tolower [lindex $fields 1]] eq "synapse_dac"} {
            set ports [lrange $fields 2 end]
            set inside 1
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $head] && [llength $fields] >= 6
                  && [string match -nocase *fet* [lindex $fields 5]]} {
            lappend devices [string tolower [lrange $fields 1 3]]
        }
    }
    if {$ports eq ""} {
        fail "$path holds no subcircuit synapse_dac"
    }
    list $ports $devices
}

# Pieces of VSS under the unit sources whose drains are the nets given:
# each stack is followed down through the devices gated by a VBS line
proc source_pieces {devices drains} {
    set reached {}
    set frontier [lmap node $drains {base $node}]
    set seen $frontier
    for {set depth 0} {$depth < 4 && [llength $frontier]} {incr depth} {
        set next {}
        foreach device $devices {
            lassign $device drain gate source
            if {![regexp {^vbs[0-9]+$} [base $gate]]} {
                continue
            }
            foreach {here there} [list $drain $source $source $drain] {
                if {[base $here] ni $frontier} {
                    continue
                }
                if {[base $there] eq "vss"} {
                    dict set reached $there 1
                } elseif {[base $there] ni $seen} {
                    lappend seen [base $there]
                    lappend next [base $there]
                }
            }
        }
        set frontier $next
    }
    dict keys $reached
}

# Pieces of OUTP at the drains of the switches on the common nodes given
proc output_pieces {devices commons} {
    set reached {}
    foreach device $devices {
        lassign $device drain gate source
        foreach {here there} [list $drain $source $source $drain] {
            if {[base $here] in $commons && [base $there] eq "outp"} {
                dict set reached $there 1
            }
        }
    }
    dict keys $reached
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Code 1023 with the latches open, IREF from an ideal 1 uA, and both
# outputs held at output_low of the sizes, so that the full scale is the
# difference of the two holding currents whatever the loads carry
proc deck {netlist header deck_path probes_path} {
    lassign [read_row $netlist] ports devices

    set nodes {}
    foreach port $ports {
        switch -regexp -- $port {
            {^OUTP$}            {lappend nodes outp}
            {^OUTN$}            {lappend nodes outn}
            {^(TA|TB|LA|LB)\[} {lappend nodes high}
            {^CLK$}             {lappend nodes clk}
            {^IREF$}            {lappend nodes iref}
            {^VDDA$}            {lappend nodes vdda}
            {^VDDD$}            {lappend nodes vddd}
            {^VSS$}             {lappend nodes vss}
            default             {fail "synapse_dac has a port '$port' that the bench does not drive"}
        }
    }

    # Blocks by the prefix of their inner nets
    set blocks {}
    foreach device $devices {
        foreach node $device {
            if {[regexp {^x(slot[0-9]+|local[0-9]+)_} [base $node] -> block]} {
                dict set blocks $block 1
            }
        }
    }
    set probes {}
    foreach block [lsort [dict keys $blocks]] {
        set drains {}
        set commons {}
        set group ""
        foreach device $devices {
            foreach node $device {
                set net [base $node]
                if {[regexp "^x${block}_s(a|b)?\[0-9\]?\$" $net]} {
                    lappend drains $net
                }
                if {[regexp "^x${block}_x(a|b)\[0-9\]?\$" $net]} {
                    lappend commons $net
                }
            }
            if {[regexp "^x${block}_s" [base [lindex $device 0]][base [lindex $device 2]]]
                    && [regexp {^vbs([0-9]+)$} [base [lindex $device 1]] -> g]} {
                set group $g
            }
        }
        if {$group eq ""} {
            continue
        }
        set vss [source_pieces $devices [lsort -unique $drains]]
        set out [output_pieces $devices [lsort -unique $commons]]
        if {[llength $vss]} {
            dict set probes $block [dict create group $group vss $vss outp $out]
        }
    }

    # Only the probed nodes are saved, since a plot of every node of the
    # extracted row makes each lookup slow
    set saved {i(voutp) i(voutn) i(vdda) v(outp)}
    dict for {block probe} $probes {
        foreach kind {vss outp} {
            foreach node [dict get $probe $kind] {
                lappend saved v(xdut.$node)
            }
        }
    }

    set lines [list \
        "* synapse_dac at code 1023, outputs held at output_low" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "vdda  vdda  0  {vdd}" \
        "vddd  vddd  0  {vdd}" \
        "vclk  clk   0  {vdd}" \
        "vhigh high  0  {vdd}" \
        "vss   vss   0  0" \
        "iref  vdda  iref  1u" \
        "voutp outp  0  {output_low}" \
        "voutn outn  0  {output_low}" \
        "xdut  [join $nodes] synapse_dac" \
        ".control" \
        "save [join $saved]" \
        "op" \
        "let ifs = (i(voutn) - i(voutp)) * 1e6" \
        "let idda = -i(vdda) * 1e6" \
        "let outp_port = v(outp)" \
        "echo \"probe ifs \$&ifs\"" \
        "echo \"probe idda \$&idda\"" \
        "echo \"probe outp_port \$&outp_port\""]
    set index 0
    dict for {block probe} $probes {
        foreach kind {vss outp} {
            foreach node [dict get $probe $kind] {
                incr index
                lappend lines "let p$index = v(xdut.$node)" "echo \"probe $block $kind \$&p$index\""
            }
        }
    }
    lappend lines "rusage all" "quit" ".endc" ".end"
    write_file $deck_path "[join $lines \n]\n"
    write_file $probes_path "[list $probes]\n"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Last value of a rusage line
proc usage {text name} {
    set value ""
    foreach line [split $text \n] {
        if {[string first "$name = " [string trim $line]] == 0} {
            set value [lindex [split [string trim $line] =] 1]
            regexp {[-+0-9.eE]+} $value value
        }
    }
    if {![string is double -strict $value] || $value < 0} {
        fail "no number for '$name' in the log"
    }
    return $value
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc figures {log_path probes_path} {
    set text   [read_file $log_path]
    set probes [lindex [read_file $probes_path] 0]
    set out    {}

    set values {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "probe"} {
            continue
        }
        set value [lindex $fields end]
        if {![string is double -strict $value]} {
            fail "unparsed probe line '$line'"
        }
        dict lappend values [lrange $fields 1 end-1] $value
    }
    foreach name {ifs idda outp_port} {
        if {![dict exists $values $name]} {
            fail "the log gives no $name"
        }
    }
    lappend out [format "ifs_ua = %.4f" [dict get $values ifs]]
    lappend out [format "idda_ua = %.3f" [dict get $values idda]]

    # Drops, against the VSS port and the OUTP port
    if {[dict size $probes]} {
        set cells {}
        set locals {}
        set outp_far 0.0
        dict for {block probe} $probes {
            foreach kind {vss outp} {
                set wanted [llength [dict get $probe $kind]]
                set found [expr {[dict exists $values [list $block $kind]] ? [llength [dict get $values [list $block $kind]]] : 0}]
                if {$found != $wanted} {
                    fail "the log gives $found of the $wanted $kind probes of $block"
                }
            }
            set vss [expr {1e3 * [mean [dict get $values [list $block vss]]]}]
            set g [dict get $probe group]
            if {[string match local* $block]} {
                dict set locals $g $vss
            } else {
                dict lappend cells $g $vss
            }
            foreach value [expr {[dict exists $values [list $block outp]] ? [dict get $values [list $block outp]] : {}}] {
                set outp_far [expr {max($outp_far, 1e3 * ([dict get $values outp_port] - $value))}]
            }
        }
        set span 0.0
        foreach g [lsort -integer [dict keys $locals]] {
            if {![dict exists $cells $g]} {
                fail "group $g has a local block but no cell in the probes"
            }
            set local [dict get $locals $g]
            set far [tcl::mathfunc::max {*}[dict get $cells $g]]
            foreach cell [dict get $cells $g] {
                set span [expr {max($span, abs($cell - $local))}]
            }
            lappend out [format "vss_local%d_mv = %.4f" $g $local]
            lappend out [format "vss_far%d_mv = %.4f" $g $far]
        }
        lappend out [format "vss_span_mv = %.4f" $span]
        lappend out [format "outp_drop_mv = %.4f" $outp_far]
    }

    # Cost of the run
    lappend out [format "load_s = %.3f" [usage $text "Netlist loading time"]]
    lappend out [format "expand_s = %.3f" [expr {[usage $text "Subckt and Param expansion time"] + [usage $text "Netlist parsing time"]}]]
    lappend out [format "iterations = %d" [expr {int([usage $text "Total iterations"])}]]
    lappend out [format "newton_s = %.3f" [expr {[usage $text "Matrix load time"] + [usage $text "Matrix factor time"] + [usage $text "Matrix solve time"]}]]
    lappend out [format "reorder_s = %.3f" [usage $text "Matrix reorder time"]]
    lappend out [format "op_s = %.3f" [usage $text "Total analysis time (seconds)"]]
    lappend out [format "memory_mb = %.1f" [usage $text "Maximum ngspice program size"]]

    puts [join $out \n]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

switch -- [lindex $argv 0] {
    deck {
        if {[llength $argv] != 5} {
            fail "usage: row_bench.tcl deck NETLIST HEADER DECK PROBES"
        }
        deck {*}[lrange $argv 1 end]
    }
    figures {
        if {[llength $argv] != 3} {
            fail "usage: row_bench.tcl figures LOG PROBES"
        }
        figures {*}[lrange $argv 1 end]
    }
    default {
        fail "usage: row_bench.tcl deck|figures ..."
    }
}
