* quadsens case: device lines as layout/simnet.py writes them
.subckt addivq_core ip in qp qn gp vdd vss cs td
XNI1a ip in cs vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=3.8e-13 as=6.8e-13 pd=2.38e-06 ps=4.68e-06 pre_layout=0
XNI2a in ip cs vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 ad=3.8e-13 as=6.8e-13 pd=2.38e-06 ps=4.68e-06 pre_layout=0
XPM1a ip gp qp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2 ad=3.8e-13 as=6.8e-13 pd=2.38e-06 ps=4.68e-06 pre_layout=0
XNT td vbt vss vss sg13_lv_nmos w=4u l=0.4u ng=1 m=60 ad=7.6e-13 as=7.8e-13 pd=4.38e-06 ps=4.523e-06 pre_layout=0
XCFIP ip vss cap_cmim w=4.89u l=4.89u
.ends addivq_core
.subckt addivq_buf a b
xm1a a b vss vss sg13_lv_nmos w=4u l=0.13u
.ends addivq_buf
