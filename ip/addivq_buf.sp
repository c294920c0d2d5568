* addivq_buf: CML output buffer of addivq with polarity select (IHP SG13G2, sg13_lv devices)
*
* Two NMOS input pairs share one pair of rppd loads; pair A is direct, pair B is crossed.
* The tail is 20 units (2.0 mA, see addivq_bias for the unit) whose bottoms are shared and
* whose cascode fingers come twice, one set under each pair, with their gates on sel and selb
* instead of vbc: the selected set is on (gate at vdd), the other is off (gate at vss) and
* its pair carries no current.
*   sel = vdd, selb = vss : outp in phase with inp (direct)
*   sel = vss, selb = vdd : outp in phase with inn (inverted)
* Why the cascode gates are not switched between vbc and vss: the cascode gates of 20 units
* hold about 0.25 pF, and taking that charge from the shared vbc line on a select change
* pulled vbc from 0.93 V to 0.32 V for about 8 ns with two Q buffers (tt). Steered by sel and
* selb, the charge comes from the select drivers and vbn moves by less than 30 mV. With the
* pair's source at 0.23-0.26 V at the zero crossing at slow corners, a cascode at vbc would
* sit in triode anyway; with the steering fingers in its place the tail gives 1.84-2.17 mA
* over the corners (tt 2.04 mA).
* Every input pin sees one device of the on pair and one of the off pair in either state, so
* the load on the tank does not depend on sel. All four buffers of addivq are this cell; the
* I buffers have sel tied to vdd and selb to vss.
*
* Ports
*   inp, inn     from a tank (DC = vdd, 0.3-0.5 V peak each side at 10.8-12.8 GHz)
*   outp, outn   output, DC = vdd - I*R/2 (about vdd - 0.26 V); specified load 50 fF a pin
*   sel, selb    static CMOS select from addivq_ctrl; each is one 80u/0.13u gate (0.12 pF on,
*                0.05 pF off) and a 0.15 pF decoupling MIM
*   vbn          unit bottom gate from addivq_bias
*   vbc          unit cascode gate: not used inside (see above); kept so that the cell's ports
*                stay those of the architecture
*   vdd, vss

.subckt addivq_buf inp inn outp outn sel selb vbn vbc vdd vss

* Loads: 261 ohm at tt (238 at bcs, 284 at wcs). The output pole with 50 fF + devices sits
* near 9 GHz: the fundamental is what counts, and 261 ohm x 2 mA gives 324-376 mV differential
* peak at 12.8 GHz over the corners with 0.3 V a side. W=3u keeps the current density at
* 0.33 mA/um.
xrp  vdd outp vss rppd w=3u l=2.75u
xrn  vdd outn vss rppd w=3u l=2.75u

* Input pairs: W=8u L=0.13u, 4 fingers of 2u (drains inside). Minimum L for speed; 8u switches
* the whole tail with 0.3 V a side and loads each input pin with about 19.5 fF (on and off
* device together). Wider pairs would lift the tail node (0.23 V at the zero crossing at
* slow_cold with 8u) at about 2.4 fF per um more on every tank node.
xm1  outn inp sa vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u    $ pair A (direct)
xm2  outp inn sa vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xm3  outp inp sb vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u    $ pair B (crossed)
xm4  outn inn sb vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* Tail: 20 unit bottoms in one device (current only, no matching role) on the shared node x;
* the cascode fingers of the 20 units, one set a pair, are the steering switches.
xmt  x  vbn  vss vss sg13_lv_nmos w=80u l=0.4u  ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u   $ 20 unit bottoms: 2.0 mA
xswa sa sel  x   vss sg13_lv_nmos w=80u l=0.13u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u   $ 20 unit cascodes, pair A: on with sel
xswb sb selb x   vss sg13_lv_nmos w=80u l=0.13u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u   $ 20 unit cascodes, pair B: on with selb

* Select decoupling: the steering gate sits in triode, so 2f ripple coupled onto sel from x
* and sa moves the tail current. Driven through a select inverter (Q buffers) rather than
* tied to vdd (I buffers), that made the Q output 0.08 dB smaller than the I output (tt);
* 0.15 pF on each select pin brings it to 0.03 dB.
xcs  sel  vss cap_cmim w=10u l=10u                  $ 0.15 pF
xcsb selb vss cap_cmim w=10u l=10u                  $ 0.15 pF

.ends addivq_buf
