* Measurement-library test input: a transient that ngspice aborts with "Timestep too small".
* After 0.5 ns the B source draws 10 mA from out while v(out) > 0.5 V and pushes 10 mA
* into it below; through the 1 kohm resistor that puts v(out) near -9 V or +11 V, on the
* other side of 0.5 V each time, so no node voltage solves the circuit and the step size
* collapses. ngspice still writes a well-formed raw file, ending at 0.5 ns, not at 2 ns.
V1 in 0 PULSE(0 1 0 10p 10p 1n 2n)
R1 in out 1k
B1 out 0 I = time > 0.5n ? (v(out) > 0.5 ? 10m : -10m) : 0
.tran 1p 2n
.end
