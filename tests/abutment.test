# ============================================================================
# abutment.test    Neighbour pairs of the row, side by side
# ============================================================================

package require tcltest 2.5
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set deck    [file join $env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
set runs    [file join $root build tests abutment]
set sizes   [file join $root design synapse_dac sizes.tcl]
file delete -force $runs
file mkdir $runs

source [file join $root tests magic.tcl]
source [file join $root design synapse_dac latch.tcl]
source [file join $root layout draw.tcl]
set auto_path [linsert $auto_path 0 $root]
package require fieldsizer

# ----------------------------------------------------------------------------
# Blocks and rail plan
# ----------------------------------------------------------------------------

set blocks [file join $runs blocks]
foreach cell {dac_cell lsb_cell bias_local bias_global load} {
    set result [generate blocks $cell $sizes]
    if {[dict get $result code] != 0 || ![dict get $result gds]} {
        error "$cell was not drawn: [dict get $result output]"
    }
}
set plan [draw::rail_plan [fieldsizer::read_sizes $sizes {unit_l unit_series switch_w switch_l}]]
set rail_nets [lsort -unique [lmap {name rail} [dict get $plan rails] {dict get $rail net}]]

# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------

# Each pair of neighbours that the row holds, in both orders, with the gap
# of each run: 0 for the pair as the row places it, 0.01 um for the pair
# pushed that much closer
set pairs {
    dac_cell     dac_cell
    dac_cell     dac_cell_end
    dac_cell_end dac_cell
    dac_cell     lsb_cell
    lsb_cell     dac_cell
    dac_cell     bias_local
    bias_local   dac_cell
    dac_cell     bias_global
    bias_global  dac_cell
    bias_global  load
    load         bias_global
    dac_cell     load
    load         dac_cell
}
set gaps {abut 0 closer 0.01}

# Shell lines of one case: KLayout places the pair and runs the kit's deck
# on it, and Magic extracts the pair with its blocks as subcells, so that
# each block's ports name the nets that they meet, and runs its full rules.
# Magic extracts first, because after it has loaded the full rules it finds
# no res_high_po device in the load.
proc case_script {case left right gap {flip none}} {
    global root runs blocks deck magicrc
    set folder [file join $runs $case]
    file mkdir $folder
    set stream [open [file join $folder check.tcl] w]
    puts $stream [join [list \
        "gds flatglob sky130_fd_pr__*" \
        "gds read pair.gds" \
        "load pair" \
        "extract path ." \
        "extract all" \
        "ext2spice hierarchy on" \
        "ext2spice -o pair.spice" \
        "drc style drc(full)" \
        "select top cell" \
        "drc check" \
        "drc catchup" \
        {set errors [drc listall why]} \
        {set count 0} \
        {foreach {why boxes} $errors {incr count [llength $boxes]}} \
        {puts "abutted: $count [lsort -unique [dict keys $errors]]"} \
        "quit -noprompt"] \n]
    close $stream
    set lines [list \
        "cd '$folder' || exit 1" \
        "klayout -b -r '[file join $root tests pair.py]' -rd left='[file join $blocks $left.gds]' -rd right='[file join $blocks $right.gds]' -rd gap=$gap -rd flip=$flip -rd out=pair.gds > pair.log 2>&1 || exit 1" \
        "klayout -b -r '$deck' -rd input=pair.gds -rd report=pair.lyrdb -rd top_cell=pair -rd topcell=pair -rd thr=1 -rd threads=1 -rd feol=1 -rd beol=1 -rd offgrid=1 > deck.log 2>&1" \
        "magic -dnull -noconsole -rcfile '$magicrc' check.tcl < /dev/null > magic.log 2>&1"]
    set path [file join $folder run.sh]
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    return $path
}

# Every case at once, four at a time. A case that stops early leaves its
# report or netlist unwritten, which fails its tests.
proc run_cases {} {
    global pairs gaps runs
    need klayout
    need magic
    set scripts {}
    foreach {left right} $pairs {
        dict for {kind gap} $gaps {
            lappend scripts [case_script $kind-$left-$right $left $right $gap]
        }
    }
    foreach flip {left right} {
        lappend scripts [case_script mirror-$flip dac_cell dac_cell 0 $flip]
    }
    set list [file join $runs cases.txt]
    set stream [open $list w]
    puts $stream [join $scripts \n]
    close $stream
    catch {exec sh -c "xargs -P 4 -n 1 sh < '$list'" 2>@1}
}

# Items of the kit's deck in a case's report, and their rules. A report
# that the deck did not finish fails.
proc deck_items {case} {
    set path [file join $::runs $case pair.lyrdb]
    if {![file exists $path]} {
        error "the kit's deck wrote no report for $case"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {![string match "*</report-database>*" $text]} {
        error "the kit's deck left an unfinished report for $case"
    }
    set rules {}
    set count 0
    foreach {- rule} [regexp -all -inline {<item>.*?<category>'?([^<']*?)'?</category>} $text] {
        incr count
        lappend rules $rule
    }
    if {$count != [regexp -all {<item>} $text]} {
        error "an item of the report for $case has no rule"
    }
    list $count [lsort -unique $rules]
}

# Magic's error boxes in a case, and their rules
proc magic_items {case} {
    set path [file join $::runs $case magic.log]
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {![regexp -line {^abutted: (\d+) ?(.*)$} $text -> count rules]} {
        error "Magic printed no result for $case"
    }
    list $count $rules
}

# Ports of each block instance of a case's extracted pair, as a dict of
# port and node, the left block first
proc pair_nodes {case left right} {
    set path [file join $::runs $case pair.spice]
    if {![file exists $path]} {
        error "Magic wrote no netlist for $case"
    }
    set stream [open $path]
    set text [string map [list "\n+" " "] [read $stream]]
    close $stream

    set ports {}
    set instances {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] in [list $left $right]} {
            dict set ports [lindex $words 1] [lrange $words 2 end]
        } elseif {[string match X* [lindex $words 0]] && [lindex $words end] in [list $left $right]} {
            lappend instances [lindex $words 0] [lindex $words end] [lrange $words 1 end-1]
        }
    }
    if {[llength $instances] != 6} {
        error "the netlist of $case holds [expr {[llength $instances] / 3}] block instances, not 2"
    }

    # The left block is the instance of the lesser x offset in the pair's
    # extraction; Magic numbers two instances of one cell in no set order
    set path [file join $::runs $case pair.ext]
    if {![file exists $path]} {
        error "Magic wrote no extraction of $case"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set offsets {}
    foreach {- name x} [regexp -all -inline -line {^use \S+ (\S+) \S+ \S+ (-?\d+) } $text] {
        dict set offsets X$name $x
    }
    set placed {}
    foreach {name cell nodes} $instances {
        if {![dict exists $offsets $name]} {
            error "the extraction of $case does not place $name"
        }
        lappend placed [list [dict get $offsets $name] $name $cell $nodes]
    }
    set placed [lsort -integer -index 0 $placed]
    if {[lindex $placed 0 2] ne $left || [lindex $placed 1 2] ne $right} {
        error "the blocks of $case lie in the other order"
    }
    set result {}
    foreach entry $placed {
        lassign $entry - name cell nodes
        set names [dict get $ports $cell]
        if {[llength $names] != [llength $nodes]} {
            error "instance $name of $case has [llength $nodes] nodes for [llength $names] ports"
        }
        set map {}
        foreach port $names node $nodes {
            dict set map $port $node
        }
        lappend result $map
    }
    return $result
}

