* ----------------------------------------------------------------
* addivq_pd.inc: the model's block-bench fixture around addivq
* ----------------------------------------------------------------
* benches/addivq_tb.inc with steady supplies: AC runs and short transients start
* from the operating point. The including deck sets vdd, b1, b0, flo, ainj, thlo
* and aclo, and adds its own forcing sources after this file.
vdd   vdd   0   {vdd}
vss   vss   0   0
vref  vref  0   {vdd}
iref  vref  iref 100u
vb1   band1 0   {vdd*b1}
vb0   band0 0   {vdd*b0}
* LO behind 2 x 50 ohm: sine of EMF ainj a side at phase thlo (deg), AC aclo a side
vsp   sp    0   dc 0 ac {aclo}     sin(0 {ainj}  {flo} 0 0 {thlo})
vsn   sn    0   dc 0 ac {aclo} 180 sin(0 {-ainj} {flo} 0 0 {thlo})
rsp   sp    inp 50
rsn   sn    inn 50
* trim codes at 0: the specification's rows run untrimmed
xdut vdd vss inp inn iref band1 band0 vss vss vss vss vss vss vss vss vss vss
+ rxi_p rxi_n rxq_p rxq_n txi_p txi_n txq_p txq_n addivq
* the specification's load: 50 fF on each output pin
cl1   rxi_p 0   50f
cl2   rxi_n 0   50f
cl3   rxq_p 0   50f
cl4   rxq_n 0   50f
cl5   txi_p 0   50f
cl6   txi_n 0   50f
cl7   txq_p 0   50f
cl8   txq_n 0   50f
.option method=gear reltol=1e-4
