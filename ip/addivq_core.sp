* addivq_core: the quadrature ILFD core (the part that is drawn).
* Two NMOS cross-coupled pairs (I on ip/in, Q on qp/qn) share one common source node cs;
* the tail device's drain td meets cs through the 2f resonator outside the core (addivq_ind).
* Four PMOS mixers close the loop ip->qp->in->qn->ip with gates gp, gn, gp, gn: the 2f
* injection modulates their conductance and locks the pair; the shared node forces 90 deg.
* Each tank node: an inductor to vdd outside the core (addivq_ind, 450 pH, Q = 10), a fixed
* single-ended MIM to vss and one differential thermometer bank (I and Q banks identical).
* Ports as in the architecture: ip in qp qn gp gn vbt t2 t1 t0 tb2 tb1 tb0 vdd vss cs td.
* Junction geometry (ad as pd ps) follows the kit's formula for ng fingers with the inner
* diffusions as drain: wf = w/ng, ad = wf*0.19u*ng, as = wf*(0.68u+(ng-2)/2*0.38u),
* pd = (wf+0.38u)*ng, ps = 2*(wf*(2+(ng-2)/2)+0.68u+(ng-2)/2*0.38u).

.subckt addivq_core ip in qp qn gp gn vbt t2 t1 t0 tb2 tb1 tb0 vdd vss cs td

* Cross-coupled pairs. 16u/0.13u: about 1.25 mA each at balance (5 mA shared tail); the
* 0.45 V per side swing needs gm*Rp well above 2 with the mixers' conduction loss on the
* tank (4 x 10 u failed to start in band 0 and lost quadrature). Separate instances so that
* mismatch acts on each device.
XNI1 ip in cs vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
XNI2 in ip cs vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
XNQ1 qp qn cs vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
XNQ2 qn qp cs vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

* Shared tail: one device, no cascode (cs sits near 0.4 V; no room at slow_cold).
* 200u/0.4u = 50 units of the bias block's 4u/0.4u mirror device: 5.0 mA at vbt.
XNT td vbt vss vss sg13_lv_nmos w=200u l=0.4u ng=50 ad=38p as=39.2p pd=219u ps=227.6u
* td decoupling: makes td an AC ground so that the resonator inductor tunes out the
* capacitance of cs near 2f (2 pF: 6.6 ohm at 12 GHz, 3.3 ohm at 24 GHz).
XCTD td vss cap_cmim w=36.5u l=36.5u

* Mixer loop ip->qp->in->qn->ip, gates gp gn gp gn. Drain on the first node of each link,
* so every tank node carries one mixer drain and one mixer source (I and Q alike).
* 24u/0.13u: modulated conductance of about 2 mS with 0.25 V at the gates gives a
* 1.5 GHz input range (16u gave 1.0 GHz); gate at vbm ~ vdd - |Vtp| so the mixers conduct
* in short pulses (their mean conduction loads the tanks).
XPM1 ip gp qp vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
XPM2 qp gn in vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
XPM3 in gp qn vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
XPM4 qn gn ip vdd sg13_lv_pmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u

* Fixed tank capacitance, single-ended to vss: 174 fF a node (10.77u square at 1.5 fF/um2)
* sets the band centres (below). Single-ended on purpose: the tanks' common mode must be low
* impedance at 2f, or I and Q lock in phase below the range centre (a differential MIM
* here lost quadrature; see docs/failures.md).
XCFIP ip vss cap_cmim w=10.77u l=10.77u
XCFIN in vss cap_cmim w=10.77u l=10.77u
XCFQP qp vss cap_cmim w=10.77u l=10.77u
XCFQN qn vss cap_cmim w=10.77u l=10.77u

* Band banks: graded thermometer units, the same set in I and Q. t = vdd switches a unit on.
* Unit 2 (62 fF), unit 1 (53 fF), unit 0 (47 fF) give about equal steps in frequency; with
* the buffers and the sequence detector on the tanks (about 46 fF a node) the free-running
* centres are band 0 (111) 21.76, band 1 (011) 22.97, band 2 (001) 24.15, band 3 (000) 25.33
* GHz in (whole divider, gates held at vbm, tt).
XBI2 ip in t2 tb2 vss addivq_core_unit wc=6.43u
XBI1 ip in t1 tb1 vss addivq_core_unit wc=5.94u
XBI0 ip in t0 tb0 vss addivq_core_unit wc=5.60u
XBQ2 qp qn t2 tb2 vss addivq_core_unit wc=6.43u
XBQ1 qp qn t1 tb1 vss addivq_core_unit wc=5.94u
XBQ0 qp qn t0 tb0 vss addivq_core_unit wc=5.60u
.ends addivq_core

* One differential bank unit: MIM - NMOS switch - MIM between the two tank nodes of one
* pair. On (t = vdd, tb = 0): both switch terminals pulled to 0 V, each node gains about
* the MIM's value. Off (t = 0, tb = vdd): both terminals pulled to vdd, the switch is off
* with reverse-biased junctions and only its small off capacitance remains in series.
.subckt addivq_core_unit p n t tb vss wc=6u
* MIMs wc x wc at 1.5 fF/um2; top plate on the tank node.
XCA p a cap_cmim w={wc} l={wc}
XCB n b cap_cmim w={wc} l={wc}
* Bottom-plate parasitic of each MIM, about 10 % of its value, until the layout gives it.
CPA a vss {0.1*1.5e-15*(wc*1e6)*(wc*1e6)}
CPB b vss {0.1*1.5e-15*(wc*1e6)*(wc*1e6)}
* Switch 24u/0.13u: about 12 ohm on each side in series with 200-250 ohm of MIM at
* 12 GHz (switched Q near 20, above the inductor's 10).
XS a t b vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
* Level setting through 10 kohm rppd (0.5u x 20u): slow next to the 12 GHz signal.
XRA a tb vss rppd w=0.5u l=20u
XRB b tb vss rppd w=0.5u l=20u
.ends addivq_core_unit
