* ----------------------------------------------------------------
* addivq.sp: top level, blocks and estimated wire loads
* ----------------------------------------------------------------

.subckt addivq vdd vss inp inn iref band1 band0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0 rxi_p rxi_n rxq_p rxq_n txi_p txi_n txq_p txq_n

* supply split: 0 V sources
* One a block group, so that op235 measures each group's supply current.
vscore vdd vdd_core 0                                      $ core, tank inductors
vsinj  vdd vdd_inj  0                                      $ injection amplifier
vsbuf  vdd vdd_buf  0                                      $ the four buffers
vsseq  vdd vdd_seq  0                                      $ sequence detector
vsbias vdd vdd_bias 0                                      $ bias
vsctrl vdd vdd_ctrl 0                                      $ control logic

* bias, injection, control, core
* vbm_ua = 4: mixer gates 50 mV above vdd - |Vtp| (doc/failures.md, 9).
xbias  iref vbt vbn vbc vbm vcmi vdd_bias vss              addivq_bias vbm_ua=4
xinj   inp inn gp gn vcmi vbm vbn vbc vdd_inj vss          addivq_inj
xctrl  band1 band0 seq trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ t2 t1 t0 tb2 tb1 tb0 sel selb ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0 vdd_ctrl vss addivq_ctrl
xcore  ip in qp qn gp gn vbt t2 t1 t0 tb2 tb1 tb0 ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0 vdd_core vss cs td
+ addivq_core

* tank inductors and 2f resonator
xlip   vdd_core ip  addivq_ind l=450p
xlin   vdd_core in  addivq_ind l=450p
xlqp   vdd_core qp  addivq_ind l=450p
xlqn   vdd_core qn  addivq_ind l=450p
xlres  cs  td  addivq_ind l=300p                         $ 300 pH: stiffest with the 5 mA tail (doc/failures.md, 25.2)

* sequence detector
xseq   ip in qp qn seq vbn vbc vdd_seq vss                 addivq_seq

* output buffers, all four identical
* I buffers tied direct; Q buffers follow the sequence.
xbri   ip in rxi_p rxi_n vdd_buf vss vbn vdd_buf vss       addivq_buf
xbti   ip in txi_p txi_n vdd_buf vss vbn vdd_buf vss       addivq_buf
xbrq   qp qn rxq_p rxq_n sel selb vbn vdd_buf vss          addivq_buf
xbtq   qp qn txq_p txq_n sel selb vbn vdd_buf vss          addivq_buf

* estimated wire loads (doc/floorplan.md)
* Stand-ins until the blocks are drawn; none lies inside the core.
cwip   ip    vss 20f                                       $ tank runs, 100 um
cwin   in    vss 20f
cwqp   qp    vss 20f
cwqn   qn    vss 20f
cwgp   gp    vss 10f                                       $ injection to mixer gates
cwgn   gn    vss 10f
cwcs   cs    vss 10f                                       $ resonator runs
cwtd   td    vss 10f
cwo1   rxi_p vss 5f                                        $ buffer to pin
cwo2   rxi_n vss 5f
cwo3   rxq_p vss 5f
cwo4   rxq_n vss 5f
cwo5   txi_p vss 5f
cwo6   txi_n vss 5f
cwo7   txq_p vss 5f
cwo8   txq_n vss 5f

.ends addivq
