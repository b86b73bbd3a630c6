Fit deck with an unknown control command
* ============================================================================
* fit_l1.sp    Broken fit deck, ngspice exits 0 but logs an error
* ============================================================================

r1  a  0  1k
v1  a  0  1

.control
op
print all > unit.txt
no_such_command
.endc

.end
