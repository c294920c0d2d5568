* ----------------------------------------------------------------
* addivq_core.sp: quadrature ILFD core, mixer loop, banks
* ----------------------------------------------------------------
* Pairs and mixers are drawn as separate two-finger instances: the kit draws
* one 2 nm length spread an instance, and in silicon each finger's length
* varies on its own (doc/failures.md, 11).

.subckt addivq_core ip in qp qn gp gn vbt t2 t1 t0 tb2 tb1 tb0 ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0 vdd vss cs td

* cross-coupled pairs: 32u each, 8 x 4u
* 32u (not 16u): lower overdrive sharpens the shared-node coupling,
* quadrature stiffness 2.4 -> 0.6 deg per 0.1 % skew; band 0 starts at slow_hot
XNI1a  ip  in  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI1b  ip  in  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI1c  ip  in  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI1d  ip  in  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI1e  ip  in  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI1f  ip  in  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI1g  ip  in  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI1h  ip  in  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI2a  in  ip  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI2b  in  ip  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI2c  in  ip  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI2d  in  ip  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI2e  in  ip  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI2f  in  ip  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI2g  in  ip  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNI2h  in  ip  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ1a  qp  qn  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ1b  qp  qn  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ1c  qp  qn  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ1d  qp  qn  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ1e  qp  qn  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ1f  qp  qn  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ1g  qp  qn  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ1h  qp  qn  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ2a  qn  qp  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ2b  qn  qp  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ2c  qn  qp  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ2d  qn  qp  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ2e  qn  qp  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ2f  qn  qp  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ2g  qn  qp  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XNQ2h  qn  qp  cs  vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u

* shared tail: one device, no cascode room
* 5.0 mA (not 6): a lower swing stiffens quadrature (doc/failures.md, 25.7 and 26).
XNT    td  vbt vss vss sg13_lv_nmos w=200u l=0.4u ng=50 ad=38.0p as=39.2p pd=219.0u ps=227.6u $ 50 bias units: 5.0 mA
XCTD   td  vss          cap_cmim     w=36.5u l=36.5u                                        $ 2 pF: td an AC ground at 2f
* drawn as two 25.8 um MIMs beside the tail (layout/core.py); LVS merges them

* mixer loop ip->qp->in->qn->ip, gates gp gn gp gn
* 24u each, 6 x 4u: about 2 mS pumped for a 1.5 GHz range; drain on the
* first node of each link, so each tank node holds one drain and one source
XPM1a  ip  gp  qp  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM1b  ip  gp  qp  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM1c  ip  gp  qp  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM1d  ip  gp  qp  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM1e  ip  gp  qp  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM1f  ip  gp  qp  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM2a  qp  gn  in  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM2b  qp  gn  in  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM2c  qp  gn  in  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM2d  qp  gn  in  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM2e  qp  gn  in  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM2f  qp  gn  in  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM3a  in  gp  qn  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM3b  in  gp  qn  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM3c  in  gp  qn  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM3d  in  gp  qn  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM3e  in  gp  qn  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM3f  in  gp  qn  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM4a  qn  gn  ip  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM4b  qn  gn  ip  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM4c  qn  gn  ip  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM4d  qn  gn  ip  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM4e  qn  gn  ip  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XPM4f  qn  gn  ip  vdd sg13_lv_pmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u

* tank shunts: 3 kohm across each tank
* They lower the amplitude that a detuned tank's current must follow (doc/failures.md, 25.2).
XRI    ip  in  vss      rppd         w=1u   l=11.4u                                         $ 3.0 kohm
XRQ    qp  qn  vss      rppd         w=1u   l=11.4u                                         $ 3.0 kohm

* fixed tank capacitance, single-ended
* Single-ended on purpose: a differential MIM leaves the tanks' common mode
* high-impedance at 2f and I, Q lock in phase (doc/failures.md, 2).
XCFIP  ip  vss          cap_cmim     w=1.64u l=1.64u                                       $ 4.3 fF: 23.5 GHz at 0.72 of band 1
XCFIN  in  vss          cap_cmim     w=1.64u l=1.64u                                       $ 4.3 fF: the trim's fixed load took 30 fF
* Q 0.36 fF larger: the drawn core's I/Q offset, 0.8 deg at code 0 (doc/failures.md, 18 and 26)
XCFQP  qp  vss          cap_cmim     w=1.71u l=1.71u
XCFQN  qn  vss          cap_cmim     w=1.71u l=1.71u

