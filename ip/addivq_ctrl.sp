* addivq_ctrl: static control logic of addivq, kit standard cells only (sg13g2_stdcell)
*
* Band decode, thermometer with complements (band 0 is the lowest frequency, all units on):
*   band1 band0 | band | t2 t1 t0
*     0     0   |  0   |  1  1  1
*     0     1   |  1   |  0  1  1
*     1     0   |  2   |  0  0  1
*     1     1   |  3   |  0  0  0
*   t2 = !band1 & !band0,  t1 = !band1,  t0 = !(band1 & band0),  tb = complements.
* Sequence select: sel = seq (buffered), selb = !seq. seq = 1 means the core's Q lags its I by
* 90 degrees; the Q buffers (addivq_buf) then pass Q direct, else inverted, so the delivered Q
* always lags I.
*
* Ports
*   band1, band0   static CMOS band code from the user
*   seq            sequence bit from addivq_seq
*   t2 t1 t0       to the core's bank switches (about 150 fF of gate each)
*   tb2 tb1 tb0    their complements (same load)
*   sel, selb      to the select inputs of the two Q buffers: each select pin is one steering
*                  gate of 80u/0.13u (0.12 pF when on, 0.05 pF when off) and a 0.15 pF MIM,
*                  so up to 0.55 pF a line
*   vdd, vss
*
* Drive: each t/tb output is a buf_16 (output stage 11.84u/17.92u), whose 10-90 % edge into
* 150 fF is under 100 ps at tt; the decode gates are _2 cells so that each drives its buf_16
* input (about 15 fF) and the complement's inverter quickly.

.subckt addivq_ctrl band1 band0 seq t2 t1 t0 tb2 tb1 tb0 sel selb vdd vss

* decode
xg2   n2   band1 band0 vdd vss sg13g2_nor2_2       $ n2 = !band1 & !band0  (t2)
xg2b  n2b  n2          vdd vss sg13g2_inv_2        $ complement            (tb2)
xg1   n1   band1       vdd vss sg13g2_inv_2        $ n1 = !band1           (t1)
xg1b  n1b  n1          vdd vss sg13g2_inv_2        $ complement            (tb1); the pin sees one _2 input
xg0   n0   band1 band0 vdd vss sg13g2_nand2_2      $ n0 = !(band1 & band0) (t0)
xg0b  n0b  n0          vdd vss sg13g2_inv_2        $ complement            (tb0)

* drivers: 150 fF each
xd2   t2   n2   vdd vss sg13g2_buf_16
xd2b  tb2  n2b  vdd vss sg13g2_buf_16
xd1   t1   n1   vdd vss sg13g2_buf_16
xd1b  tb1  n1b  vdd vss sg13g2_buf_16
xd0   t0   n0   vdd vss sg13g2_buf_16
xd0b  tb0  n0b  vdd vss sg13g2_buf_16

* sequence select: two inverting stages to sel, three to selb; inv_4 for the 0.55 pF of steering gates
* and decoupling (a select change is rare: its edges need not be fast)
xs1   sqb  seq  vdd vss sg13g2_inv_1               $ the only load on seq: one inv_1 input
xs2   sq   sqb  vdd vss sg13g2_inv_1
xs3   sel  sqb  vdd vss sg13g2_inv_4               $ sel = seq
xs4   selb sq   vdd vss sg13g2_inv_4               $ selb = !seq

.ends addivq_ctrl
