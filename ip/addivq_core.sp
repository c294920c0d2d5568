* ----------------------------------------------------------------
* addivq_core.sp: quadrature ILFD core, mixer loop, banks
* ----------------------------------------------------------------
* Pairs and mixers are drawn as separate two-finger instances: the kit draws
* one 2 nm length spread an instance, and in silicon each finger's length
* varies on its own (doc/failures.md, 11).

.subckt addivq_core ip in qp qn gp gn vbt t2 t1 t0 tb2 tb1 tb0 vdd vss cs td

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
* 6.0 mA (not 5): a larger swing lowers the pairs' offset effect on quadrature.
XNT    td  vbt vss vss sg13_lv_nmos w=240u l=0.4u ng=60 ad=45.6p as=47.04p pd=262.8u ps=273.1u $ 60 bias units: 6.0 mA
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

* fixed tank capacitance, single-ended
* Single-ended on purpose: a differential MIM leaves the tanks' common mode
* high-impedance at 2f and I, Q lock in phase (doc/failures.md, 2).
XCFIP  ip  vss          cap_cmim     w=4.89u  l=4.89u                                       $ 36 fF: band plan's position
XCFIN  in  vss          cap_cmim     w=4.89u  l=4.89u                                       $ 36 fF: band plan's position
* Q 0.22 fF larger: the drawn core's I/Q capacitance trim (doc/failures.md, 18)
XCFQP  qp  vss          cap_cmim     w=4.905u l=4.905u
XCFQN  qn  vss          cap_cmim     w=4.905u l=4.905u

* band banks: thermometer units, same set in I and Q
* Sized for equal overlaps at slow_hot, not equal steps: the ranges narrow where the
* injection's gain falls, at high bands and hot (doc/failures.md, 19).
XBI2   ip  in  t2  tb2 vss addivq_core_unit wc=5.53u                                        $ 46 fF: band 0 to 1
XBI1   ip  in  t1  tb1 vss addivq_core_unit wc=5.71u                                        $ 49 fF: band 1 to 2
XBI0   ip  in  t0  tb0 vss addivq_core_unit wc=5.22u                                        $ 41 fF: band 2 to 3
XBQ2   qp  qn  t2  tb2 vss addivq_core_unit wc=5.53u
XBQ1   qp  qn  t1  tb1 vss addivq_core_unit wc=5.71u
XBQ0   qp  qn  t0  tb0 vss addivq_core_unit wc=5.22u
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
