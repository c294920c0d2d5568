* ----------------------------------------------------------------
* addivq_ind.sp: lumped inductor, Q = 10 at fq
* ----------------------------------------------------------------
* Never drawn: the kit has no inductor model. Tanks take 450 pH (the top of the
* plan's 250-450 pH), the 2f resonator 400 pH, the injection amplifier 350 and
* 450 pH; the divide-by-four variant's tanks 1.2 nH with fq = 6 GHz.

.subckt addivq_ind a b l=450p fq=12e9
L1    a    m    {l}
R1    m    b    {2*3.14159265*fq*l/10}                    $ Q = 10 at fq
.ends addivq_ind
