# ============================================================================
# planted.tcl    Minimum NMOS with a metal 1 line on its gate
# ============================================================================
# The device lies in its own cell, as the kit's devices do in a block, and
# the line and its label GATE in the top cell planted. PLANTED_LENGTH sets
# the line's length in um, PLANTED_TIE 1 joins it to the drain, and
# PLANTED_GDS names the GDS written.

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc main {} {
    global env
    set length $env(PLANTED_LENGTH)
    set tie    $env(PLANTED_TIE)
    set gds    $env(PLANTED_GDS)

    # Device of W 0.42 um and L 0.15 um, with its gate contact above and a
    # drain contact that reaches metal 1
    cellname create planted_device
    load planted_device
    rect ndiff  0.00 0.000 0.85 0.420
    rect poly   0.35 -0.13 0.50 0.880
    rect poly   0.29 0.830 0.56 1.100
    rect pc     0.34 0.880 0.51 1.050
    rect locali 0.34 0.800 0.51 1.130
    rect mcon   0.34 0.880 0.51 1.050
    rect ndiffc 0.62 0.125 0.79 0.295
    rect locali 0.62 0.045 0.79 0.375
    rect mcon   0.62 0.125 0.79 0.295

    # Line of 0.23 um width from the gate contact's metal 1 to the right
    cellname create planted
    load planted
    box values 0 0 0 0
    getcell planted_device child 0 0 parent 0 0
    rect metal1 0.31 0.85 [expr {0.31 + $length}] 1.08
    box values 0.36um 0.90um 0.49um 1.03um
    label GATE c metal1
    if {$tie} {
        rect metal1 0.59 0.095 0.82 1.08
    }

    file mkdir [file dirname $gds]
    gds write $gds
}

if {[catch main message]} {
    puts stderr "planted: $message"
    exit 1
}
exit 0
