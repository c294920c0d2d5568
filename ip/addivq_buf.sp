* ----------------------------------------------------------------
* addivq_buf.sp: CML output buffer with polarity select
* ----------------------------------------------------------------
* sel = vdd: outp follows inp (direct); selb = vdd: outp follows inn.
* The select steers the tail's cascode fingers, not a switched vbc: moving
* 0.25 pF of cascode gates pulled the shared vbc line from 0.93 to 0.32 V
* for 8 ns (tt). Each input pin sees one device of the on pair and one of the
* off pair, so the tank load does not depend on sel.

.subckt addivq_buf inp inn outp outn sel selb vbn vdd vss

* loads: 261 ohm (238 bcs, 284 wcs)
* Output pole near 9 GHz with 55 fF: the fundamental counts.
xrp   vdd  outp vss rppd         w=3u  l=2.75u
xrn   vdd  outn vss rppd         w=3u  l=2.75u

* input pairs: 8u each, 2 x 4u
* Separate two-finger instances: each finger's length varies on its own
* (doc/failures.md, 11). 8u switches the tail with 0.3 V a side.
xm1a  outn inp  sa  vss sg13_lv_nmos w=4u  l=0.13u ng=2  ad=0.76p as=1.36p pd=4.76u ps=9.36u   $ pair A, direct
xm1b  outn inp  sa  vss sg13_lv_nmos w=4u  l=0.13u ng=2  ad=0.76p as=1.36p pd=4.76u ps=9.36u
xm2a  outp inn  sa  vss sg13_lv_nmos w=4u  l=0.13u ng=2  ad=0.76p as=1.36p pd=4.76u ps=9.36u
xm2b  outp inn  sa  vss sg13_lv_nmos w=4u  l=0.13u ng=2  ad=0.76p as=1.36p pd=4.76u ps=9.36u
xm3a  outp inp  sb  vss sg13_lv_nmos w=4u  l=0.13u ng=2  ad=0.76p as=1.36p pd=4.76u ps=9.36u   $ pair B, crossed
xm3b  outp inp  sb  vss sg13_lv_nmos w=4u  l=0.13u ng=2  ad=0.76p as=1.36p pd=4.76u ps=9.36u
xm4a  outn inn  sb  vss sg13_lv_nmos w=4u  l=0.13u ng=2  ad=0.76p as=1.36p pd=4.76u ps=9.36u
xm4b  outn inn  sb  vss sg13_lv_nmos w=4u  l=0.13u ng=2  ad=0.76p as=1.36p pd=4.76u ps=9.36u

* tail: 18 bias units, 1.8 mA
* 18 (not 20): 300 mV or more at every corner pays for the 6 mA core tail.
xmt   x    vbn  vss vss sg13_lv_nmos w=72u l=0.4u  ng=18 ad=13.7p as=14.8p pd=78.8u ps=86.6u  $ unit bottoms
xswa  sa   sel  x   vss sg13_lv_nmos w=72u l=0.13u ng=18 ad=13.7p as=14.8p pd=78.8u ps=86.6u  $ cascodes, pair A
xswb  sb   selb x   vss sg13_lv_nmos w=72u l=0.13u ng=18 ad=13.7p as=14.8p pd=78.8u ps=86.6u  $ cascodes, pair B

* select decoupling: 0.15 pF each
* The steering gate sits in triode; 2f ripple on sel moved the Q outputs
* 0.08 dB against I, and 0.15 pF brings it to 0.03 dB (tt).
xcs   sel  vss          cap_cmim     w=10u l=10u
xcsb  selb vss          cap_cmim     w=10u l=10u

.ends addivq_buf
