* addivq_seq: I/Q sequence detector of addivq (IHP SG13G2, sg13_lv devices)
*
* With the tank voltages written as x = A*cos(wt + phi):
*   seq = 1 (vdd) when Q lags I by 90 degrees (phi(Q) = phi(I) - 90)
*   seq = 0 (vss) when Q leads I by 90 degrees
*
* Two identical CML latches of one unit (100 uA) each, with their roles swapped:
*   latch A is clocked by I (ip, in) and samples Q (qp, qn): it tracks Q while ip > in and
*     holds Q's sign at I's falling crossing; with Q lagging it holds +.
*   latch B is clocked by Q and samples I: with Q lagging it holds -.
* The sum A - B (resistors into fp, fn) is an odd function of the I/Q phase difference: the
* latches' delay acts on A and B alike and cancels, so the sum changes sign at 0 and 180
* degrees (mismatch aside) and is largest near +-90 degrees. The same sum is the low-pass filter (MIM between fp and fn). A comparator
* (NMOS pair, PMOS mirror, PMOS second stage) and a kit inverter make the CMOS bit.
* Every tank pin sees one AC-coupled clock gate and one data gate: ip, in, qp, qn load their
* tanks equally by construction.
*
* Clock gates are AC-coupled and biased at vck = 0.88 vdd (divider): with the clock pair at
* the tanks' DC level (vdd) it would sit at the data pair's level and have no Vds.
* The MIMs have their top plate (PLUS) on the tank; each coupling MIM carries an explicit
* bottom-plate parasitic of 10 % to vss until layout.
*
* Ports
*   ip, in, qp, qn  from the I and Q tanks (DC = vdd, 0.25-0.5 V peak a side, 10.8-12.8 GHz)
*   seq             CMOS output, for one kit standard-cell input (addivq_ctrl)
*   vbn, vbc        unit gates from addivq_bias
*   vdd, vss
* Current: 2 units + 2 quarter units (level shift) + comparator (quarter-unit bottom) +
* second stage (quarter unit, only while seq = 0) + divider (14 uA): about 0.27-0.31 mA.

.subckt addivq_seq ip in qp qn seq vbn vbc vdd vss

* ---- latch A: clock I, data Q, output ap/an (ap - an follows qp - qn while tracking)
xcap ip  gap cap_cmim w=2.5u l=2.5u                $ 9.8 fF: with the 6u clock gate it passes about 45 % of the tank swing
xcan in  gan cap_cmim w=2.5u l=2.5u
cbap gap vss 1f                                    $ bottom-plate parasitic (10 %)
cban gan vss 1f
xrbap vck gap vss rppd w=0.5u l=38u                $ 19 kohm to vck: coupling corner near 0.5 GHz
xrban vck gan vss rppd w=0.5u l=38u
xrlap vdd ap vss rppd w=0.5u l=4u                  $ 2.2 kohm loads: 0.2 V differential at 100 uA, output
xrlan vdd an vss rppd w=0.5u l=4u                  $ node about 2.2 kohm x 8 fF (tracking lag cancels in A - B)
xmtap an qp sta vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ track pair: 1u, the data swing
xmtan ap qn sta vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u   $ switches it fully; small tank load
xmrap an ap sra vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ regeneration pair: 4u lifts its
xmran ap an sra vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ source for the clock device below
xmkap sta gap ta vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ clock pair: 6u and vck = 0.88 vdd keep
xmkan sra gan ta vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ ta at 0.34 V or more at slow_cold
xmca ta vbc xa vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u    $ unit cascode
xmba xa vbn vss vss sg13_lv_nmos w=4u l=0.4u  ad=1.36p as=1.36p pd=8.68u ps=8.68u   $ unit bottom: 100 uA

* ---- latch B: clock Q, data I, output bp/bn; the same cell as latch A
xcbp qp  gbp cap_cmim w=2.5u l=2.5u
xcbn qn  gbn cap_cmim w=2.5u l=2.5u
cbbp gbp vss 1f
cbbn gbn vss 1f
xrbbp vck gbp vss rppd w=0.5u l=38u
xrbbn vck gbn vss rppd w=0.5u l=38u
xrlbp vdd bp vss rppd w=0.5u l=4u
xrlbn vdd bn vss rppd w=0.5u l=4u
xmtbp bn ip stb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmtbn bp in stb vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrbp bn bp srb vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmrbn bp bn srb vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmkbp stb gbp tb vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmkbn srb gbn tb vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmcb tb vbc xb vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmbb xb vbn vss vss sg13_lv_nmos w=4u l=0.4u  ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- clock bias: vck = 0.88 vdd, 14 uA
xrd1 vdd vck vss rppd w=0.5u l=20u                 $ 10.3 kohm
xrd2 vck vss vss rppd w=0.5u l=28.4u b=4           $ 74 kohm (5 segments)
xcd  vck vss cap_cmim w=8u l=8u                    $ 97 fF: holds vck against the clocks' 2f common mode

* ---- sum A - B and low-pass: fp = (ap + bn)/2, fn = (an + bp)/2, minus a level shift
xrf1 ap fp vss rppd w=0.5u l=30u                   $ 15 kohm each; fp, fn see 7.7 kohm
xrf2 bn fp vss rppd w=0.5u l=30u
xrf3 an fn vss rppd w=0.5u l=30u
xrf4 bp fn vss rppd w=0.5u l=30u
xcf  fp fn cap_cmim w=3u l=3u                      $ 14 fF across, with the comparator gates: about 0.3 ns
cbf  fn vss 1.4f                                   $ bottom-plate parasitic (10 %)
xmclp fp vbc xlp vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ quarter units: 25 uA through
xmblp xlp vbn vss vss sg13_lv_nmos w=1u l=0.4u  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 7.7 kohm shift fp, fn down by
xmcln fn vbc xln vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ about 0.19 V, so that the
xmbln xln vbn vss vss sg13_lv_nmos w=1u l=0.4u  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ comparator pair keeps its Vds

* ---- comparator: seq = 1 when fp > fn
xmi1 da fp tc vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ input pair: L=0.5u for offset
xmi2 o  fn tc vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ (a few mV against +-90 mV)
xmp1 da da vdd vdd sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ mirror
xmp2 o  da vdd vdd sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbc tc vbn vss vss sg13_lv_nmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ quarter-unit bottom, no cascode:
*                                                    tc sits at 0.38-0.58 V: no room for one at slow_cold
xmp3 s2 o vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ second stage: twice the mirror, so
xmcs s2 vbc xs vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ it balances the 25 uA quarter unit
xmbs xs vbn vss vss sg13_lv_nmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ at the mirror's balance point
xi1  seq s2 vdd vss sg13g2_inv_1                                                      $ clean CMOS level

.ends addivq_seq
