op235: addivq locked at 23.5 GHz in band 1
* ----------------------------------------------------------------
* op235.sp: 23.5 GHz in band 1, the nearest centre
* ----------------------------------------------------------------
* 23.5 GHz and 14 ns (meas/lockrun.py, STOP): meas/op235.py reads the same two numbers.
.include ip/addivq.sp
.param finj=23.5e9 tstop=14n b1=0 b0=1 b1s=0 b0s=1 tsw1=1 tsw2=2 kip=1m kqp=0 tkick=0.5n
.include benches/addivq_tb.inc
.tran 1p {tstop} 0 1p
.control
run
write op235.raw v(rxi_p) v(rxi_n) v(rxq_p) v(rxq_n) v(txi_p) v(txi_n) v(txq_p) v(txq_n) i(vdd) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(xdut.seq) i(v.xdut.vscore) i(v.xdut.vsinj) i(v.xdut.vsbuf) i(v.xdut.vsseq) i(v.xdut.vsbias) i(v.xdut.vsctrl)
.endc
.end
