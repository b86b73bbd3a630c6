# ============================================================================
# magic.tcl    Helpers of the layout generators' test suites
# ============================================================================
# Sourced by a suite that has set root, magicrc and runs.

# GDS variable of each generator
set gds_variables {
    dac_cell    DAC_GDS
    lsb_cell    LSB_GDS
    bias_local  BIAS_LOCAL_GDS
    bias_global BIAS_GLOBAL_GDS
    load        LOAD_GDS
}
unset -nocomplain env(DAC_SIZES)
foreach name [dict values $gds_variables] {
    unset -nocomplain env($name)
}

# A tool that a test needs; a missing one fails the test instead of
# skipping it
proc need {tool} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on the PATH"
    }
}

# Run a generator on a sizes file in the case's folder; return its exit
# status, its output and whether it left a GDS
proc generate {case cell sizes} {
    global env root magicrc runs gds_variables
    need magic

    set folder [file join $runs $case]
    file mkdir $folder
    set gds [file join $folder $cell.gds]
    set variable [dict get $gds_variables $cell]
    set env(DAC_SIZES) $sizes
    set env($variable) $gds
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc \
            [file join $root layout $cell.tcl] < /dev/null 2>@1
    } output options]
    unset env(DAC_SIZES) env($variable)

    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            return -code error "magic did not run: $output"
        }
        set code [lindex $error 2]
    }
    return [dict create code $code output $output gds [file exists $gds]]
}

# A copy of a sizes file with one text replaced, in the case's folder
proc variant {case sizes old new} {
    set stream [open $sizes]
    set text [read $stream]
    close $stream
    set changed [string map [list $old $new] $text]
    if {$changed eq $text} {
        error "variant $case changes nothing"
    }
    set folder [file join $::runs $case]
    file mkdir $folder
    set path [file join $folder sizes.tcl]
    set stream [open $path w]
    puts -nonewline $stream $changed
    close $stream
    return $path
}

# A generator's refusal: an exit status, no GDS and a message naming the key
proc refused {result cell key} {
    expr {[dict get $result code] != 0 && ![dict get $result gds]
          && [string match "*$cell:*$key*" [dict get $result output]]}
}

# Run a Magic script of lines in a case's folder and return its output
proc magic_script {case name lines} {
    global magicrc runs
    need magic
    set folder [file join $runs $case]
    file mkdir $folder
    set stream [open [file join $folder $name.tcl] w]
    puts $stream [join [concat $lines [list "quit -noprompt"]] \n]
    close $stream
    exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' $name.tcl < /dev/null 2>&1"
}

# A case's cell extracted flat; returns the netlist's text
proc extracted {case cell} {
    magic_script $case extract_$cell [list \
        "gds read $cell.gds" \
        "load $cell" \
        "select top cell" \
        "flatten ${cell}_flat" \
        "load ${cell}_flat" \
        "extract path ." \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice -o ${cell}_flat.spice"]
    set stream [open [file join $::runs $case ${cell}_flat.spice]]
    set text [read $stream]
    close $stream
    return $text
}

# The count of each model of a case's cell and the count of each device
# length, both sorted
proc devices {case cell} {
    set counts {}
    set lengths {}
    foreach line [split [extracted $case $cell] \n] {
        if {[regexp {^X\S+ \S+ \S+ \S+ \S+ (sky130_fd_pr__\S+) .* l=(\S+)} $line -> model l]} {
            dict incr counts $model
            dict incr lengths $l
        }
    }
    list [lsort -stride 2 $counts] [lsort -stride 2 -real $lengths]
}

# Cells side by side, each at the left side given, checked by Magic's full
# rules; returns the number of error boxes and their rules
proc abutted {case placements} {
    set lines {}
    foreach cell [lsort -unique [dict values $placements]] {
        lappend lines "gds read $cell.gds"
    }
    lappend lines "cellname create row" "load row"
    foreach {x cell} $placements {
        lappend lines "box values 0 0 0 0" "getcell $cell child ll parent ${x}um 0um"
    }
    lappend lines \
        "drc style drc(full)" \
        "select top cell" \
        "drc check" \
        "drc catchup" \
        {set errors [drc listall why]} \
        {set count 0} \
        {foreach {why boxes} $errors {incr count [llength $boxes]}} \
        {puts "abutted: $count [lsort -unique [dict keys $errors]]"}
    set output [magic_script $case abut $lines]
    if {![regexp -line {^abutted: (\d+) (.*)$} $output -> count rules]} {
        error "the abutment check printed no result: $output"
    }
    list $count $rules
}