# Rails of the row that the pair joins, those kept apart, and every other
# meeting of two nets, from the nodes of both blocks
proc seam_nets {left_nodes right_nodes nets} {
    set joined {}
    set apart {}
    set shorted {}
    foreach net $nets {
        set in_left  [dict exists $left_nodes $net]
        set in_right [dict exists $right_nodes $net]
        if {$in_left && $in_right} {
            if {[dict get $left_nodes $net] eq [dict get $right_nodes $net]} {
                lappend joined $net
            } else {
                lappend apart $net
            }
        } elseif {$in_left || $in_right} {
            set nodes  [expr {$in_left ? $left_nodes : $right_nodes}]
            set others [expr {$in_left ? $right_nodes : $left_nodes}]
            if {[dict get $nodes $net] in [dict values $others]} {
                lappend shorted $net
            } else {
                lappend apart $net
            }
        }
    }

    # Within a block, two ports on one node
    foreach {side nodes} [list left $left_nodes right $right_nodes] {
        set seen {}
        dict for {port node} $nodes {
            if {[dict exists $seen $node]} {
                lappend shorted "$side:[dict get $seen $node]=$port"
            }
            dict set seen $node $port
        }
    }
    list $joined $apart $shorted
}

# Result of one pair as placed: the counts of both decks' errors and the
# nets at its seam
proc abutted_pair {left right} {
    set case abut-$left-$right
    set nodes [pair_nodes $case $left $right]
    list [lindex [deck_items $case] 0] [lindex [magic_items $case] 0] \
         {*}[seam_nets {*}$nodes $::rail_nets]
}

