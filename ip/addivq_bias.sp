* addivq_bias: bias generator of addivq (IHP SG13G2, sg13_lv devices)
*
* UNIT: the project's NMOS cascode current source of 100 uA, used by addivq_inj, addivq_buf
* and addivq_seq:
*   bottom  sg13_lv_nmos W=4u L=0.4u   gate vbn, source vss
*   cascode sg13_lv_nmos W=4u L=0.13u  gate vbc, source on the bottom's drain
* N units in parallel (separate devices, or ng=N fingers of 4u; not m where mismatch matters)
* sink N x 100 uA within +-5 % at every corner for a cascode drain from 0.35 V up to vdd.
* The bottom's drain sits at 0.24-0.26 V; keep the cascode drain at 0.35 V or more.
*
* Ports
*   iref  100 uA sunk from the user's source (the pin sits at vbn, 0.51-0.62 V)
*   vbt   gate of the core's single tail device (50 x W=4u L=0.4u): 5.0 mA at a drain of 0.3 V
*   vbn   gate of the unit's bottom devices
*   vbc   gate of the unit's cascodes
*   vbm   DC gate bias of the core's PMOS mixers: vdd - |Vtp| of a mixer (replica fingers W=8u L=0.13u)
*   vcmi  input common mode of the injection pair: vdd through an RC (no DC load)
*   vdd, vss
* Parameter
*   vbm_ua  current of each 8u finger of the vbm replica in uA (default 11: vdd - vbm lies within
*           5 mV of the |Vtp| of a core mixer, 24u/0.13u at Vds = 0, at every corner). vdd - vbm grows
*           by 4-5 mV per uA near the default. The replica has 4 fingers; its sink is a narrow copy of
*           the unit and draws about 0.85 x 4 x vbm_ua. Range 4 .. 50.
*
* Settling: the lines carry about 2.5 pF (vbn, 150 units), 0.4 pF (vbc), 0.7 pF (vbt, core tail)
* and the mixer-gate bias resistors (vbm). A diode at the unit's density cannot charge 2.5 pF to
* 1 % in 3 ns on this budget (4 units give gm = 2.4-3.4 mS, tau = 0.8-1.1 ns), so each line has
* a driver plus a booster that sources only while the line is short of its level:
*   - vcp, a private copy of vbc on a few gates, settles first (follower start-up, then 62 uA);
*     the pin diode and master 1 cascode on it, master 2 has no cascode so it starts at once;
*   - vbn: 3-unit diode fed 300 uA from a degenerated PMOS mirror, plus booster (0.9 threshold);
*   - vbt: the vbn line through 150 ohm (the core tail is 50 unit bottoms at the unit's Vds);
*   - vbc: PMOS follower (100 uA) on a replica of vcp, plus booster and a diode start-up helper;
*   - vbm: replica diode, plus a sink that follows the supply ramp for about 1.2 ns and takes the
*     charge that the mixer-gate bias resistors of addivq_inj dump into vbm at power-up.
* From a 200 ps supply ramp with those loads (vbm: 2 x 2.7 kohm into 280 fF to vdd), vbn, vbc, vbt
* and vbm stay within 1 % of their final values after 1.7-3.7 ns (slowest: vbt at slow_hot), with
* overshoot of at most +3.6 % (vbm, slow_cold). With the real addivq_inj and mixers on vbm, vbm takes
* 2.0-4.2 ns (slow_cold) and peaks at +4.7 %.
*
* Current from vdd: 0.76-0.82 mA over corners including the 100 uA reference.

.subckt addivq_bias iref vbt vbn vbc vbm vcmi vdd vss vbm_ua=11
.param wv={4*4u*vbm_ua/100}

* ---- Reference: the pin diode and vcp, the private cascode bias ----
* iref flows through a unit whose bottom is diode-connected across the cascode (wide-swing), so
* the reference bottom works at the same Vds as every output bottom. Its cascode sits on vcp.
xrc  iref vcp rx vss  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ unit cascode
xrb  rx iref vss vss  sg13_lv_nmos w=4u l=0.4u  ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ unit bottom, gate at the pin
* vcp = Vgs of a cascode at the unit's density + Vx, Vx = 50 uA x 6.4 kohm: half a unit cascode as a
* diode on a resistor. Vx (0.24-0.26 V) gives the bottoms Vdsat + 40 mV at slow_cold and leaves the
* cascodes about 0.1 V at a drain of 0.35 V. Few gates hang on vcp, so it settles in about 1 ns.
xpg  vcp pg2 vdd vdd  sg13_lv_pmos w=10u l=0.25u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u  $ 2.5 P units: 50 uA + 12 uA for xpr
xg   vcp vcp gx vss   sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u      $ half unit cascode as diode
xrg  gx vss vss rppd w=0.5u l=12.4u                                                       $ 6.4 kohm: Vx
xk1  vdd vdd vcp vss  sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ start-up: holds vcp at vdd - Vt until xpg runs; off after
* Replica of the vbc follower (xpf, 8 fingers of this one): one finger from vcp down to vgc.
xpr  vgc vgc vcp vdd  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u      $ 1/8 of xpf, diode
xsr  vgc iref vss vss sg13_lv_nmos w=0.5u l=0.4u ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ its 11 uA, about 1/8 of xpf's bias

* ---- PMOS mirrors. P unit of master 1: W=8u L=0.5u at 25 uA with 0.8 kohm per 4 units in the
* source (20 mV drop per finger ... 80 mV): the line source sits at vdd - vbn, the diode at its Vsg;
* without degeneration the difference (up to 0.2 V) moves the copy by -3..+5 % over corners. ----
xpc  pg vcp px vss    sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ master 1: unit cascode
xpb  px iref vss vss  sg13_lv_nmos w=4u l=0.4u  ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ master 1: unit bottom, 100 uA
xpd  pg pg sd vdd     sg13_lv_pmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u  $ 4 P units, diode
xrsd vdd sd vss rppd w=1u l=3u                                                            $ 0.8 kohm degeneration
* Master 2: half a unit, no cascode, so that it conducts as soon as the pin rises; it feeds the
* sources whose accuracy only sets Vx, the vbc follower's bias and the booster thresholds.
xp2b pg2 iref vss vss sg13_lv_nmos w=2u l=0.4u  ad=0.68p as=0.68p pd=4.68u ps=4.68u      $ half unit bottom: about 50 uA
xp2d pg2 pg2 vdd vdd  sg13_lv_pmos w=8u l=0.25u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ 2 small P units (4u/0.25u, 25 uA): light pg2

* ---- vbn: three units as a wide-swing diode, fed 300 uA by 12 P units of master 1 ----
xpn  vbn pg sn vdd    sg13_lv_pmos w=96u l=0.5u ng=12 ad=18.24p as=20.64p pd=100.6u ps=117.2u  $ 12 P units: 300 uA
xrsn1 vdd sn vss rppd w=1u l=3u                                                           $ three copies of xrsd: same degeneration
xrsn2 vdd sn vss rppd w=1u l=3u
xrsn3 vdd sn vss rppd w=1u l=3u
xnc  vbn vcp nx vss   sg13_lv_nmos w=12u l=0.13u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u  $ 3 unit cascodes
xnb  nx vbn vss vss   sg13_lv_nmos w=12u l=0.4u  ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u  $ 3 unit bottoms, gate on the line
* Booster: a quarter unit on the line (xbsc/xbsb) against a quarter unit on the pin (xbrc/xbrb)
* mirrored x 0.9 into q. While the line is more than about 2 % short, the excess flows into xbq and
* is mirrored x 45 (xbq2 x 5, xbp x 9) into the line: up to 1 mA at start-up, nothing at the level.
xbsc q vcp bsx vss    sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ sense: quarter unit cascode
xbsb bsx vbn vss vss  sg13_lv_nmos w=1u l=0.4u  ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ sense: quarter unit bottom on vbn
xbrc rq vcp brx vss   sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ reference: same, on the pin
xbrb brx iref vss vss sg13_lv_nmos w=1u l=0.4u  ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ quarter unit bottom on the pin: matches xbsb
xbrd rq rq vdd vdd    sg13_lv_pmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u      $ reference mirror
xbsp q rq vdd vdd     sg13_lv_pmos w=1.8u l=0.25u ad=0.612p as=0.612p pd=4.28u ps=4.28u  $ x 0.9: threshold
xbq  q q vss vss      sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ takes the excess
xbq2 w q vss vss      sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u      $ x 5
xbp2 w w vdd vdd      sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u      $ diode of the x 9 mirror (xbp is 9 times its width)
xbp  vbn w vdd vdd    sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u   $ x 9 into the line

* ---- vbt: the core tail is 50 unit bottoms at about the unit's Vds (0.25-0.5 V), so it takes vbn;
* the resistor keeps the tail's 2f kick-back off the vbn line (150 ohm x 0.7 pF: 0.1 ns). ----
xrt  vbn vbt vss rppd w=2u l=1u                                                           $ 150 ohm

* ---- vbc: PMOS follower, 100 uA from master 2, gate on the replica node vgc, so vbc = vcp + 12..19 mV
* over corners. It sinks strongly; xhp and the booster source. ----
xpc2 vbc pg2 vdd vdd  sg13_lv_pmos w=16u l=0.25u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ 4 small P units: 100 uA
xpf  nd vgc vbc vdd   sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u  $ follower: 8 x xpr
xhp  vbc vbc vdd vdd  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ start-up: pulls vbc to vdd - |Vtp|, then off
* Booster: the follower's current (xnd) against 0.6 of its bias: while xpf carries less, the
* difference is mirrored x 12 into the line.
xnd  nd nd vss vss    sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=7.92u  $ senses xpf's current
xnm  qc nd vss vss    sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ 1/4 of it
xcsp qc pg2 vdd vdd   sg13_lv_pmos w=2.4u l=0.25u ad=0.816p as=0.816p pd=5.48u ps=5.48u  $ 0.6 x 25 uA: threshold
xcq  qc qc vss vss    sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ takes the shortfall below the threshold
xcq2 wc qc vss vss    sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ x 4
xcp2 wc wc vdd vdd    sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u      $ diode of the x 1.5 mirror into vbc (xcb)
xcb  vbc wc vdd vdd   sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u      $ x 1.5 into the line

* ---- vbm: a mixer replica (4 fingers of W=8u L=0.13u, source vdd) diode-connected at vbm_ua per
* finger, close to its threshold, so vbm tracks vdd - |Vtp| over corners. vbm feeds only the
* injection block's bias resistors; 4 fingers (not 1) give the line 1.3 mS. ----
xmr  vbm vbm vdd vdd  sg13_lv_pmos w=32u l=0.13u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u  $ mixer replica, 4 fingers
xmc  vbm vcp mx vss   sg13_lv_nmos w={wv} l=0.13u ad={wv*0.34u} as={wv*0.34u} pd={2*(wv+0.34u)} ps={2*(wv+0.34u)}  $ unit cascode scaled to 4 x vbm_ua
xmb  mx iref vss vss  sg13_lv_nmos w={wv} l=0.4u  ad={wv*0.34u} as={wv*0.34u} pd={2*(wv+0.34u)} ps={2*(wv+0.34u)}  $ unit bottom scaled to 4 x vbm_ua
xcm  vbm vss cap_cmim w=6u l=6u                                                           $ 54 fF
* Power-up sink: the mixer gates and addivq_inj's output MIMs rise with the supply, and their
* bias resistors then pour up to 0.3 mA into vbm, which the replica cannot sink. f follows the
* ramp through xco and decays through xro (1.2 ns); xcl sinks meanwhile and is off after 3 ns.
xco  f vdd cap_cmim w=8u l=8u                                                             $ 96 fF, bottom plate at vdd
xro  f vss vss rppd w=0.5u l=25u                                                          $ 13 kohm
xcl  vbm f vss vss    sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u    $ 8u: sinks the 0.3 mA while f is high

* ---- vcmi: the pair's gates at vdd give its cascode tail the most room (slow_cold); a tracking
* replica could not go higher. RC low-pass of the supply: 1.1 kohm, 300 fF. ----
xrv  vdd vcmi vss rppd w=0.5u l=2u
xcv  vcmi vss cap_cmim w=14u l=14u
.ends addivq_bias
