* Measurement-library test input: a complex (AC) raw file.
* The same RC low-pass from 1 GHz to 100 GHz; at the corner (15.9 GHz) v(out) is 1/sqrt(2) of v(in).
V1 in 0 DC 0 AC 1
R1 in out 1k
C1 out 0 10f
.ac dec 10 1G 100G
.end
