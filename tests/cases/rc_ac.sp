rc_ac: complex raw file
* ----------------------------------------------------------------
* rc_ac.sp: RC low-pass, AC, a complex raw file
* ----------------------------------------------------------------
* corner 15.9 GHz: v(out) = v(in)/sqrt(2)
V1 in 0 DC 0 AC 1
R1 in out 1k
C1 out 0 10f
.ac dec 10 1G 100G
.end
