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
* trim codes: sign and four bits each, 0 unless a deck sets them after this file
.param tn4=0 tn3=0 tn2=0 tn1=0 tn0=0 tr4=0 tr3=0 tr2=0 tr1=0 tr0=0
vtn4 trim_n4 0 {vdd*tn4}
vtn3 trim_n3 0 {vdd*tn3}
vtn2 trim_n2 0 {vdd*tn2}
vtn1 trim_n1 0 {vdd*tn1}
vtn0 trim_n0 0 {vdd*tn0}
vtr4 trim_r4 0 {vdd*tr4}
vtr3 trim_r3 0 {vdd*tr3}
vtr2 trim_r2 0 {vdd*tr2}
vtr1 trim_r1 0 {vdd*tr1}
vtr0 trim_r0 0 {vdd*tr0}
xdut vdd vss inp inn iref band1 band0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ rxi_p rxi_n rxq_p rxq_n txi_p txi_n txq_p txq_n addivq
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
* the forced start: half the input into the tanks, Q lagging I (force 1) or leading
* (force -1), to 3 ns and gone by 3.5 ns; force 0 leaves the start to the kick
.param force=0 fa=0.5m
bfip 0 xdut.ip i = {fa*abs(force)}*sin({pi*finj}*time)*max(0, min(1, (3.5n - time)/0.5n))
bfin 0 xdut.in i = {-fa*abs(force)}*sin({pi*finj}*time)*max(0, min(1, (3.5n - time)/0.5n))
bfqp 0 xdut.qp i = {fa*abs(force)}*sin({pi*finj}*time - {force}*pi/2)*max(0, min(1, (3.5n - time)/0.5n))
bfqn 0 xdut.qn i = {-fa*abs(force)}*sin({pi*finj}*time - {force}*pi/2)*max(0, min(1, (3.5n - time)/0.5n))
.option method=gear reltol=1e-4
.save v(rxi_p) v(rxi_n) v(rxq_p) v(rxq_n) v(txi_p) v(txi_n) v(txq_p) v(txq_n) i(vdd)
.save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.seq)
* supply split: the top level's 0 V sources (op235 writes them)
.save i(v.xdut.vscore) i(v.xdut.vsinj) i(v.xdut.vsbuf) i(v.xdut.vsseq) i(v.xdut.vsbias) i(v.xdut.vsctrl)
