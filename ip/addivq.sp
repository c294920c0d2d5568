* addivq: divide-by-two quadrature injection-locked frequency divider (top level).
* It only instantiates the blocks, each in its own file in ip/.
*   inp, inn     LO input, 22-25 GHz, AC-coupled (200 mV differential peak behind 2 x 50 ohm)
*   iref         100 uA into the pin
*   band1 band0  static CMOS range select: 0 -> 21.7, 1 -> 22.95, 2 -> 24.2, 3 -> 25.5 GHz centre
*   rx*, tx*     four differential outputs at f_in/2; RX-Q lags RX-I by 90 deg, TX likewise
.subckt addivq vdd vss inp inn iref band1 band0 rxi_p rxi_n rxq_p rxq_n txi_p txi_n txq_p txq_n

* vbm_ua = 4 (not the bias block's default 11) puts the mixers' gate bias about 50 mV above
* vdd - |Vtp|: less mean conduction loss on the tanks; at slow_hot 22.0 GHz then locks in band 1
* and 23.0 GHz no longer locks in band 1 without quadrature (docs/failures.md, 9).
xbias iref vbt vbn vbc vbm vcmi vdd vss addivq_bias vbm_ua=4
xinj  inp inn gp gn vcmi vbm vbn vbc vdd vss addivq_inj
xctrl band1 band0 seq t2 t1 t0 tb2 tb1 tb0 sel selb vdd vss addivq_ctrl
xcore ip in qp qn gp gn vbt t2 t1 t0 tb2 tb1 tb0 vdd vss cs td addivq_core

* Tank inductors, one from vdd to each tank node, and the 2f resonator from cs to td.
xlip  vdd ip addivq_ind l=450p
xlin  vdd in addivq_ind l=450p
xlqp  vdd qp addivq_ind l=450p
xlqn  vdd qn addivq_ind l=450p
xlres cs td addivq_ind l=400p

* Sequence detector: samples the core's Q with I; ctrl turns it into the Q buffers' select.
xseq  ip in qp qn seq vbn vbc vdd vss addivq_seq

* Output buffers, all four identical so that the I and Q tanks see the same load.
* The I buffers' select is tied to direct; the Q buffers' select follows the sequence.
xbri  ip in rxi_p rxi_n vdd vss vbn vbc vdd vss addivq_buf
xbti  ip in txi_p txi_n vdd vss vbn vbc vdd vss addivq_buf
xbrq  qp qn rxq_p rxq_n sel selb vbn vbc vdd vss addivq_buf
xbtq  qp qn txq_p txq_n sel selb vbn vbc vdd vss addivq_buf
.ends addivq