* band banks: thermometer units, same set in I and Q
* Sized for equal overlaps at slow_hot, not equal steps: the ranges narrow where the
* injection's gain falls, at high bands and hot (doc/failures.md, 19).
* t2 larger: band 0 holds 22.0 GHz with ff devices at 85 C (doc/failures.md, 27).
XBI2   ip  in  t2  tb2 vss addivq_core_unit wc=6.15u                                        $ 57 fF: band 0 to 1
XBI1   ip  in  t1  tb1 vss addivq_core_unit wc=5.71u                                        $ 49 fF: band 1 to 2
XBI0   ip  in  t0  tb0 vss addivq_core_unit wc=5.22u                                        $ 41 fF: band 2 to 3
XBQ2   qp  qn  t2  tb2 vss addivq_core_unit wc=6.15u
XBQ1   qp  qn  t1  tb1 vss addivq_core_unit wc=5.71u
XBQ0   qp  qn  t0  tb0 vss addivq_core_unit wc=5.22u

* I/Q phase trim: 4 binary units on each tank node
* Each unit: MIM m from the node to a, MIM a from a to vss, switch a to vss.
* A step is m^2/(m + a): 2.8 fF of m (with its plates' 0.7 fF of wiring) behind
* 23 fF steps 0.3 fF, 0.51 deg at tt. Bit k scales every area by 2^k; bits 0 and 1
* take a larger a, as the plates' 0.7 fF does not scale (doc/failures.md, 26.2).
* The switch's own junction is part of a. a rests near vss through the off switch
* (0.08-0.17 V at fast_cold, doc/corners.md 3.1): no bias line, no current.
* switch 4u a unit of weight: 70 ohm against 700 ohm of a's capacitance at 12 GHz
XTI0PM ip  ai0p         cap_cmim     w=1.15u l=1.15u                                        $ 2.1 fF: 1.15u, as MIM.f wants 1.3 um2
XTI0PA ai0p vss         cap_cmim     w=3.72u l=3.72u                                        $ 21 fF: bit 0 at 0.51 deg
XTI0PS ai0p ti0 vss vss sg13_lv_nmos w=4u    l=0.13u ng=2  ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XTI0NM in  ai0n         cap_cmim     w=1.15u l=1.15u
XTI0NA ai0n vss         cap_cmim     w=3.72u l=3.72u
XTI0NS ai0n ti0 vss vss sg13_lv_nmos w=4u    l=0.13u ng=2  ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XTI1PM ip  ai1p         cap_cmim     w=1.61u l=1.61u                                        $ x 2
XTI1PA ai1p vss         cap_cmim     w=4.69u l=4.69u                                        $ 33 fF: bit 1 at 0.98 deg
XTI1PS ai1p ti1 vss vss sg13_lv_nmos w=8u    l=0.13u ng=4  ad=1.52p as=2.12p pd=9.52u  ps=14.12u
XTI1NM in  ai1n         cap_cmim     w=1.61u l=1.61u
XTI1NA ai1n vss         cap_cmim     w=4.69u l=4.69u
XTI1NS ai1n ti1 vss vss sg13_lv_nmos w=8u    l=0.13u ng=4  ad=1.52p as=2.12p pd=9.52u  ps=14.12u
XTI2PM ip  ai2p         cap_cmim     w=2.28u l=2.28u                                        $ x 4
XTI2PA ai2p vss         cap_cmim     w=6.25u l=6.25u
XTI2PS ai2p ti2 vss vss sg13_lv_nmos w=16u   l=0.13u ng=8  ad=3.04p as=3.64p pd=19.04u ps=23.64u
XTI2NM in  ai2n         cap_cmim     w=2.28u l=2.28u
XTI2NA ai2n vss         cap_cmim     w=6.25u l=6.25u
XTI2NS ai2n ti2 vss vss sg13_lv_nmos w=16u   l=0.13u ng=8  ad=3.04p as=3.64p pd=19.04u ps=23.64u
XTI3PM ip  ai3p         cap_cmim     w=3.22u l=3.22u                                        $ x 8
XTI3PA ai3p vss         cap_cmim     w=8.3u l=8.3u
XTI3PS ai3p ti3 vss vss sg13_lv_nmos w=32u   l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
XTI3NM in  ai3n         cap_cmim     w=3.22u l=3.22u
XTI3NA ai3n vss         cap_cmim     w=8.3u l=8.3u
XTI3NS ai3n ti3 vss vss sg13_lv_nmos w=32u   l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
* Q: the same units
XTQ0PM qp  aq0p         cap_cmim     w=1.15u l=1.15u
XTQ0PA aq0p vss         cap_cmim     w=3.72u l=3.72u
XTQ0PS aq0p tq0 vss vss sg13_lv_nmos w=4u    l=0.13u ng=2  ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XTQ0NM qn  aq0n         cap_cmim     w=1.15u l=1.15u
XTQ0NA aq0n vss         cap_cmim     w=3.72u l=3.72u
XTQ0NS aq0n tq0 vss vss sg13_lv_nmos w=4u    l=0.13u ng=2  ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XTQ1PM qp  aq1p         cap_cmim     w=1.61u l=1.61u
XTQ1PA aq1p vss         cap_cmim     w=4.69u l=4.69u
XTQ1PS aq1p tq1 vss vss sg13_lv_nmos w=8u    l=0.13u ng=4  ad=1.52p as=2.12p pd=9.52u  ps=14.12u
XTQ1NM qn  aq1n         cap_cmim     w=1.61u l=1.61u
XTQ1NA aq1n vss         cap_cmim     w=4.69u l=4.69u
XTQ1NS aq1n tq1 vss vss sg13_lv_nmos w=8u    l=0.13u ng=4  ad=1.52p as=2.12p pd=9.52u  ps=14.12u
XTQ2PM qp  aq2p         cap_cmim     w=2.28u l=2.28u
XTQ2PA aq2p vss         cap_cmim     w=6.25u l=6.25u
XTQ2PS aq2p tq2 vss vss sg13_lv_nmos w=16u   l=0.13u ng=8  ad=3.04p as=3.64p pd=19.04u ps=23.64u
XTQ2NM qn  aq2n         cap_cmim     w=2.28u l=2.28u
XTQ2NA aq2n vss         cap_cmim     w=6.25u l=6.25u
XTQ2NS aq2n tq2 vss vss sg13_lv_nmos w=16u   l=0.13u ng=8  ad=3.04p as=3.64p pd=19.04u ps=23.64u
XTQ3PM qp  aq3p         cap_cmim     w=3.22u l=3.22u
XTQ3PA aq3p vss         cap_cmim     w=8.3u l=8.3u
XTQ3PS aq3p tq3 vss vss sg13_lv_nmos w=32u   l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
XTQ3NM qn  aq3n         cap_cmim     w=3.22u l=3.22u
XTQ3NA aq3n vss         cap_cmim     w=8.3u l=8.3u
XTQ3NS aq3n tq3 vss vss sg13_lv_nmos w=32u   l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
.ends addivq_core

* one bank unit: MIM, NMOS switch, MIM
* On (t = vdd): the switch side at 0 V. Off (tb = vdd): the switch side at
* 0.8 vdd, so that its peak stays under 1.5 V at fast_cold (doc/failures.md, 13).
.subckt addivq_core_unit p n t tb vss wc=6u
XCA    p   a            cap_cmim     w={wc} l={wc}
XCB    n   b            cap_cmim     w={wc} l={wc}
* bottom plates' capacitance: from the extraction only
* switch 24u: 12 ohm against 200-250 ohm of MIM at 12 GHz
* One instance: behind its MIM it moved quadrature 0.5 deg sigma in the first cut.
XS     a   t   b   vss sg13_lv_nmos w=24u  l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XRA    a   tb  vss      rppd         w=0.5u l=20u                                           $ 10 kohm: slow level
XRA2   a   vss vss      rppd         w=0.5u l=80u                                           $ 40 kohm: off at 0.8 vdd
XRB    b   tb  vss      rppd         w=0.5u l=20u
XRB2   b   vss vss      rppd         w=0.5u l=80u
.ends addivq_core_unit
