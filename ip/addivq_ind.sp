* addivq_ind: lumped inductor model, never drawn (the kit has no inductor model).
* L in series with r = 2*pi*12 GHz*L/10, so Q = 10 at 12 GHz (the specification's tank Q).
* Tank: 450 pH from vdd to each tank node (the top of the plan's 250-450 pH: the locking
* range grows as the tank capacitance falls). 2f resonator: 400 pH from cs to td, tuning
* out the capacitance of the common source node near 24 GHz.
.subckt addivq_ind a b l=450p
L1 a m {l}
R1 m b {2*3.14159265*12e9*l/10}
.ends addivq_ind
