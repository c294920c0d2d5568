* ----------------------------------------------------------------
* stability.sp: injection amplifier ringing, bias overshoot
* ----------------------------------------------------------------
* 12 ns and the kick at 6 ns: meas/stability.py reads the same numbers.
.include ip/addivq.sp

* ---- bias_overshoot_pct: the whole divider from the supply ramp, LO at zero amplitude
* behind its 2 x 50 ohm, band 1 (as op235), no kick
.param finj=23.5e9 b1=0 b0=1 b1s=0 b0s=1 tsw1=1 tsw2=2 kip=0 kqp=0 tkick=0.5n
.include benches/addivq_tb.inc
.param ainj=0

* ---- inj_ring_mv: addivq_inj with its input open, on its own addivq_bias, driving the
* mixer gates of an addivq_core whose tail gate is tied to vss (no oscillation, so no 2f
* on agp, agn); the same supply and a reference of its own.
.param tka=6n                                         $ kick: after the bias has settled
vrefa vrefa 0 {vdd}
irefa vrefa arefa 100u
xbiasa arefa avbt avbn avbc avbm avcmi vdd vss addivq_bias vbm_ua=4   $ as in the top level
xinja  ainp ainn agp agn avcmi avbm avbn avbc vdd vss addivq_inj
* Input open: only a DC path for the floating bottom plates of the input MIMs.
rinpa  ainp vss 1e12                                  $ 1 Tohm: DC only
rinna  ainn vss 1e12
* core, band 1 (t = 011), tail gate at vss; its four tank inductors and the 2f resonator
xcorea aip ain aqp aqn agp agn vss vss vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vdd vss acs atd
+ addivq_core
xlipa  vdd aip addivq_ind l=450p
xlina  vdd ain addivq_ind l=450p
xlqpa  vdd aqp addivq_ind l=450p
xlqna  vdd aqn addivq_ind l=450p
xlresa acs atd addivq_ind l=300p
* kick: 1 mA for 20 ps (20 fC), as the fixture's, into the pair's input gate node
ikga   0 xinja.gip pwl(0 0 {tka} 0 {tka+1p} 1m {tka+21p} 1m {tka+22p} 0)

.save v(agp) v(agn) v(xinja.gip) v(xdut.vbn) v(xdut.vbc) v(xdut.vbt) v(xdut.vbm)
.tran 1p 12n 0 1p
.control
run
write stability.raw v(agp) v(agn) v(xinja.gip) v(xdut.vbn) v(xdut.vbc) v(xdut.vbt) v(xdut.vbm)
.endc
.end
