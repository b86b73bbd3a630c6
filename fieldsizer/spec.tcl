# ============================================================================
# spec.tcl    Reader of specification files
# ============================================================================
# A specification file is a Tcl dict of single-word values, apart from the
# keys named in lists, which may hold a list. Lines that start with '#' are
# comments. Fit files, sizes, order files and the width check share the
# form, and each message names the kind of file.

proc fieldsizer::read_spec {path required {optional {}} {lists {}} {kind specification}} {
    set text [read_text $path $kind]

    set body {}
    foreach line [split $text \n] {
        if {![string match #* [string trim $line]]} {
            append body $line \n
        }
    }
    if {[catch {dict size $body}] || [llength $body] == 0} {
        fail "$kind $path is not a dict of names and values"
    }

    set spec {}
    foreach {key value} $body {
        if {$key ni $required && $key ni $optional} {
            fail "$kind $path has an unknown key '$key'"
        }
        if {[dict exists $spec $key]} {
            fail "$kind $path gives '$key' twice"
        }
        if {$key ni $lists && [llength $value] != 1} {
            fail "$kind $path gives '$key' a value that is not one word"
        }
        dict set spec $key $value
    }
    foreach key $required {
        if {![dict exists $spec $key]} {
            fail "$kind $path has no '$key'"
        }
    }
    return $spec
}
