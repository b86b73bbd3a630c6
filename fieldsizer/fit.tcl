# ============================================================================
# fit.tcl    Mismatch constants fitted from pair Monte Carlo runs
# ============================================================================
# Units follow the area rule: A_VT in mV.um and A_beta in %.um, both pair
# constants, areas in um2 and gm/Id in 1/V. A spread is sigma(dI/I) of a
# pair as a fraction.

namespace eval fieldsizer {
    # Operating points of one run, in the order the deck solves them
    variable run_points {unit_low unit unit_high strong_low strong strong_high}

    # Roles of the decks, from the first word of their names
    variable deck_roles {fit unseen outside}

    # Largest error of a geometry's predicted spread
    variable unseen_limit 0.20

    # Lines of an ngspice log that void a run
    variable log_errors {(?i)^\s*(error|fatal)|aborted|no such command|undefined parameter|could not find|cannot open|timestep too small}
}

# ----------------------------------------------------------------------------
# Run output
# ----------------------------------------------------------------------------
# Every non-blank line of a file that 'print all' wrote must read
# 'name = number'. A line of any other form means a broken run.

proc fieldsizer::read_values {path} {
    set lines [split [read_text $path "run output"] \n]

    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            fail "$path line $number is not 'name = number': $line"
        }
        if {[dict exists $values $name]} {
            fail "$path gives $name twice"
        }
        dict set values $name [number "$path line $number" $value]
    }
    if {[dict size $values] == 0} {
        fail "run output $path is empty"
    }
    return $values
}

