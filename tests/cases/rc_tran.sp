* Measurement-library test input: a well-formed transient raw file.
* RC low-pass (1 kohm, 10 fF: corner near 16 GHz) driven by a 12 GHz sine, 2 ns.
* The test reads the raw file, then cuts bytes off its end and expects the reader to fail.
V1 in 0 SIN(0 0.3 12G)
R1 in out 1k
C1 out 0 10f
.tran 1p 2n
.end
