* ----------------------------------------------------------------
* addivq_bias.sp: cascode mirror, mixer and input bias
* ----------------------------------------------------------------

.subckt addivq_bias iref vbt vbn vbc vbm vcmi vdd vss vbm_ua=11
* vbm_ua: uA per vbm replica finger, 4 .. 50. The default 11 puts vdd - vbm within
* 5 mV of a core mixer's |Vtp|; each uA more adds 4-5 mV.
.param wv={4*4u*vbm_ua/100}

* ---- reference and vcp
* The unit (100 uA): bottom 4u/0.4u on vbn, cascode 4u/0.13u on vbc. Its bottom's drain
* sits at 0.24-0.26 V, so a unit needs 0.35 V or more on its cascode drain.
* A diode alone cannot settle the lines in 3 ns (2.5 pF on vbn, tau 0.8-1.1 ns): each line
* has a driver and a booster that sources only while the line is short.
* Pin diode and master 1's bottom: 9 unit areas at a unit's W/L. As units their draws moved
* every tail together: 0.78 mW sigma of power (doc/failures.md, 24). At 1.2u a device sits
* 70 mV under a unit at equal current: the pin's copies are 1.2u long too, their widths
* set for the old currents at tt. xmb copies vbn, which three units hold at a unit's density.
xrc   iref vcp  rx  vss sg13_lv_nmos w=4u   l=0.13u       ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   $ unit cascode
xrb   rx   iref vss vss sg13_lv_nmos w=12u  l=1.2u  ng=3 ad=2.88p  as=2.88p  pd=17.44u ps=17.44u  $ pin diode: 9 unit areas
* vcp = cascode Vgs + Vx; Vx = 50 uA x 6.4 kohm gives the bottoms Vdsat + 40 mV at slow_cold.
xpg   vcp  pg2f vdd vdd sg13_lv_pmos w=10u  l=0.25u ng=2  ad=1.9p   as=3.4p   pd=10.76u ps=21.36u  $ 50 uA + 12 uA for xpr
* xpg's gate through 0.5 ns: the pin overshoots while vcp is low, pg2 dips, and
* unfiltered vcp and vbc overshot 10.5 % at slow_cold (doc/failures.md, 12).
* Its 50 fF split between vdd and vss starts pg2f near pg2's final value: all on vdd held
* xpg off after the ramp, and vbc overshot 11.6 % at ss, bcs (doc/failures.md, 17).
xrpf  pg2  pg2f vss     rppd         w=0.5u l=20u                                                  $ 10 kohm
xcpf  pg2f vdd          cap_cmim     w=3.82u l=3.82u                                               $ 22.5 fF: 15 fF overshot 10.8 % at fast_cold
xcpg  pg2f vss          cap_cmim     w=4.23u l=4.23u                                               $ 27.5 fF: 15 fF overshot 10.3 % at ss, bcs
xg    vcp  vcp  gx  vss sg13_lv_nmos w=2u   l=0.13u       ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ half cascode as diode
xrg   gx   vss  vss     rppd         w=0.5u l=12.4u                                                $ 6.4 kohm: Vx
xk1   vdd  vdd  vcp vss sg13_lv_nmos w=4u   l=0.13u       ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   $ start-up, off after
xpr   vgc  vgc  vcp vdd sg13_lv_pmos w=2u   l=0.13u       ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ vbc follower replica (1/8)
xsr   vgc  iref vss vss sg13_lv_nmos w=1.4u l=1.2u        ad=0.476p as=0.476p pd=3.48u  ps=3.48u   $ its 11 uA; on vbn vbc overshot 21 %

