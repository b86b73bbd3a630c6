# ============================================================================
# runs.tcl    Run folder claim and watch on the starting process
# ============================================================================
# A command that runs ngspice claims its run folder through a lock file that
# names its process, and watches the processes that started it. Both read
# /proc, so they need Linux.

namespace eval fieldsizer {
    # Lock file of the claimed run folder, and the process chain at the start
    variable claimed ""
    variable ancestors ""
    variable watching 0
    variable parent_gone 0

    # Process ids of each running ngspice, by run folder
    variable children

    # Time between two looks at the process chain, in ms
    variable watch_period 500

    # Command names of shells, through which make and users start commands
    variable shells {sh dash bash zsh ksh mksh tcsh csh fish busybox}
}

# ----------------------------------------------------------------------------
# Processes
# ----------------------------------------------------------------------------
# The command name stands in parentheses. The fields after it start with the
# state, so the parent is the second of them, the session the fourth and the
# start time, in clock ticks since boot, the twentieth.

proc fieldsizer::process_stat {process} {
    if {[catch {open /proc/$process/stat} stream]} {
        return ""
    }
    set failed [catch {read $stream} text]
    close $stream
    set close [string last ")" $text]
    if {$failed || $close < 0} {
        return ""
    }
    set open [string first "(" $text]
    set fields [string range $text [expr {$close + 2}] end]
    if {$open < 0 || [llength $fields] < 20} {
        return ""
    }
    dict create name [string range $text [expr {$open + 1}] [expr {$close - 1}]] \
        parent [lindex $fields 1] start [lindex $fields 19]
}

# The parent and, while the parent is a shell, the shells above it and the
# first process that is not one, such as make, as pairs of id and start
# time. A process of the chain that exits hands its children to another
# process, so the chain changes. A shell above make, which may have started
# make in the background and exited since, is not watched.
proc fieldsizer::process_chain {} {
    variable shells
    set own [process_stat [pid]]
    if {$own eq ""} {
        fail "cannot read /proc/[pid]/stat, so the process that started fieldsizer cannot be watched"
    }
    set chain {}
    set process [dict get $own parent]
    while {$process > 1 && [llength $chain] < 16} {
        set stat [process_stat $process]
        if {$stat eq ""} {
            lappend chain [list $process gone]
            break
        }
        lappend chain [list $process [dict get $stat start]]
        if {[dict get $stat name] ni $shells} {
            break
        }
        set process [dict get $stat parent]
    }
    return $chain
}

# ----------------------------------------------------------------------------
# Watch on the starting process
# ----------------------------------------------------------------------------

proc fieldsizer::watch_parent {} {
    variable ancestors
    variable watching
    variable watch_period
    set ancestors [process_chain]
    if {!$watching} {
        set watching 1
        after $watch_period [namespace code watch_tick]
    }
}

proc fieldsizer::parent_left {} {
    variable ancestors
    variable watching
    variable parent_gone
    if {$watching && !$parent_gone && [process_chain] ne $ancestors} {
        set parent_gone 1
        stop_children
    }
    return $parent_gone
}

# Runs from the event loop while ngspice runs. Writing running wakes the
# loop, which then fails.
proc fieldsizer::watch_tick {} {
    variable watch_period
    variable running
    if {[parent_left]} {
        set running $running
        return
    }
    after $watch_period [namespace code watch_tick]
}

proc fieldsizer::parent_check {} {
    if {[parent_left]} {
        fail "the process that started fieldsizer has exited, so its ngspice runs are stopped and nothing is written"
    }
}

proc fieldsizer::stop_children {} {
    variable children
    foreach folder [array names children] {
        catch {exec kill -TERM {*}$children($folder)}
    }
}

# ----------------------------------------------------------------------------
# Run folder claim
# ----------------------------------------------------------------------------
# The lock holds the claiming process's id and start time. A lock whose
# process has exited, or whose id now belongs to a later process, is stale
# and is taken over.

proc fieldsizer::claim_runs {folder} {
    variable claimed
    if {[catch {file mkdir $folder} message]} {
        fail "cannot make the run folder $folder: $message"
    }
    set lock [file join $folder lock]
    set own [process_stat [pid]]
    if {$own eq ""} {
        fail "cannot read /proc/[pid]/stat, so the run folder $folder cannot be claimed"
    }
    # A holder may release the lock between two steps here, so a lock that
    # has gone is tried again instead of being taken as an error
    foreach attempt {1 2 3} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} stream]} {
            puts $stream "[pid] [dict get $own start]"
            close $stream
            set claimed $lock
            return $lock
        }
        set holder [lock_holder $lock]
        if {$holder ne ""} {
            fail "run folder $folder is in use by process $holder; give another -runs or wait for it"
        }
        catch {file delete $lock}
    }
    fail "cannot claim the run folder $folder: $stream"
}

# Process that holds a lock, or an empty string for a stale lock or one
# that has gone
proc fieldsizer::lock_holder {lock} {
    if {[catch {read_text $lock lock} text options]} {
        if {![file exists $lock]} {
            return ""
        }
        return -options $options $text
    }
    if {![regexp {^\s*([0-9]+) ([0-9]+)\s*$} $text -> process start]} {
        fail "lock $lock does not name a process; delete it if no fieldsizer runs in that folder"
    }
    set stat [process_stat $process]
    if {$stat eq "" || [dict get $stat start] ne $start} {
        return ""
    }
    return $process
}

proc fieldsizer::release_runs {} {
    variable claimed
    if {$claimed ne ""} {
        catch {file delete $claimed}
        set claimed ""
    }
}
