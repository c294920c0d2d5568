* ----------------------------------------------------------------
* addivq_ind.sp: lumped inductor, Q = 10 at 12 GHz
* ----------------------------------------------------------------
* Never drawn: the kit has no inductor model. Tanks take 450 pH (the top of the
* plan's 250-450 pH), the 2f resonator 400 pH, the injection amplifier 350 and
* 450 pH.

.subckt addivq_ind a b l=450p
L1    a    m    {l}
R1    m    b    {2*3.14159265*12e9*l/10}                  $ Q = 10 at 12 GHz
.ends addivq_ind
