* addivq_tb.inc: the specification's test fixture around the top level addivq, shared by
* every bench deck. The including deck sets, before this file:
*   vdd               supply (signoff's corner parameter)
*   finj              injection frequency
*   b1, b0            band pins, 0 or 1 (band = 2*b1 + b0)
*   b1s, b0s, tsw1, tsw2   band pins between tsw1 and tsw2 (a band change; tsw1 past the
*                     stop time keeps the band static)
*   kip, kqp          the 20 ps kick into the I tank (ip) or the Q tank (qp), in A, at tkick
* Start from a supply ramp with the injection on: no .ic, one deterministic kick.
vdd vdd 0 pwl(0 0 200p {vdd})
vss vss 0 0
* iref from its own source, so that vdd's current is the supply current alone
vref vref 0 {vdd}
iref vref iref 100u
* band pins: static CMOS levels that follow the supply ramp, changed at tsw1 and back at tsw2
vb1 band1 0 pwl(0 0 200p {vdd*b1} {tsw1} {vdd*b1} {tsw1+20p} {vdd*b1s} {tsw2} {vdd*b1s} {tsw2+20p} {vdd*b1})
vb0 band0 0 pwl(0 0 200p {vdd*b0} {tsw1} {vdd*b0} {tsw1+20p} {vdd*b0s} {tsw2} {vdd*b0s} {tsw2+20p} {vdd*b0})
* injection: 200 mV differential peak (+-100 mV EMF a side) behind 2 x 50 ohm
vsp sp 0 sin(0 0.1 {finj})
vsn sn 0 sin(0 -0.1 {finj})
rsp sp inp 50
rsn sn inn 50
xdut vdd vss inp inn iref band1 band0 rxi_p rxi_n rxq_p rxq_n txi_p txi_n txq_p txq_n addivq
* the specification's load: 50 fF on each output pin
cl1 rxi_p 0 50f
cl2 rxi_n 0 50f
cl3 rxq_p 0 50f
cl4 rxq_n 0 50f
cl5 txi_p 0 50f
cl6 txi_n 0 50f
cl7 txq_p 0 50f
cl8 txq_n 0 50f
* the kick: a 20 ps current pulse into a tank node, a stand-in for noise
ikip 0 xdut.ip pwl(0 0 {tkick} 0 {tkick+1p} {kip} {tkick+21p} {kip} {tkick+22p} 0)
ikqp 0 xdut.qp pwl(0 0 {tkick} 0 {tkick+1p} {kqp} {tkick+21p} {kqp} {tkick+22p} 0)
.option method=gear reltol=1e-4
.save v(rxi_p) v(rxi_n) v(rxq_p) v(rxq_n) v(txi_p) v(txi_n) v(txq_p) v(txq_n) i(vdd)
.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.seq)
