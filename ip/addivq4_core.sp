* ----------------------------------------------------------------
* addivq4_core.sp: divide-by-four quadrature core, injection into cs
* ----------------------------------------------------------------
* No mixer loop: pumped at 4f it mixes the tanks to 3f and 5f, not to f
* (architecture, "Divide-by-four variant"). The LO enters at cs, where the
* pairs' 4f currents add and their switching mixes it down to f.

.subckt addivq4_core ip in qp qn gp gn vbt t2 t1 t0 tb2 tb1 tb0 vdd vss cs td
+ ntail=10 wj=48u nj=12
* ntail, wj, nj: the core bench's injection attempts (meas/d4core.py)

* cross-coupled pairs: 32u each, 8 x 4u
* As the divide-by-two's: low overdrive for quadrature stiffness.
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

* bias tail on td: bias units
* 10 units (1.0 mA) beside the injection devices' 1.9 mA: a 3 mA core.
XNT    td  vbt vss vss sg13_lv_nmos w={4u*ntail} l=0.4u ng={ntail} ad={ntail*0.76p} as={ntail*0.784p} pd={ntail*4.38u} ps={ntail*4.55u}
XCTD   td  vss          cap_cmim     w=36.5u l=36.5u                                        $ 2 pF: td an AC ground at 2f

* cs injection: LO on gp, dummy on gn
* Short devices for gm at 4f; both carry tail current, so the
* gates see equal loads. The dummy's 4f current goes into td's 2 pF.
* 48u (not 16u): 0.175 against 0.05 GHz locked at tt, though out of
* quadrature (doc/failures.md, 21).
XCGI   gi  gp           cap_cmim     w=8u    l=8u                                           $ 100 fF: the 48u gate about as much, by hand
XCGD   gd  gn           cap_cmim     w=8u    l=8u
XRGI   gi  vbt vss      rppd         w=0.5u l=20u                                           $ 10 kohm: DC only
XRGD   gd  vbt vss      rppd         w=0.5u l=20u
XNJ    cs  gi  vss vss  sg13_lv_nmos w={wj}  l=0.13u ng={nj} ad={wj*0.19u} as={wj*0.21u} pd={wj*1.2} ps={wj*1.3}   $ injection
XND    td  gd  vss vss  sg13_lv_nmos w={wj}  l=0.13u ng={nj} ad={wj*0.19u} as={wj*0.21u} pd={wj*1.2} ps={wj*1.3}   $ dummy

* fixed tank capacitance, single-ended
* First cut: band 1 near 23.8 GHz of input at tt. No band plan was made, as
* neither injection reaches its floor (doc/failures.md, 21).
XCFIP  ip  vss          cap_cmim     w=15u   l=15u                                          $ 340 fF
XCFIN  in  vss          cap_cmim     w=15u   l=15u
XCFQP  qp  vss          cap_cmim     w=15u   l=15u
XCFQN  qn  vss          cap_cmim     w=15u   l=15u

* band banks: thermometer units, same set in I and Q
XBI2   ip  in  t2  tb2 vss addivq4_core_unit wc=5u                                          $ 38 fF a unit
XBI1   ip  in  t1  tb1 vss addivq4_core_unit wc=5u
XBI0   ip  in  t0  tb0 vss addivq4_core_unit wc=5u
XBQ2   qp  qn  t2  tb2 vss addivq4_core_unit wc=5u
XBQ1   qp  qn  t1  tb1 vss addivq4_core_unit wc=5u
XBQ0   qp  qn  t0  tb0 vss addivq4_core_unit wc=5u
.ends addivq4_core

* one bank unit: MIM, NMOS switch, MIM
* Off: the switch side at 0.8 vdd, as the divide-by-two's unit.
.subckt addivq4_core_unit p n t tb vss wc=6u
XCA    p   a            cap_cmim     w={wc} l={wc}
XCB    n   b            cap_cmim     w={wc} l={wc}
XS     a   t   b   vss sg13_lv_nmos w=24u  l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u $ 12 ohm: as the divide-by-two's
XRA    a   tb  vss      rppd         w=0.5u l=20u                                           $ 10 kohm: slow level
XRA2   a   vss vss      rppd         w=0.5u l=80u                                           $ 40 kohm: off at 0.8 vdd
XRB    b   tb  vss      rppd         w=0.5u l=20u
XRB2   b   vss vss      rppd         w=0.5u l=80u
.ends addivq4_core_unit