* ---- PMOS masters
* Master 1's P unit is 8u/0.5u at 25 uA with 0.8 kohm per 4 units: without the degeneration
* the copies move -3..+5 % over corners.
xpc   pg   vcp  px  vss sg13_lv_nmos w=4u   l=0.13u       ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   $ master 1: cascode
xpb   px   iref vss vss sg13_lv_nmos w=12u  l=1.2u  ng=3 ad=2.88p  as=2.88p  pd=17.44u ps=17.44u  $ master 1: bottom, as xrb
xpd   pg   pg   sd  vdd sg13_lv_pmos w=32u  l=0.5u  ng=4  ad=6.08p  as=8.48p  pd=33.52u ps=50.12u  $ 4 P units, diode
xrsd  vdd  sd   vss     rppd         w=1u   l=3u                                                   $ 0.8 kohm
* Master 2 has no cascode, so it conducts as soon as the pin rises (on vbn it did not
* start at slow_cold).
xp2b  pg2  iref vss vss sg13_lv_nmos w=5.35u l=1.2u       ad=1.819p as=1.819p pd=11.38u ps=11.38u  $ master 2: 50 uA; 6u read 11 % over 2u/0.4u
xp2d  pg2  pg2  vdd vdd sg13_lv_pmos w=8u   l=0.25u ng=2  ad=1.52p  as=2.72p  pd=8.76u  ps=17.36u  $ 2 small P units

* ---- vbn
xpn   vbn  pg   sn  vdd sg13_lv_pmos w=96u  l=0.5u  ng=12 ad=18.24p as=20.64p pd=100.6u ps=117.2u  $ 12 P units: 300 uA
xrsn1 vdd  sn   vss     rppd         w=1u   l=3u                                                   $ degeneration
xrsn2 vdd  sn   vss     rppd         w=1u   l=3u
xrsn3 vdd  sn   vss     rppd         w=1u   l=3u
xnc   vbn  vcp  nx  vss sg13_lv_nmos w=12u  l=0.13u ng=3  ad=2.88p  as=2.88p  pd=17.44u ps=17.44u  $ 3 unit cascodes
xnb   nx   vbn  vss vss sg13_lv_nmos w=12u  l=0.4u  ng=3  ad=2.88p  as=2.88p  pd=17.44u ps=17.44u  $ 3 unit bottoms
* Booster: the line's quarter unit against the pin's, x 0.75; while the line is more than
* about 15 % short the excess is mirrored x 45 into it (up to 1 mA at start-up). At x 0.9
* it sourced 1.5 uA at nominal and lifted every short draw of the line, never a long one.
xbsc  q    vcp  bsx vss sg13_lv_nmos w=1u   l=0.13u       ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ sense cascode
xbsb  bsx  vbn  vss vss sg13_lv_nmos w=1u   l=0.4u        ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ sense bottom
xbrc  rq   vcp  brx vss sg13_lv_nmos w=1u   l=0.13u       ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ reference cascode
xbrb  brx  iref vss vss sg13_lv_nmos w=2.7u l=1.2u        ad=0.918p as=0.918p pd=6.08u  ps=6.08u   $ reference bottom: 3u read 12 % over 1u/0.4u
xbrd  rq   rq   vdd vdd sg13_lv_pmos w=2u   l=0.25u       ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ reference mirror
xbsp  q    rq   vdd vdd sg13_lv_pmos w=1.5u l=0.25u       ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u   $ x 0.75: threshold
xbq   q    q    vss vss sg13_lv_nmos w=1u   l=0.13u       ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ takes the excess
xbq2  w    q    vss vss sg13_lv_nmos w=5u   l=0.13u       ad=1.7p   as=1.7p   pd=10.68u ps=10.68u  $ x 5
xbp2  w    w    vdd vdd sg13_lv_pmos w=2u   l=0.13u       ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ x 9 mirror diode
xbp   vbn  w    vdd vdd sg13_lv_pmos w=18u  l=0.13u       ad=6.12p  as=6.12p  pd=36.68u ps=36.68u  $ x 9 into vbn

