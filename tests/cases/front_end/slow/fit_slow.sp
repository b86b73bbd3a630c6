Slow deck that the front end suite stops before its end
* ============================================================================
* fit_slow.sp    Long operating-point loop for the parent watch
* ============================================================================
* About 60 s of single-thread operating points, so that a test can stop its
* fieldsizer while ngspice is busy. Each point's plot is destroyed at once,
* because a kept plot makes every later point slower.

V1 a 0 1
R1 a b 1k
R2 b 0 1k

.control
let count = 0
while count < 300000
  op
  destroy all
  let count = count + 1
end
.endc
.end
