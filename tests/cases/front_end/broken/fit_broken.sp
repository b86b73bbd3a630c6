Deck that ngspice refuses, for the run folder claim
* ============================================================================
* fit_broken.sp    Deck with an element of no known model
* ============================================================================

X1 a 0 no_such_subcircuit
.control
op
.endc
.end
