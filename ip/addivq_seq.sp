* ----------------------------------------------------------------
* addivq_seq.sp: I/Q sequence detector, two CML latches
* ----------------------------------------------------------------

.subckt addivq_seq ip in qp qn seq vbn vbc vdd vss

* ---- latch A: clock I, data Q
* At the tanks' DC level (vdd) the clock pair would have no Vds: its gates are AC-coupled
* and biased at vck = 0.88 vdd. Each MIM has its top plate on the tank.
xcap  ip  gap         cap_cmim     w=2.5u l=2.5u                                                  $ 9.8 fF: 45 % of the swing
xcan  in  gan         cap_cmim     w=2.5u l=2.5u
cbap  gap vss         1f                                                                          $ bottom plate, 10 % until layout
cban  gan vss         1f
xrbap vck gap vss     rppd         w=0.5u l=38u                                                   $ 19 kohm: corner near 0.5 GHz
xrban vck gan vss     rppd         w=0.5u l=38u
xrlap vdd ap  vss     rppd         w=0.5u l=4u                                                    $ 2.2 kohm: 0.2 V at 100 uA
xrlan vdd an  vss     rppd         w=0.5u l=4u
xmtap an  qp  sta vss sg13_lv_nmos w=1u   l=0.13u      ad=0.34p as=0.34p pd=2.68u  ps=2.68u       $ track pair: small tank load
xmtan ap  qn  sta vss sg13_lv_nmos w=1u   l=0.13u      ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xmrap an  ap  sra vss sg13_lv_nmos w=4u   l=0.13u      ad=1.36p as=1.36p pd=8.68u  ps=8.68u       $ regeneration pair
xmran ap  an  sra vss sg13_lv_nmos w=4u   l=0.13u      ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xmkap sta gap ta  vss sg13_lv_nmos w=6u   l=0.13u      ad=2.04p as=2.04p pd=12.68u ps=12.68u      $ clock pair: ta >= 0.34 V at slow_cold
xmkan sra gan ta  vss sg13_lv_nmos w=6u   l=0.13u      ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmca  ta  vbc xa  vss sg13_lv_nmos w=4u   l=0.13u      ad=1.36p as=1.36p pd=8.68u  ps=8.68u       $ unit cascode
xmba  xa  vbn vss vss sg13_lv_nmos w=4u   l=0.4u       ad=1.36p as=1.36p pd=8.68u  ps=8.68u       $ unit bottom

* ---- latch B: clock Q, data I
* Every tank pin carries one clock and one data gate: I and Q are loaded alike.
xcbp  qp  gbp         cap_cmim     w=2.5u l=2.5u
xcbn  qn  gbn         cap_cmim     w=2.5u l=2.5u
cbbp  gbp vss         1f
cbbn  gbn vss         1f
xrbbp vck gbp vss     rppd         w=0.5u l=38u
xrbbn vck gbn vss     rppd         w=0.5u l=38u
xrlbp vdd bp  vss     rppd         w=0.5u l=4u
xrlbn vdd bn  vss     rppd         w=0.5u l=4u
xmtbp bn  ip  stb vss sg13_lv_nmos w=1u   l=0.13u      ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xmtbn bp  in  stb vss sg13_lv_nmos w=1u   l=0.13u      ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xmrbp bn  bp  srb vss sg13_lv_nmos w=4u   l=0.13u      ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xmrbn bp  bn  srb vss sg13_lv_nmos w=4u   l=0.13u      ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xmkbp stb gbp tb  vss sg13_lv_nmos w=6u   l=0.13u      ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmkbn srb gbn tb  vss sg13_lv_nmos w=6u   l=0.13u      ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmcb  tb  vbc xb  vss sg13_lv_nmos w=4u   l=0.13u      ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xmbb  xb  vbn vss vss sg13_lv_nmos w=4u   l=0.4u       ad=1.36p as=1.36p pd=8.68u  ps=8.68u

* ---- clock bias: vck = 0.88 vdd
xrd1  vdd vck vss     rppd         w=0.5u l=20u                                                   $ 10.3 kohm
xrd2  vck vss vss     rppd         w=0.5u l=28.4u                                            b=4  $ 74 kohm, 5 segments
xcd   vck vss         cap_cmim     w=8u   l=8u                                                    $ 97 fF: holds vck at 2f

* ---- sum A - B, low-pass
* A - B is odd in the I/Q phase: the latches' delays cancel, so it changes sign only at
* 0 and 180 degrees and peaks near +-90.
xrf1  ap  fp  vss     rppd         w=0.5u l=30u                                                   $ 15 kohm each
xrf2  bn  fp  vss     rppd         w=0.5u l=30u
xrf3  an  fn  vss     rppd         w=0.5u l=30u
xrf4  bp  fn  vss     rppd         w=0.5u l=30u
xcf   fp  fn          cap_cmim     w=3u   l=3u                                                    $ 14 fF: about 0.3 ns
cbf   fn  vss         1.4f                                                                        $ bottom plate, 10 %
xmclp fp  vbc xlp vss sg13_lv_nmos w=1u   l=0.13u      ad=0.34p as=0.34p pd=2.68u  ps=2.68u       $ level shift: 0.19 V
xmblp xlp vbn vss vss sg13_lv_nmos w=1u   l=0.4u       ad=0.34p as=0.34p pd=2.68u  ps=2.68u       $ for the pair's Vds
xmcln fn  vbc xln vss sg13_lv_nmos w=1u   l=0.13u      ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xmbln xln vbn vss vss sg13_lv_nmos w=1u   l=0.4u       ad=0.34p as=0.34p pd=2.68u  ps=2.68u

* ---- comparator: seq = 1 (Q lags I) when fp > fn
xmi1  da  fp  tc  vss sg13_lv_nmos w=4u   l=0.5u       ad=1.36p as=1.36p pd=8.68u  ps=8.68u       $ L=0.5u: offset of a few mV
xmi2  o   fn  tc  vss sg13_lv_nmos w=4u   l=0.5u       ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xmp1  da  da  vdd vdd sg13_lv_pmos w=2u   l=0.3u       ad=0.68p as=0.68p pd=4.68u  ps=4.68u       $ mirror
xmp2  o   da  vdd vdd sg13_lv_pmos w=2u   l=0.3u       ad=0.68p as=0.68p pd=4.68u  ps=4.68u
xmbc  tc  vbn vss vss sg13_lv_nmos w=1u   l=0.4u       ad=0.34p as=0.34p pd=2.68u  ps=2.68u       $ no cascode: no room at slow_cold
xmp3  s2  o   vdd vdd sg13_lv_pmos w=4u   l=0.3u  ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u       $ second stage: twice the mirror
xmcs  s2  vbc xs  vss sg13_lv_nmos w=1u   l=0.13u      ad=0.34p as=0.34p pd=2.68u  ps=2.68u       $ quarter unit
xmbs  xs  vbn vss vss sg13_lv_nmos w=1u   l=0.4u       ad=0.34p as=0.34p pd=2.68u  ps=2.68u
xi1   seq s2  vdd vss sg13g2_inv_1                                                                $ CMOS level

.ends addivq_seq
