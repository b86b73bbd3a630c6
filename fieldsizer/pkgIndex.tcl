# ============================================================================
# pkgIndex.tcl    Package index of the fieldsizer sizing engine
# ============================================================================

package ifneeded fieldsizer 0.1 [list apply {{folder} {
    source [file join $folder checks.tcl]
    source [file join $folder runs.tcl]
    source [file join $folder rules.tcl]
    source [file join $folder spec.tcl]
    source [file join $folder fit.tcl]
    source [file join $folder predict.tcl]
    source [file join $folder order.tcl]
    source [file join $folder size.tcl]
    source [file join $folder margins.tcl]
    package provide fieldsizer 0.1
}} $dir]