# Gate voltage and the drain currents of every pair at one operating point
proc fieldsizer::read_point {path} {
    set values [read_values $path]
    if {![dict exists $values g]} {
        fail "$path has no gate voltage g"
    }

    set pairs {}
    dict for {name value} $values {
        if {[regexp {^v\.(.+)\.(vone|vtwo)#branch$} $name -> pair side]} {
            if {$value <= 0} {
                fail "$path gives pair $pair a drain current of $value, not a positive one"
            }
            dict set pairs $pair $side $value
        }
    }
    dict for {pair sides} $pairs {
        if {[dict size $sides] != 2} {
            fail "$path gives only one device of pair $pair"
        }
    }
    if {[dict size $pairs] < 2} {
        fail "$path holds [dict size $pairs] pairs, too few for a spread"
    }
    dict create gate [dict get $values g] pairs $pairs
}

# ----------------------------------------------------------------------------
# Spread and gm/Id
# ----------------------------------------------------------------------------
# The spread is the sample standard deviation of 2(I1 - I2)/(I1 + I2).

proc fieldsizer::pair_spread {pairs} {
    set count [dict size $pairs]
    if {$count < 2} {
        fail "a spread needs at least two pairs, not $count"
    }
    set sum 0.0
    set squares 0.0
    dict for {pair sides} $pairs {
        set one [dict get $sides vone]
        set two [dict get $sides vtwo]
        set ratio [expr {2.0 * ($one - $two) / ($one + $two)}]
        set sum [expr {$sum + $ratio}]
        set squares [expr {$squares + $ratio ** 2}]
    }
    set mean [expr {$sum / $count}]
    result "pair spread" {sqrt(max(0.0, ($squares - $count * $mean ** 2) / ($count - 1)))}
}

proc fieldsizer::mean_current {pairs} {
    set sum 0.0
    dict for {pair sides} $pairs {
        set sum [expr {$sum + [dict get $sides vone] + [dict get $sides vtwo]}]
    }
    result "mean drain current" {$sum / (2.0 * [dict size $pairs])}
}

# gm/Id of the bank's mean current, by a central difference
proc fieldsizer::gm_over_id {low middle high} {
    set step [expr {[dict get $high gate] - [dict get $low gate]}]
    if {[dict get $low gate] >= [dict get $middle gate] || [dict get $middle gate] >= [dict get $high gate]} {
        fail "gate voltages [dict get $low gate], [dict get $middle gate], [dict get $high gate] are not in rising order"
    }
    set rise [expr {[mean_current [dict get $high pairs]] - [mean_current [dict get $low pairs]]}]
    result "gm/Id" {$rise / ($step * [mean_current [dict get $middle pairs]])}
}

# ----------------------------------------------------------------------------
# One run folder
# ----------------------------------------------------------------------------
# Result: w, l, area, pairs, and for each of unit and strong the gate voltage,
# gm_id and spread.

proc fieldsizer::read_run {folder} {
    variable run_points
    set geometry [read_values [file join $folder geometry.txt]]
    foreach key {w_pair l_pair} {
        if {![dict exists $geometry $key]} {
            fail "$folder/geometry.txt has no $key"
        }
    }
    set w [positive "$folder width" [dict get $geometry w_pair]]
    set l [positive "$folder length" [dict get $geometry l_pair]]

    foreach point $run_points {
        set data($point) [read_point [file join $folder $point.txt]]
    }
    set names [lsort [dict keys [dict get $data(unit) pairs]]]
    foreach point $run_points {
        if {[lsort [dict keys [dict get $data($point) pairs]]] ne $names} {
            fail "$folder/$point.txt does not hold the same pairs as unit.txt"
        }
    }

    set run [dict create w $w l $l area [expr {$w * $l}] pairs [llength $names]]
    foreach overdrive {unit strong} {
        dict set run $overdrive [dict create \
            gate   [dict get $data($overdrive) gate] \
            gm_id  [gm_over_id $data(${overdrive}_low) $data($overdrive) $data(${overdrive}_high)] \
            spread [pair_spread [dict get $data($overdrive) pairs]]]
    }
    return $run
}

# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------
# sigma(dI/I)^2 W L = A_beta^2 + (gm/Id)^2 A_VT^2 is linear in the squared
# constants. A sample variance of n pairs has a relative error of
# sqrt(2/(n-1)) about its true value, so each sample is weighted by the
# inverse square of its fitted value, in two passes. A_beta^2 below zero is
# set to zero and A_VT fitted alone, because the kit draws no current-factor
# offset and noise alone can push the free term negative.

proc fieldsizer::fit_mismatch {samples} {
    if {[llength $samples] < 2} {
        fail "the fit needs at least two samples, not [llength $samples]"
    }
    set points {}
    foreach sample $samples {
        if {[llength $sample] != 3} {
            fail "a fit sample is area, gm/Id and spread, not '$sample'"
        }
        lassign $sample area gm_id spread
        set area   [positive "sample area" $area]
        set gm_id  [positive "sample gm/Id" $gm_id]
        set spread [positive "sample spread" $spread]
        lappend points [list [expr {$gm_id ** 2}] [expr {$spread ** 2 * $area}]]
    }

    set fitted {}
    foreach point $points {
        lappend fitted [lindex $point 1]
    }
    foreach pass {1 2} {
        lassign {0.0 0.0 0.0 0.0 0.0} s sx sy sxx sxy
        foreach point $points value $fitted {
            lassign $point x y
            set weight [expr {1.0 / $value ** 2}]
            set s   [expr {$s + $weight}]
            set sx  [expr {$sx + $weight * $x}]
            set sy  [expr {$sy + $weight * $y}]
            set sxx [expr {$sxx + $weight * $x * $x}]
            set sxy [expr {$sxy + $weight * $x * $y}]
        }
        set determinant [expr {$s * $sxx - $sx ** 2}]
        if {$determinant <= 1e-9 * $s * $sxx} {
            fail "the samples' gm/Id values do not separate the threshold and current-factor terms"
        }
        set slope [expr {($s * $sxy - $sx * $sy) / $determinant}]
        set free  [expr {($sy - $slope * $sx) / $s}]
        set clamped 0
        if {$free < 0} {
            set slope [expr {$sxy / $sxx}]
            set free 0.0
            set clamped 1
        }
        set fitted {}
        foreach point $points {
            lappend fitted [expr {max($free + $slope * [lindex $point 0], 1e-300)}]
        }
    }

    dict create \
        avt     [result "A_VT" {1e3 * sqrt($slope)}] \
        abeta   [expr {1e2 * sqrt($free)}] \
        clamped $clamped
}

# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

proc fieldsizer::predicted_spread {avt abeta gm_id area} {
    set avt   [positive "A_VT" $avt]
    set abeta [not_negative "A_beta" $abeta]
    set gm_id [positive "gm/Id" $gm_id]
    set area  [positive "area" $area]
    result "predicted spread" {sqrt(($abeta / 1e2) ** 2 + ($gm_id * $avt / 1e3) ** 2) / sqrt($area)}
}

# The entry of greatest magnitude from a dict of signed errors
proc fieldsizer::worst_error {errors} {
    if {[dict size $errors] == 0} {
        fail "there is no prediction error to judge"
    }
    set worst {}
    dict for {name value} $errors {
        if {$worst eq "" || abs($value) > abs([lindex $worst 1])} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Running the decks
# ----------------------------------------------------------------------------
# Each deck runs in its own folder under runs, one ngspice thread each, at
# most jobs at a time. Every run is waited for before a failure is raised.

proc fieldsizer::ngspice {} {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        fail "ngspice is not on the PATH, so no deck can run"
    }
    return $ngspice
}

proc fieldsizer::ngspice_version {} {
    set ngspice [ngspice]
    if {[catch {exec {*}$ngspice -v} text] || ![regexp {ngspice-(\S+)} $text -> version]} {
        fail "cannot read the version of ngspice"
    }
    return ngspice-$version
}

proc fieldsizer::run_decks {decks runs jobs} {
    set outcomes [run_decks_outcomes $decks $runs $jobs]
    set folders [dict keys $outcomes]
    foreach folder $folders {
        set message [dict get $outcomes $folder]
        if {$message ne ""} {
            fail $message
        }
    }
    return $folders
}

# Runs every deck and returns each folder with its failure, or an empty
# string for a run that passed
proc fieldsizer::run_decks_outcomes {decks runs jobs} {
    variable running
    variable outcomes
    set jobs [jobs $jobs]
    set ngspice [ngspice]

    set queue {}
    set folders {}
    foreach deck $decks {
        if {![file readable $deck]} {
            fail "cannot read deck $deck"
        }
        set folder [file normalize [file join $runs [file rootname [file tail $deck]]]]
        if {[catch {
            file delete -force $folder
            file mkdir $folder
            set stream [open [file join $folder .spiceinit] w]
            puts $stream "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
            close $stream
        } message]} {
            fail "cannot make the run folder $folder: $message"
        }
        lappend queue [list $ngspice [file normalize $deck] $folder]
        lappend folders $folder
    }

    set running 0
    set outcomes {}
    while {[llength $queue] > 0 || $running > 0} {
        parent_check
        while {[llength $queue] > 0 && $running < $jobs} {
            launch {*}[lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        if {$running > 0} {
            vwait [namespace current]::running
        }
    }

    set result {}
    foreach folder $folders {
        dict set result $folder [dict get $outcomes $folder]
    }
    return $result
}

proc fieldsizer::launch {ngspice deck folder} {
    variable running
    variable outcomes
    variable logs
    variable children
    set here [pwd]
    cd $folder
    set code [catch {open |[list {*}$ngspice -b $deck 2>@1] r} stream]
    cd $here
    if {$code} {
        dict set outcomes $folder "ngspice did not start on [file tail $deck]: $stream"
        return
    }
    incr running
    set children($folder) [pid $stream]
    set logs($folder) ""
    fconfigure $stream -blocking 0
    fileevent $stream readable [list [namespace current]::collect $stream $deck $folder]
}

proc fieldsizer::collect {stream deck folder} {
    variable running
    variable outcomes
    variable logs
    variable log_errors
    variable children
    append logs($folder) [read $stream]
    if {![eof $stream]} {
        return
    }
    fconfigure $stream -blocking 1
    set failed [catch {close $stream} message]
    unset children($folder)

    set log [open [file join $folder run.log] w]
    puts -nonewline $log $logs($folder)
    close $log

    set outcome ""
    if {$failed} {
        set outcome "ngspice failed on [file tail $deck], see $folder/run.log"
    } else {
        foreach line [split $logs($folder) \n] {
            if {[regexp $log_errors $line]} {
                set outcome "ngspice reported an error on [file tail $deck]: [string trim $line]"
                break
            }
        }
    }
    unset logs($folder)
    dict set outcomes $folder $outcome
    incr running -1
}

# ----------------------------------------------------------------------------
# Whole fit
# ----------------------------------------------------------------------------
# The decks in a folder are named ROLE_GEOMETRY.sp. The fit decks share one
# width, and each unseen deck lies in that family. An unseen deck outside
# the limit fails the fit, and an outside deck is only reported.

proc fieldsizer::deck_role {deck} {
    variable deck_roles
    set role [lindex [split [file tail $deck] _] 0]
    if {$role ni $deck_roles || ![string match *_*.sp [file tail $deck]]} {
        fail "deck [file tail $deck] is not named ROLE_GEOMETRY.sp with a role of [join $deck_roles {, }]"
    }
    return $role
}

proc fieldsizer::fit_runs {runs} {
    variable unseen_limit
    set samples {}
    set widths {}
    set lengths {}
    foreach name [lsort [dict keys $runs]] {
        set run [dict get $runs $name]
        if {[dict get $run role] ne "fit"} {
            continue
        }
        lappend widths [dict get $run w]
        lappend lengths [dict get $run l]
        foreach overdrive {unit strong} {
            lappend samples [list [dict get $run area] \
                [dict get $run $overdrive gm_id] [dict get $run $overdrive spread]]
        }
    }
    if {[llength $widths] == 0} {
        fail "there is no fit deck"
    }
    if {[llength [lsort -unique -real $widths]] != 1} {
        fail "the fit decks do not share one width: [lsort -unique -real $widths]"
    }
    set family [lindex $widths 0]
    set constants [fit_mismatch $samples]
    dict set constants width $family
    dict set constants length_min [tcl::mathfunc::min {*}$lengths]
    dict set constants length_max [tcl::mathfunc::max {*}$lengths]

    set unseen {}
    set outside {}
    foreach name [lsort [dict keys $runs]] {
        set run [dict get $runs $name]
        set role [dict get $run role]
        if {$role eq "unseen" && [dict get $run w] != $family} {
            fail "unseen deck $name has W = [dict get $run w] um, outside the family of W = $family um"
        }
        foreach overdrive {unit strong} {
            set predicted [predicted_spread [dict get $constants avt] [dict get $constants abeta] \
                [dict get $run $overdrive gm_id] [dict get $run area]]
            dict set runs $name $overdrive predicted $predicted
            set error [expr {$predicted / [dict get $run $overdrive spread] - 1.0}]
            dict set runs $name $overdrive error $error
            if {$role eq "unseen"} {
                dict set unseen "$name $overdrive" $error
            } elseif {$role eq "outside"} {
                dict set outside "$name $overdrive" $error
            }
        }
    }
    if {[dict size $unseen] == 0} {
        fail "there is no unseen deck to test the fit on"
    }
    set worst [worst_error $unseen]
    dict set constants unseen $worst
    if {abs([lindex $worst 1]) > $unseen_limit} {
        fail [format "the fit misses unseen geometry %s by %+.1f %%, beyond %.0f %%" \
            [lindex $worst 0] [expr {100 * [lindex $worst 1]}] [expr {100 * $unseen_limit}]]
    }
    dict set constants outside [expr {[dict size $outside] ? [worst_error $outside] : ""}]
    dict set constants runs $runs
    return $constants
}

# Decks of a folder, which must exist and hold at least one
proc fieldsizer::folder_decks {folder} {
    if {![file exists $folder]} {
        fail "deck folder $folder does not exist"
    }
    if {![file isdirectory $folder]} {
        fail "deck folder $folder is a file, not a folder"
    }
    set decks [lsort [glob -nocomplain -directory $folder *.sp]]
    if {[llength $decks] == 0} {
        fail "there is no deck in $folder"
    }
    return $decks
}

proc fieldsizer::fit_decks {folder runs jobs} {
    set decks [folder_decks $folder]
    foreach deck $decks {
        set role([file tail $deck]) [deck_role $deck]
    }
    set version [ngspice_version]
    set folders [run_decks $decks $runs $jobs]

    set results {}
    foreach deck $decks folder $folders {
        set run [read_run $folder]
        dict set run role $role([file tail $deck])
        dict set results [file rootname [file tail $deck]] $run
    }
    set constants [fit_runs $results]
    dict set constants ngspice $version
    dict set constants decks [lmap deck $decks {file tail $deck}]
    return $constants
}

# Run names in the order fit, unseen, outside, each by rising area
proc fieldsizer::run_names {runs} {
    variable deck_roles
    set keys {}
    dict for {name run} $runs {
        lappend keys [list [lsearch $deck_roles [dict get $run role]] [dict get $run area] $name]
    }
    lmap key [lsort -index 0 -integer [lsort -index 1 -real $keys]] {lindex $key 2}
}

# One table line per run and overdrive, with a heading
proc fieldsizer::run_table {runs} {
    set lines [list [format "%-14s %-8s %6s %6s %-7s %7s %9s %9s %8s" \
        deck role W_um L_um point gm/Id sigma_% predict_% error_%]]
    foreach name [run_names $runs] {
        set run [dict get $runs $name]
        foreach overdrive {unit strong} {
            lappend lines [format "%-14s %-8s %6.4g %6.4g %-7s %7.4f %9.4f %9.4f %+8.2f" \
                $name [dict get $run role] [dict get $run w] [dict get $run l] $overdrive \
                [dict get $run $overdrive gm_id] \
                [expr {100 * [dict get $run $overdrive spread]}] \
                [expr {100 * [dict get $run $overdrive predicted]}] \
                [expr {100 * [dict get $run $overdrive error]}]]
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Constants file
# ----------------------------------------------------------------------------
# The file is a dict of one-word values with comments, as a specification
# file, so read_spec reads it back.

proc fieldsizer::constants_text {constants source} {
    set runs  [dict get $constants runs]
    set pairs [lsort -unique [lmap name [dict keys $runs] {dict get $runs $name pairs}]]
    set lines [list \
        "# [string repeat = 76]" \
        "# mismatch.tcl    Fitted mismatch constants of nfet_01v8" \
        "# [string repeat = 76]" \
        "# Generated by bin/fieldsizer fit (fieldsizer/fit.tcl); do not edit." \
        "# Run: the decks [join [dict get $constants decks] {, }] in the folder $source," \
        "# [dict get $constants ngspice], tt at 27 C, [join $pairs { and }] pairs a deck, seeds as in each deck." \
        "#"]
    foreach line [run_table $runs] {
        lappend lines "# $line"
    }
    set outside [dict get $constants outside]
    if {$outside ne ""} {
        lappend lines "#" [format "# Worst error outside the family: %s, %+.2f %%." \
            [lindex $outside 0] [expr {100 * [lindex $outside 1]}]]
    }
    lappend lines "" \
        [format "%-22s %.5g" avt_mv_um [dict get $constants avt]] \
        [format "%-22s %.5g" abeta_pct_um [dict get $constants abeta]] \
        [format "%-22s %.5g" family_width_um [dict get $constants width]] \
        [format "%-22s %.5g" family_length_min_um [dict get $constants length_min]] \
        [format "%-22s %.5g" family_length_max_um [dict get $constants length_max]]
    join $lines \n
}

proc fieldsizer::write_constants {path constants source} {
    output_file $path
    parent_check
    set text [constants_text $constants $source]
    set partial $path.partial
    if {[catch {open $partial w} stream]} {
        fail "cannot write $path"
    }
    puts $stream $text
    close $stream
    file rename -force $partial $path
}

proc fieldsizer::read_constants {path} {
    if {![file exists $path]} {
        fail "fit file $path does not exist; run 'make fit'"
    }
    set keys {avt_mv_um abeta_pct_um family_width_um family_length_min_um family_length_max_um}
    set spec [read_spec $path $keys {} {} "fit file"]
    dict create \
        avt        [positive "A_VT of $path" [dict get $spec avt_mv_um]] \
        abeta      [not_negative "A_beta of $path" [dict get $spec abeta_pct_um]] \
        width      [positive "family width of $path" [dict get $spec family_width_um]] \
        length_min [positive "family least length of $path" [dict get $spec family_length_min_um]] \
        length_max [positive "family greatest length of $path" [dict get $spec family_length_max_um]]
}

# ----------------------------------------------------------------------------
# Constants between fitted widths
# ----------------------------------------------------------------------------
# The kit scales a device's threshold offset by a factor linear in 1/W, so
# A_VT and A_beta are interpolated linearly in 1/W between the two nearest
# fitted widths. A width outside the fitted ones is refused. The lengths are
# those that both neighbours fitted.

proc fieldsizer::width_constants {families width} {
    set width [positive "width" $width]
    if {[llength $families] == 0} {
        fail "there is no fitted width family"
    }
    set sorted [lsort -real -index 1 [lmap family $families {list $family [dict get $family width]}]]
    foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
        if {[lindex $low 1] == [lindex $high 1]} {
            fail "two families are fitted at W = [lindex $low 1] um"
        }
    }
    set least    [lindex $sorted 0 1]
    set greatest [lindex $sorted end 1]
    if {$width < $least * (1 - 1e-9) || $width > $greatest * (1 + 1e-9)} {
        fail [format "width %g um lies outside the fitted widths, %g to %g um" $width $least $greatest]
    }
    foreach item $sorted {
        lassign $item family fitted
        if {abs($fitted - $width) <= 1e-9 * $width} {
            return [dict create avt [dict get $family avt] abeta [dict get $family abeta] \
                length_min [dict get $family length_min] length_max [dict get $family length_max] \
                widths [list $fitted]]
        }
    }
    foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
        lassign $low narrow narrow_width
        lassign $high wide wide_width
        if {$width > $narrow_width && $width < $wide_width} {
            break
        }
    }
    set t [expr {(1.0 / $width - 1.0 / $wide_width) / (1.0 / $narrow_width - 1.0 / $wide_width)}]
    set constants [dict create widths [list $narrow_width $wide_width]]
    foreach key {avt abeta} {
        dict set constants $key [expr {[dict get $wide $key] + $t * ([dict get $narrow $key] - [dict get $wide $key])}]
    }
    dict set constants length_min [expr {max([dict get $narrow length_min], [dict get $wide length_min])}]
    dict set constants length_max [expr {min([dict get $narrow length_max], [dict get $wide length_max])}]
    if {[dict get $constants length_min] > [dict get $constants length_max]} {
        fail "the families of W = $narrow_width and $wide_width um fit no common length"
    }
    return $constants
}

# ----------------------------------------------------------------------------
# Width check
# ----------------------------------------------------------------------------
# Decks at widths that no family fits are predicted from the constants
# interpolated between the two fitted widths around them, and must meet the
# unseen deck's limit. A deck at a fitted width or outside the fitted widths
# or lengths would not test the interpolation, so it fails the check.

proc fieldsizer::width_check {runs families} {
    variable unseen_limit
    if {[dict size $runs] == 0} {
        fail "there is no width check deck"
    }
    set errors {}
    foreach name [lsort [dict keys $runs]] {
        set run [dict get $runs $name]
        set w [dict get $run w]
        set l [dict get $run l]
        set constants [width_constants $families $w]
        if {[llength [dict get $constants widths]] != 2} {
            fail "deck $name has W = $w um, a fitted width, so it does not test the interpolation"
        }
        if {$l < [dict get $constants length_min] || $l > [dict get $constants length_max]} {
            fail "deck $name has L = $l um, outside the lengths\
                [dict get $constants length_min] to [dict get $constants length_max] um\
                that W = [join [dict get $constants widths] { and }] um fit"
        }
        dict set runs $name widths [dict get $constants widths]
        dict set runs $name avt [dict get $constants avt]
        dict set runs $name abeta [dict get $constants abeta]

        foreach overdrive {unit strong} {
            set predicted [predicted_spread [dict get $constants avt] [dict get $constants abeta] \
                [dict get $run $overdrive gm_id] [dict get $run area]]
            set error [expr {$predicted / [dict get $run $overdrive spread] - 1.0}]
            dict set runs $name $overdrive predicted $predicted
            dict set runs $name $overdrive error $error
            dict set errors "$name $overdrive" $error
        }
    }

    set worst [worst_error $errors]
    if {abs([lindex $worst 1]) > $unseen_limit} {
        fail [format "the width model misses %s by %+.1f %%, beyond %.0f %%" \
            [lindex $worst 0] [expr {100 * [lindex $worst 1]}] [expr {100 * $unseen_limit}]]
    }
    dict create runs $runs worst $worst
}

proc fieldsizer::width_decks {fits folder runs jobs} {
    if {[llength $fits] == 0} {
        fail "there is no fit file to predict from"
    }
    set families {}
    foreach file $fits {
        lappend families [read_constants $file]
    }
    set decks [folder_decks $folder]
    set version [ngspice_version]
    set folders [run_decks $decks $runs $jobs]

    set results {}
    foreach deck $decks folder $folders {
        dict set results [file rootname [file tail $deck]] [read_run $folder]
    }
    set check [width_check $results $families]
    dict set check ngspice $version
    dict set check decks [lmap deck $decks {file tail $deck}]
    dict set check fits $fits
    return $check
}

# One table line per deck and overdrive, by rising width, with a heading
proc fieldsizer::width_table {runs} {
    set lines [list [format "%-12s %6s %6s %-7s %7s %7s %7s %9s %9s %8s  %s" \
        deck W_um L_um point gm/Id avt abeta sigma_% predict_% error_% fits_W_um]]
    set keys [lmap name [dict keys $runs] {list [dict get $runs $name w] [dict get $runs $name l] $name}]
    foreach key [lsort -real -index 0 [lsort -real -index 1 $keys]] {
        set name [lindex $key 2]
        set run [dict get $runs $name]
        foreach overdrive {unit strong} {
            lappend lines [format "%-12s %6.4g %6.4g %-7s %7.4f %7.4f %7.4f %9.4f %9.4f %+8.2f  %s" \
                $name [dict get $run w] [dict get $run l] $overdrive \
                [dict get $run $overdrive gm_id] [dict get $run avt] [dict get $run abeta] \
                [expr {100 * [dict get $run $overdrive spread]}] \
                [expr {100 * [dict get $run $overdrive predicted]}] \
                [expr {100 * [dict get $run $overdrive error]}] \
                [join [lmap width [dict get $run widths] {format %.4g $width}] ,]]
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Width check file
# ----------------------------------------------------------------------------
# A dict of one-word values with comments, so read_spec reads it back

proc fieldsizer::width_text {check source} {
    variable unseen_limit
    set runs  [dict get $check runs]
    set pairs [lsort -unique [lmap name [dict keys $runs] {dict get $runs $name pairs}]]
    lassign [dict get $check worst] place error
    set lines [list \
        "# [string repeat = 76]" \
        "# widths.tcl    Mismatch constants checked at widths no family fits" \
        "# [string repeat = 76]" \
        "# Generated by bin/fieldsizer widths (fieldsizer/fit.tcl); do not edit." \
        "# Run: the decks [join [dict get $check decks] {, }] in the folder $source," \
        "# predicted from [join [dict get $check fits] {, }]," \
        "# [dict get $check ngspice], tt at 27 C, [join $pairs { and }] pairs a deck, seeds as in each deck." \
        "# A_VT (avt, mV.um) and A_beta (abeta, %.um) are interpolated linearly in 1/W" \
        "# between the fitted widths of the last column." \
        "#"]
    foreach line [width_table $runs] {
        lappend lines "# $line"
    }
    lappend lines "" \
        [format "%-22s %.2f" width_error_pct [expr {100 * $error}]] \
        [format "%-22s %s" width_error_deck [lindex $place 0]] \
        [format "%-22s %s" width_error_point [lindex $place 1]] \
        [format "%-22s %.0f" width_limit_pct [expr {100 * $unseen_limit}]] \
        [format "%-22s %d" width_decks [dict size $runs]]
    join $lines \n
}