* ---- vbt
* The core tail is 50 unit bottoms at the unit's Vds, so it takes vbn.
xrt   vbn  vbt  vss     rppd         w=2u   l=1u                                                   $ 150 ohm: tail kick-back off vbn

* ---- vbc
xpc2  vbc  pg2  vdd vdd sg13_lv_pmos w=16u  l=0.25u ng=4  ad=3.04p  as=4.24p  pd=17.52u ps=26.12u  $ follower bias: 100 uA
xpf   nd   vgc  vbc vdd sg13_lv_pmos w=16u  l=0.13u ng=8  ad=3.04p  as=3.64p  pd=19.04u ps=23.64u  $ follower: vcp + 12..19 mV
xhp   vbc  vbc  vdd vdd sg13_lv_pmos w=4u   l=0.13u       ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   $ start-up, off after
* Booster: while the follower carries less than 0.6 of its bias, the shortfall is
* mirrored x 12 into vbc.
xnd   nd   nd   vss vss sg13_lv_nmos w=4u   l=0.13u ng=4  ad=0.76p  as=1.06p  pd=5.52u  ps=7.92u   $ follower current
xnm   qc   nd   vss vss sg13_lv_nmos w=1u   l=0.13u       ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ 1/4 of it
xcsp  qc   pg2  vdd vdd sg13_lv_pmos w=2.4u l=0.25u       ad=0.816p as=0.816p pd=5.48u  ps=5.48u   $ 0.6 x 25 uA: threshold
xcq   qc   qc   vss vss sg13_lv_nmos w=1u   l=0.13u       ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u   $ takes the shortfall
xcq2  wc   qc   vss vss sg13_lv_nmos w=4u   l=0.13u       ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u   $ x 4
xcp2  wc   wc   vdd vdd sg13_lv_pmos w=2u   l=0.13u       ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u   $ x 1.5 mirror diode
xcb   vbc  wc   vdd vdd sg13_lv_pmos w=3u   l=0.13u       ad=1.02p  as=1.02p  pd=6.68u  ps=6.68u   $ x 1.5 into vbc

* ---- vbm
* A mixer replica diode near threshold: vbm tracks vdd - |Vtp| over corners.
xmr   vbm  vbm  vdd vdd sg13_lv_pmos w=32u  l=0.13u ng=4  ad=6.08p  as=8.48p  pd=33.52u ps=50.12u  $ 4 fingers: 1.3 mS
xmc   vbm  vcp  mx  vss sg13_lv_nmos w={wv} l=0.13u       ad={wv*0.34u} as={wv*0.34u} pd={2*(wv+0.34u)} ps={2*(wv+0.34u)} $ cascode: 4 x vbm_ua
xmb   mx   vbn  vss vss sg13_lv_nmos w={wv} l=0.4u        ad={wv*0.34u} as={wv*0.34u} pd={2*(wv+0.34u)} ps={2*(wv+0.34u)} $ bottom: 4 x vbm_ua
xcm   vbm  vss          cap_cmim     w=6u   l=6u                                                   $ 54 fF
* Power-up: the mixer-gate bias resistors of addivq_inj pour up to 0.3 mA into vbm, more
* than the replica sinks; xcl takes it while f follows the ramp (1.2 ns decay).
xco   f    vdd          cap_cmim     w=8u   l=8u                                                   $ 96 fF, bottom plate at vdd
xro   f    vss  vss     rppd         w=0.5u l=25u                                                  $ 13 kohm
xcl   vbm  f    vss vss sg13_lv_nmos w=8u   l=0.13u       ad=2.72p  as=2.72p  pd=16.68u ps=16.68u  $ power-up sink

* ---- vcmi
* The pair's gates at vdd give its cascode tail the most room at slow_cold.
xrv   vdd  vcmi vss     rppd         w=0.5u l=2u                                                   $ 1.1 kohm
xcv   vcmi vss          cap_cmim     w=14u  l=14u                                                  $ 300 fF
.ends addivq_bias
