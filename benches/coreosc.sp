coreosc: drawn core free-running from the supply ramp, four bands
* ----------------------------------------------------------------
* coreosc.sp: drawn core start-up, four bands at once
* ----------------------------------------------------------------
* Four copies of the core, one a band, on one bias block; no injection.
* addivq_ind and addivq_bias come from the configuration's spice includes.
vdd   vdd  0    pwl(0 0 200p {vdd})
vss   vss  0    0
vref  vref 0    pwl(0 0 200p {vdd})
iref  vref iref pwl(0 0 200p 100u)
xbias iref vbt vbn vbc vbm vcmi vdd vss addivq_bias vbm_ua=4   $ as in the top level

* band codes: t2 t1 t0 (tb the complements)
* band 0 = 111 (all units on), 1 = 011, 2 = 001, 3 = 000
.subckt coreosc_band vdd vss vbt vbm t2 t1 t0 tb2 tb1 tb0
xcore ip in qp qn gp gn vbt t2 t1 t0 tb2 tb1 tb0 vss vss vss vss vss vss vss vss vdd vss cs td addivq_core
xlip  vdd ip  addivq_ind l=450p
xlin  vdd in  addivq_ind l=450p
xlqp  vdd qp  addivq_ind l=450p
xlqn  vdd qn  addivq_ind l=450p
xlres cs  td  addivq_ind l=300p
* mixer gates: vbm through the injection amplifier's 2.7 kohm; its 216 fF
* output MIMs to the drains, which the drain inductors hold at vdd
xrbp  vbm  gp   vss rppd     w=0.5u l=5u
xrbn  vbm  gn   vss rppd     w=0.5u l=5u
xcop  gp   vdd      cap_cmim w=12u  l=12u
xcon  gn   vdd      cap_cmim w=12u  l=12u
* 20 fF a tank node: the runs to the inductors (doc/floorplan.md, 3)
cwip  ip   vss  20f
cwin  in   vss  20f
cwqp  qp   vss  20f
cwqn  qn   vss  20f
.ends coreosc_band

xb0 vdd vss vbt vbm vdd vdd vdd vss vss vss coreosc_band
xb1 vdd vss vbt vbm vss vdd vdd vdd vss vss coreosc_band
xb2 vdd vss vbt vbm vss vss vdd vdd vdd vss coreosc_band
xb3 vdd vss vbt vbm vss vss vss vdd vdd vdd coreosc_band

.option method=gear reltol=1e-4
.save v(xb0.ip) v(xb0.in) v(xb0.qp) v(xb0.qn) v(xb1.ip) v(xb1.in) v(xb1.qp) v(xb1.qn)
.save v(xb2.ip) v(xb2.in) v(xb2.qp) v(xb2.qn) v(xb3.ip) v(xb3.in) v(xb3.qp) v(xb3.qn)
.tran 1p 10n 0 1p
.control
run
* peaks over the last 2 ns of 10 (band 0 at slow_hot starts near 6.5 ns)
let di0 = abs(v(xb0.ip) - v(xb0.in))
let dq0 = abs(v(xb0.qp) - v(xb0.qn))
meas tran pi0 max di0 from=8n to=10n
meas tran pq0 max dq0 from=8n to=10n
let di1 = abs(v(xb1.ip) - v(xb1.in))
let dq1 = abs(v(xb1.qp) - v(xb1.qn))
meas tran pi1 max di1 from=8n to=10n
meas tran pq1 max dq1 from=8n to=10n
let di2 = abs(v(xb2.ip) - v(xb2.in))
let dq2 = abs(v(xb2.qp) - v(xb2.qn))
meas tran pi2 max di2 from=8n to=10n
meas tran pq2 max dq2 from=8n to=10n
let di3 = abs(v(xb3.ip) - v(xb3.in))
let dq3 = abs(v(xb3.qp) - v(xb3.qn))
meas tran pi3 max di3 from=8n to=10n
meas tran pq3 max dq3 from=8n to=10n
let band0_mv = 1000*min(pi0, pq0)
let band1_mv = 1000*min(pi1, pq1)
let band2_mv = 1000*min(pi2, pq2)
let band3_mv = 1000*min(pi3, pq3)
let min_swing_mv = min(min(band0_mv, band1_mv), min(band2_mv, band3_mv))
print band0_mv band1_mv band2_mv band3_mv min_swing_mv
.endc
.end