# Rules that break when the pair is 0.01 um closer, from both decks
proc closer_rules {left right} {
    set case closer-$left-$right
    lsort -unique [concat [lindex [deck_items $case] 1] [lindex [magic_items $case] 1]]
}

# ----------------------------------------------------------------------------
# Rails of each block
# ----------------------------------------------------------------------------

# Deviations of a block from the rail plan: each rail that it carries must
# cover both sides of the block at its height and width exactly, each rail
# in short must stop rail_end_gap from its right side, and a rail that the
# block leaves out must not reach its sides
proc rail_deviations {cell carried {short {}}} {
    global plan blocks
    set end $::draw::rail_end_gap
    set probes {}
    dict for {name rail} [dict get $plan rails] {
        set y     [dict get $rail y]
        set half  [expr {[dict get $rail width] / 2.0}]
        set right [expr {$name in $short ? "\$W - $end" : "\$W"}]
        set inside [list [expr {$y - $half + 0.005}] [expr {$y + $half - 0.005}]]
        set above  [list [expr {$y + $half + 0.002}] [expr {$y + $half + 0.007}]]
        set below  [list [expr {$y - $half - 0.007}] [expr {$y - $half - 0.002}]]
        if {$name in $carried} {
            foreach {where x0 x1} [list left 0 0.005 right "$right - 0.005" $right] {
                lappend probes $name $where-inside 1 $x0 $x1 {*}$inside
                lappend probes $name $where-above  0 $x0 $x1 {*}$above
                lappend probes $name $where-below  0 $x0 $x1 {*}$below
            }
            if {$name in $short} {
                lappend probes $name end 0 "$right + 0.001" "\$W" {*}$inside
            }
        } else {
            lappend probes $name left 0 0 0.005 {*}$inside
            lappend probes $name right 0 "\$W - 0.005" "\$W" {*}$inside
        }
    }

    set lines [list "gds readonly true" "gds read [file join $blocks $cell.gds]" "load $cell" \
                    "units microns" "select top cell" \
                    {set W [string trimright [lindex [box values] 2] um]}]
    foreach {name where want x0 x1 y0 y1} $probes {
        lappend lines "box values \[expr {$x0}\]um ${y0}um \[expr {$x1}\]um ${y1}um" \
                      "select clear" "select area metal3" \
                      "puts \"probe: $name $where $want \[expr {{metal3} in \[lindex \[what -list\] 0\]}\]\""
    }
    set output [magic_script rails-$cell rails $lines]

    set deviations {}
    set seen 0
    foreach {- name where want have} [regexp -all -inline -line {^probe: (\S+) (\S+) (\d) (\d)$} $output] {
        incr seen
        if {$want != $have} {
            lappend deviations "$name $where"
        }
    }
    if {$seen != [llength $probes] / 7} {
        error "Magic answered $seen of [expr {[llength $probes] / 7}] probes of $cell"
    }
    lsort -unique $deviations
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

run_cases

set all_rails  {CLK OUTN OUTP VBC VBS VDDA VDDD VSS}
set row_rails  {CLK OUTN OUTP VDDA VDDD VSS}
set group_ends {VBC VBS}

tcltest::test rails-cell {dac_cell carries every rail of the plan from side to side} -body {
    rail_deviations dac_cell [dict keys [dict get $plan rails]]
} -result {}

tcltest::test rails-cell-end {the group-end cell stops VBS and VBC 0.3 um short of its right side} -body {
    rail_deviations dac_cell_end [dict keys [dict get $plan rails]] {VBS VBC}
} -result {}

tcltest::test rails-lsb {lsb_cell carries every rail of the plan from side to side} -body {
    rail_deviations lsb_cell [dict keys [dict get $plan rails]]
} -result {}

tcltest::test rails-local {bias_local carries every rail of the plan from side to side} -body {
    rail_deviations bias_local [dict keys [dict get $plan rails]]
} -result {}

tcltest::test rails-global {bias_global carries every rail but VBS and VBC} -body {
    rail_deviations bias_global [draw::row_rails $plan]
} -result {}

tcltest::test rails-load {load carries every rail but VBS and VBC} -body {
    rail_deviations load [draw::row_rails $plan]
} -result {}

# Pairs as placed: no error in either deck, each rail joined, VBS and VBC
# apart where groups meet, and no other net joined to another
foreach {left right joined apart} [list \
        dac_cell     dac_cell     $all_rails {} \
        dac_cell     dac_cell_end $all_rails {} \
        dac_cell_end dac_cell     $row_rails $group_ends \
        dac_cell     lsb_cell     $all_rails {} \
        lsb_cell     dac_cell     $all_rails {} \
        dac_cell     bias_local   $all_rails {} \
        bias_local   dac_cell     $all_rails {} \
        dac_cell     bias_global  $row_rails $group_ends \
        bias_global  dac_cell     $row_rails $group_ends \
        bias_global  load         $row_rails {} \
        load         bias_global  $row_rails {} \
        dac_cell     load         $row_rails $group_ends \
        load         dac_cell     $row_rails $group_ends] {
    tcltest::test abut-$left-$right "$left left of $right: clean, rails joined, group lines kept to their group" -body {
        abutted_pair $left $right
    } -result [list 0 0 $joined $apart {}]
}

# Pairs 0.01 um closer break a rule of one deck
foreach {left right} {
        dac_cell     dac_cell
        dac_cell     dac_cell_end
        dac_cell_end dac_cell
        dac_cell     lsb_cell
        lsb_cell     dac_cell
        dac_cell     bias_local
        bias_local   dac_cell
        dac_cell     bias_global
        bias_global  dac_cell} {
    tcltest::test closer-$left-$right "$left and $right 0.01 um closer break a rule" -body {
        expr {[llength [closer_rules $left $right]] > 0}
    } -result 1
}

# dac_cell beside its own mirror image, the seams that a mirrored group-end
# cell would make: its right sides meet, or its left sides
foreach {flip seam} {right "right sides" left "left sides"} {
    tcltest::test mirror-$flip "dac_cell and its mirror image, $seam together, break a rule" -body {
        set case mirror-$flip
        lsort -unique [concat [lindex [deck_items $case] 1] [lindex [magic_items $case] 1]]
    } -match glob -result {?*}
}

# Listed misses: the load keeps its taps and VSS columns 0.4 um inside its
# sides, so next to it a neighbour may come closer without a violation
foreach {left right} {
        bias_global  load
        load         bias_global
        dac_cell     load
        load         dac_cell} {
    tcltest::test closer-$left-$right "listed miss: $left and $right 0.01 um closer still pass both decks" -body {
        closer_rules $left $right
    } -result {}
}

# ----------------------------------------------------------------------------
# The suite's own parts
# ----------------------------------------------------------------------------

tcltest::test seam-joined-apart {nodes of both blocks sort into joined, apart and shorted} -body {
    seam_nets {OUTP a VBS b VSS s} {OUTP a VBS c VSS s} {OUTP VBS VSS}
} -result {{OUTP VSS} VBS {}}

tcltest::test seam-one-side {a group line of one block only is apart unless it meets a net of the other} -body {
    list [seam_nets {VBS b VSS s} {VSS s} {VBS VSS}] [seam_nets {VBS s2 VSS s} {VSS s VDDA s2} {VBS VSS VDDA}]
} -result {{VSS VBS {}} {VSS {} {VBS VDDA}}}

tcltest::test seam-within {two ports of one block on one node are a short, in either block} -body {
    list [lindex [seam_nets {OUTP a OUTN a} {OUTP a OUTN b} {OUTP OUTN}] 2] \
         [lindex [seam_nets {OUTP a OUTN b} {OUTP a OUTN a} {OUTP OUTN}] 2]
} -result {left:OUTP=OUTN right:OUTP=OUTN}

tcltest::test deck-missing {a case without a report of the kit's deck fails} -body {
    file mkdir [file join $runs empty]
    list [catch {deck_items empty} message] $message
} -result {1 {the kit's deck wrote no report for empty}}

tcltest::test deck-unfinished {a report cut short fails} -body {
    set folder [file join $runs cut]
    file mkdir $folder
    set stream [open [file join $folder pair.lyrdb] w]
    puts $stream "<?xml version=\"1.0\"?>\n<report-database>\n <items>"
    close $stream
    list [catch {deck_items cut} message] $message
} -result {1 {the kit's deck left an unfinished report for cut}}

tcltest::test magic-garbled {a Magic log without its result line fails} -body {
    set folder [file join $runs garbled]
    file mkdir $folder
    set stream [open [file join $folder magic.log] w]
    puts $stream "abutted: many"
    close $stream
    list [catch {magic_items garbled} message] $message
} -result {1 {Magic printed no result for garbled}}

# A made-up extraction of two blocks, each given as its cell, instance name,
# x offset and nodes
proc made_pair {case blocks} {
    set folder [file join $::runs $case]
    file mkdir $folder
    set spice ".subckt cell A B\n.ends\n.subckt other A B\n.ends\n.subckt pair\n"
    set ext "tech sky130A\n"
    foreach {cell name x nodes} $blocks {
        append spice "X$name $nodes $cell\n"
        append ext "use $cell $name 1 0 $x 0 1 0\n"
    }
    append spice ".ends\n"
    foreach {file text} [list pair.spice $spice pair.ext $ext] {
        set stream [open [file join $folder $file] w]
        puts -nonewline $stream $text
        close $stream
    }
}

tcltest::test nodes-same-cell {of two instances of one cell, the one of lesser x is the left block} -body {
    made_pair same {cell cell_0 2548 {n1 n2} cell cell_1 0 {n3 n2}}
    pair_nodes same cell cell
} -result {{A n3 B n2} {A n1 B n2}}

tcltest::test nodes-other-order {blocks that lie in the other order fail} -body {
    made_pair swapped {cell cell_0 2548 {n1 n2} other other_0 0 {n3 n2}}
    list [catch {pair_nodes swapped cell other} message] $message
} -result {1 {the blocks of swapped lie in the other order}}

tcltest::test netlist-missing {a case without an extracted netlist fails} -body {
    list [catch {pair_nodes empty dac_cell dac_cell} message] $message
} -result {1 {Magic wrote no netlist for empty}}

tcltest::cleanupTests
