Fit deck that includes a missing file
* ============================================================================
* fit_l1.sp    Broken fit deck, its include does not exist
* ============================================================================

.include no_such_file.spice

r1  a  0  1k
v1  a  0  1

.end
