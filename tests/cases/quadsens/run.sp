* quadsens case: the lines of op235's run.sp that the edits touch
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 
.subckt addivq vdd vss
xlip   vdd_core ip  addivq_ind l=450p
xlin   vdd_core in  addivq_ind l=450p
xlqp   vdd_core qp  addivq_ind l=450p
xlqn   vdd_core qn  addivq_ind l=450p
xlres  cs  td  addivq_ind l=400p
.ends addivq
.param finj=23.5e9 tstop=14n b1=0
.tran 1p {tstop} 0 1p
.control
run
write op235.raw v(rxi_p) v(rxi_n)
.endc
.end
