rc_tran: well-formed transient raw file
* ----------------------------------------------------------------
* rc_tran.sp: RC low-pass transient, a good raw file
* ----------------------------------------------------------------
* 1 kohm, 10 fF: corner near 16 GHz; 12 GHz sine, 2 ns
* The test cuts bytes off the raw file and expects the reader to fail.
V1 in 0 SIN(0 0.3 12G)
R1 in out 1k
C1 out 0 10f
.tran 1p 2n
.end
