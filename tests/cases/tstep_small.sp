tstep_small: a transient that ngspice aborts
* ----------------------------------------------------------------
* tstep_small.sp: a transient ngspice aborts
* ----------------------------------------------------------------
* After 0.5 ns the B source pushes v(out) to the other side of 0.5 V at every
* step, so no solution exists and the step collapses; ngspice still writes a
* well-formed raw file that ends at 0.5 ns, not 2 ns.
V1 in 0 PULSE(0 1 0 10p 10p 1n 2n)
R1 in out 1k
B1 out 0 I = time > 0.5n ? (v(out) > 0.5 ? 10m : -10m) : 0
.tran 1p 2n
.end
