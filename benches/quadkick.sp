quadkick: the delivered I/Q sequence against the core's start (design review D3, D6)
* Four runs at 23.5 GHz, each from the supply ramp (meas/quadkick.py judges each):
*   kick_ip  band 1, the 20 ps kick into the I tank (ip)
*   kick_qp  band 1, the kick into the Q tank (qp): the core starts in the other sequence
*   band121  band 1, kick into ip, band 2 from 8 ns to 14 ns, band 1 again to the end
*   skew     band 1, kick into ip, with the Q tanks' inductance 1 % low and 10 fF more on ip
*            (routing asymmetry)
* The delivered sequence must be RX-Q (and TX-Q) lagging I by 90 deg in all of them.
.include ip/addivq.sp
.param finj=23.5e9 tstop=16n b1=0 b0=1 b1s=0 b0s=1 tsw1=1 tsw2=2 kip=1m kqp=0 tkick=0.5n
.param skew=0
.include benches/addivq_tb.inc
* skew run only (skew = 1): 1 % I/Q inductance mismatch, as 100 x 450 pH in parallel with
* each Q tank's inductor (450 pH || 45 nH = 0.99 x 450 pH), and 10 fF of routing on ip.
lskqp vdd xdut.qp {45n/(skew+1e-9)}
lskqn vdd xdut.qn {45n/(skew+1e-9)}
cskip xdut.ip 0 {10f*skew}
.tran 1p 16n 0 1p
.control
run
write kick_ip.raw v(rxi_p) v(rxi_n) v(rxq_p) v(rxq_n) v(txi_p) v(txi_n) v(txq_p) v(txq_n) i(vdd) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.seq)
alterparam kip=0
alterparam kqp=1m
reset
run
write kick_qp.raw v(rxi_p) v(rxi_n) v(rxq_p) v(rxq_n) v(txi_p) v(txi_n) v(txq_p) v(txq_n) i(vdd) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.seq)
alterparam kip=1m
alterparam kqp=0
alterparam b1s=1
alterparam b0s=0
alterparam tsw1=8n
alterparam tsw2=14n
alterparam tstop=24n
reset
tran 1p 24n 0 1p
write band121.raw v(rxi_p) v(rxi_n) v(rxq_p) v(rxq_n) v(txi_p) v(txi_n) v(txq_p) v(txq_n) i(vdd) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.seq)
alterparam b1s=0
alterparam b0s=1
alterparam tsw1=1
alterparam tsw2=2
alterparam skew=1
reset
tran 1p 16n 0 1p
write skew.raw v(rxi_p) v(rxi_n) v(rxq_p) v(rxq_n) v(txi_p) v(txi_n) v(txq_p) v(txq_n) i(vdd) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.seq)
.endc
.end
