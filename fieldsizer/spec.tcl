# ============================================================================
# spec.tcl    Reader of specification files
# ============================================================================
# A specification file is a Tcl dict of single-word values, apart from the
# keys named in lists, which may hold a list. Lines that start with '#' are
# comments.

proc fieldsizer::read_spec {path required {optional {}} {lists {}}} {
    if {[catch {open $path} stream]} {
        fail "cannot read specification $path"
    }
    set text [read $stream]
    close $stream

    set body {}
    foreach line [split $text \n] {
        if {![string match #* [string trim $line]]} {
            append body $line \n
        }
    }
    if {[catch {dict size $body}] || [llength $body] == 0} {
        fail "specification $path is not a dict of names and values"
    }

    set spec {}
    foreach {key value} $body {
        if {$key ni $required && $key ni $optional} {
            fail "specification $path has an unknown key '$key'"
        }
        if {[dict exists $spec $key]} {
            fail "specification $path gives '$key' twice"
        }
        if {$key ni $lists && [llength $value] != 1} {
            fail "specification $path gives '$key' a value that is not one word"
        }
        dict set spec $key $value
    }
    foreach key $required {
        if {![dict exists $spec $key]} {
            fail "specification $path has no '$key'"
        }
    }
    return $spec
}
