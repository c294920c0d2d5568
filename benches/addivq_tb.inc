* ----------------------------------------------------------------
* addivq_tb.inc: the specification's fixture around addivq
* ----------------------------------------------------------------
* Start from a supply ramp with the injection on: no .ic, one deterministic kick.
* The including deck sets vdd, finj, b1, b0, b1s, b0s, tsw1, tsw2, kip, kqp and tkick.
vdd vdd 0 pwl(0 0 200p {vdd})                         $ vdd: the corner's supply
vss vss 0 0
* iref from its own source, so that vdd's current is the supply current alone
vref vref 0 pwl(0 0 200p {vdd})
iref vref iref pwl(0 0 200p 100u)
* band pins: band = 2*b1 + b0, b1s b0s between tsw1 and tsw2 (static: tsw1 past the stop)
vb1 band1 0 pwl(0 0 200p {vdd*b1} {tsw1} {vdd*b1} {tsw1+20p} {vdd*b1s} {tsw2} {vdd*b1s} {tsw2+20p} {vdd*b1})
vb0 band0 0 pwl(0 0 200p {vdd*b0} {tsw1} {vdd*b0} {tsw1+20p} {vdd*b0s} {tsw2} {vdd*b0s} {tsw2+20p} {vdd*b0})
* injection at finj behind 2 x 50 ohm; ainj = 0 leaves the source in place at zero amplitude.
* A deck changes ainj after this file: ngspice keeps the last .param of a name.
.param ainj=0.1                                       $ V EMF a side: 200 mV differential peak
vsp sp 0 sin(0 {ainj} {finj})
vsn sn 0 sin(0 {-ainj} {finj})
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
* the kick: 20 ps into ip (kip) or qp (kqp), in A, at tkick; a stand-in for noise
ikip 0 xdut.ip pwl(0 0 {tkick} 0 {tkick+1p} {kip} {tkick+21p} {kip} {tkick+22p} 0)
ikqp 0 xdut.qp pwl(0 0 {tkick} 0 {tkick+1p} {kqp} {tkick+21p} {kqp} {tkick+22p} 0)
.option method=gear reltol=1e-4
.save v(rxi_p) v(rxi_n) v(rxq_p) v(rxq_n) v(txi_p) v(txi_n) v(txq_p) v(txq_n) i(vdd)
.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.seq)
* supply split: the top level's 0 V sources (op235 writes them)
.save i(v.xdut.vscore) i(v.xdut.vsinj) i(v.xdut.vsbuf) i(v.xdut.vsseq) i(v.xdut.vsbias) i(v.xdut.vsctrl)
