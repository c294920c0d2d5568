* Measurement-library test input: a deck that ngspice cannot parse.
* The transistor names a model that no file defines; ngspice reports
* "could not find a valid modelname" and runs nothing.
V1 d 0 1.2
M1 d d 0 0 no_such_model w=1u l=0.13u
.tran 1p 1n
.end
