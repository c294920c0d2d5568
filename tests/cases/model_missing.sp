model_missing: deck with an undefined model
* ----------------------------------------------------------------
* model_missing.sp: a deck ngspice cannot run
* ----------------------------------------------------------------
* ngspice reports "could not find a valid modelname" and runs nothing.
V1 d 0 1.2
M1 d d 0 0 no_such_model w=1u l=0.13u
.tran 1p 1n
.end
