* addivq_inj: injection amplifier of addivq (IHP SG13G2, sg13_lv devices)
*
* Takes the user's LO (22-25 GHz, any DC, 200 mV differential peak behind 2 x 50 ohm) and drives
* the gates of the core's four PMOS mixers (gp, gn: two 24u/0.13u gates a side) at DC = vbm.
* NMOS differential pair on a cascode tail of 55 units (5.5 mA, see addivq_bias for the unit),
* tuned at both ends with the project's lumped inductor model (addivq_ind, Q = 20 at 24 GHz;
* never drawn, like the tank inductors; include ip/addivq_ind.sp before this block):
*   drains: inductor to vdd in parallel with each rppd load, resonant with the drain node
*           near 23.5 GHz; the rppd sets the bandwidth, the inductor puts the drains at vdd in DC.
*   gates:  one inductor across the pair's gates, resonant with the gate capacitance: it lifts
*           the gate swing from about 0.55 to about 1 x the source EMF.
* Cross-coupled MIMs neutralize the pair's Cgd (drain to the opposite gate).
*
* Ports
*   inp, inn   LO input (AC-coupled)
*   gp, gn     to the mixers' gates; gp follows inp (non-inverting)
*   vcmi       input common mode (from addivq_bias)
*   vbm        DC level of gp and gn (from addivq_bias; no DC current)
*   vbn, vbc   unit gates (from addivq_bias)
*   vdd, vss
*
* Why both inductors: with the drain inductor alone the drain node (about 130 fF: pair, MIMs,
* the mixer gates through the output MIM) gives at most about 0.21 V a side at the worst corner
* for +-20 % over 22-25 GHz (gain x bandwidth bound). A series R-L (shunt-peaking) load keeps
* R near 140 ohm for headroom and gives about 0.06 V. The gate inductor adds the missing 1.5 x.
*
* cap_cmim has no bottom-plate parasitic in its model: each MIM here carries an explicit
* capacitor of 10 % of its value from its bottom plate to vss, standing for that parasitic
* until layout.

.subckt addivq_inj inp inn gp gn vcmi vbm vbn vbc vdd vss

* Input coupling: 216 fF, bottom plate at the pad (the 50 ohm source drives its parasitic).
xcip gip inp cap_cmim w=12u l=12u
xcin gin inn cap_cmim w=12u l=12u
cbip inp vss 22f                                      $ bottom-plate parasitic of xcip (10 %)
cbin inn vss 22f                                      $ bottom-plate parasitic of xcin (10 %)
xrip gip vcmi vss rppd w=0.5u l=10u                   $ 5.2 kohm to vcmi: DC only
xrin gin vcmi vss rppd w=0.5u l=10u
* Gate tuning: 450 pH across the gates (225 pH a side) resonates about 200 fF a side (pair
* Cgs + 2 Cgd, the input MIM against the source) near 23.5 GHz; the source's 50 ohm, seen
* through the MIM as about 70 ohm in parallel, damps it to a Q near 2.5, flat over 22-25 GHz.
xli gip gin addivq_ind l=450p

* Pair: W=64u L=0.13u in 16 fingers of 4u, 2.75 mA a side. 64u (not 48u) lowers Vgs so that cs
* stays at 0.36 V or more at slow_cold (gates at vcmi = vdd), where the tail cascode needs 0.35 V;
* the extra Cgs is tuned out by xli. Wider (80u) narrows the gate resonance below 25 GHz.
xm1 dn gip cs vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u  $ drain dn drives gn
xm2 dp gin cs vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u  $ drain dp drives gp

* Neutralization: 21.7 fF from each gate to the opposite drain cancels the pair's Cgd, whose
* Miller multiplication (gain about 6 at the drains) would load the gates. Sized for 68-94 %
* cancellation over corners (exact at 3.9u-4.6u depending on corner): never over-neutralized, and
* stable with the input open at every corner (4.4u, over-neutralized, oscillates with the input open).
xnp gip dp cap_cmim w=3.8u l=3.8u                      $ top plate at the gate
xnn gin dn cap_cmim w=3.8u l=3.8u
cbnp dp vss 2.2f                                      $ bottom-plate parasitic of xnp (10 %)
cbnn dn vss 2.2f                                      $ bottom-plate parasitic of xnn (10 %)

* Loads: 350 pH to vdd resonates about 130 fF on each drain near 23.5 GHz; alone it would give
* Rp = Q w L = 1 kohm (Q = 20), the rppd in parallel (455 ohm) brings the node to about 310 ohm,
* a loaded Q near 6: the swing at gp varies by at most 1.23 : 1 over 22-25 GHz at every corner
* (0.29-0.41 V a side from the specification's source). The inductor carries the DC
* (7 mV drop), so the drains sit at vdd and the rppd no longer limits headroom.
xlp vdd dp addivq_ind l=350p
xln vdd dn addivq_ind l=350p
xrlp vdd dp vss rppd w=1u l=1.5u                      $ 455 ohm (420-495 over corners)
xrln vdd dn vss rppd w=1u l=1.5u

* Tail: 55 units (5.5 mA), each finger a unit; mismatch of the tail does not act on the
* differential signal, so one 55-finger device of each kind.
xtc cs vbc tx vss sg13_lv_nmos w=220u l=0.13u ng=55 ad=42.4p as=42.4p pd=245.2u ps=245.2u  $ 55 unit cascodes
xtb tx vbn vss vss sg13_lv_nmos w=220u l=0.4u ng=55 ad=42.4p as=42.4p pd=245.2u ps=245.2u  $ 55 unit bottoms

* Output coupling: 216 fF into the mixer gates (about 60 fF a side small-signal, more when the
* gates swing low): 0.77-0.82 of the drain swing reaches gp/gn. Larger MIMs add bottom plate and
* series load to the drain node faster than they gain division.
xcop gp dp cap_cmim w=12u l=12u                       $ top plate at the mixer gates
xcon gn dn cap_cmim w=12u l=12u
cbop dp vss 22f                                       $ bottom-plate parasitic of xcop (10 %)
cbon dn vss 22f                                       $ bottom-plate parasitic of xcon (10 %)
* DC of gp, gn from vbm: 2.7 kohm, not more: gp and gn rise with the supply at power-up (their
* capacitance, about 280 fF, returns to vdd) and must come down to vbm within a few ns (tau 0.75 ns);
* at 24 GHz the resistors cost 3 % of the swing against 10 kohm.
xrbp vbm gp vss rppd w=0.5u l=5u                      $ 2.7 kohm
xrbn vbm gn vss rppd w=0.5u l=5u
.ends addivq_inj
