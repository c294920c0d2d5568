* ----------------------------------------------------------------
* addivq_inj.sp: injection amplifier, peaked NMOS pair
* ----------------------------------------------------------------
* The rppd loads alone gave 53-66 mV of the 0.25 V the mixer gates need, so the
* pair is peaked with the project's lumped inductor model at its drains and
* across its gates (doc/failures.md, 4; a departure listed in signoff/pending).
* Each MIM carries 10 % of its value from its bottom plate to vss until layout.

.subckt addivq_inj inp inn gp gn vcmi vbm vbn vbc vdd vss

* input coupling: 216 fF
xcip  gip  inp  cap_cmim     w=12u  l=12u                                                        $ bottom plate at the pad
xcin  gin  inn  cap_cmim     w=12u  l=12u
cbip  inp  vss  22f                                                                              $ bottom plate, 10 %
cbin  inn  vss  22f
xrip  gip  vcmi vss rppd     w=0.5u l=10u                                                        $ 5.2 kohm: DC only
xrin  gin  vcmi vss rppd     w=0.5u l=10u
* gate tuning: 450 pH across
* Resonates about 200 fF a side near 23.5 GHz; the source's 50 ohm damps it to a
* Q near 2.5, flat over 22-25 GHz.
xli   gip  gin  addivq_ind   l=450p

* pair: 64u, 16 x 4u, 2.75 mA a side
* 64u (not 48u) keeps cs at 0.36 V or more at slow_cold; 80u pulls the gate
* resonance under 25 GHz.
xm1   dn   gip  cs  vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u $ drives gn
xm2   dp   gin  cs  vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u $ drives gp

* neutralisation: 21.7 fF gate to opposite drain
* 68-94 % of Cgd over corners, never over: 4.4u oscillates with the input open
* at slow_hot and slow_cold (doc/failures.md, 15).
xnp   gip  dp   cap_cmim     w=3.8u l=3.8u
xnn   gin  dn   cap_cmim     w=3.8u l=3.8u
cbnp  dp   vss  2.2f
cbnn  dn   vss  2.2f

* drain loads: 350 pH beside 455 ohm
* 350 pH resonates about 130 fF near 23.5 GHz; with the rppd about 310 ohm, a
* loaded Q near 6. The inductor carries the DC: the drains sit at vdd.
xlp   vdd  dp   addivq_ind   l=350p
xln   vdd  dn   addivq_ind   l=350p
xrlp  vdd  dp   vss rppd     w=1u   l=1.5u                                                       $ 455 ohm (420-495)
xrln  vdd  dn   vss rppd     w=1u   l=1.5u

* tail: 55 bias units, 5.5 mA
xtc   cs   vbc  tx  vss sg13_lv_nmos w=220u l=0.13u ng=55 ad=42.4p as=42.4p pd=245.2u ps=245.2u $ unit cascodes
xtb   tx   vbn  vss vss sg13_lv_nmos w=220u l=0.4u  ng=55 ad=42.4p as=42.4p pd=245.2u ps=245.2u $ unit bottoms

* output coupling: 216 fF into the mixer gates
* 0.77-0.82 of the drain swing reaches gp, gn; larger MIMs load the drain faster
* than they gain division.
xcop  gp   dp   cap_cmim     w=12u  l=12u                                                        $ top plate at the gates
xcon  gn   dn   cap_cmim     w=12u  l=12u
cbop  dp   vss  22f
cbon  dn   vss  22f
* gate bias from vbm: 2.7 kohm
* Not more: gp, gn (about 280 fF) rise with the supply and must return to vbm
* within a few ns (tau 0.75 ns).
xrbp  vbm  gp   vss rppd     w=0.5u l=5u
xrbn  vbm  gn   vss rppd     w=0.5u l=5u

.ends addivq_inj
