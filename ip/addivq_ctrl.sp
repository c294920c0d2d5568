* ----------------------------------------------------------------
* addivq_ctrl.sp: band thermometer and sequence select, standard cells
* ----------------------------------------------------------------

.subckt addivq_ctrl band1 band0 seq t2 t1 t0 tb2 tb1 tb0 sel selb vdd vss

* ---- decode
* Band 0, all units on, is the lowest frequency.
xg2  n2   band1 band0 vdd vss sg13g2_nor2_2   $ t2 = !band1 & !band0
xg2b n2b  n2    vdd   vss     sg13g2_inv_2    $ tb2
xg1  n1   band1 vdd   vss     sg13g2_inv_2    $ t1 = !band1
xg1b n1b  n1    vdd   vss     sg13g2_inv_2    $ tb1: one _2 load on the pin
xg0  n0   band1 band0 vdd vss sg13g2_nand2_2  $ t0 = !(band1 & band0)
xg0b n0b  n0    vdd   vss     sg13g2_inv_2    $ tb0

* ---- drivers: 150 fF of bank gates each
* buf_16 edges into 150 fF are under 100 ps at tt.
xd2  t2   n2    vdd   vss     sg13g2_buf_16
xd2b tb2  n2b   vdd   vss     sg13g2_buf_16
xd1  t1   n1    vdd   vss     sg13g2_buf_16
xd1b tb1  n1b   vdd   vss     sg13g2_buf_16
xd0  t0   n0    vdd   vss     sg13g2_buf_16
xd0b tb0  n0b   vdd   vss     sg13g2_buf_16

* ---- sequence select
* seq = 1: the core's Q lags I and the Q buffers pass Q direct, else inverted. sel and selb
* carry up to 0.55 pF each (steering gates and MIMs); a select change is rare, so inv_4.
xs1  sqb  seq   vdd   vss     sg13g2_inv_1    $ only load on seq
xs2  sq   sqb   vdd   vss     sg13g2_inv_1
xs3  sel  sqb   vdd   vss     sg13g2_inv_4    $ sel = seq
xs4  selb sq    vdd   vss     sg13g2_inv_4    $ selb = !seq

.ends addivq_ctrl
