* ----------------------------------------------------------------
* core.sp: a two-instance test schematic for simnet.py
* ----------------------------------------------------------------
.subckt addivq_core a b g vss
XN1a   a   g   b   vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XN1b   a   g   b   vss sg13_lv_nmos w=4u   l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u  ps=9.36u
XU     a   g   vss      addivq_core_unit
XR     a   b   vss      rppd         w=1u   l=11.4u
.ends addivq_core
.subckt addivq_core_unit p t vss
XS     p   t   m   vss sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u  ps=4.68u
XR     m   vss vss      rppd         w=0.5u l=20u
.ends addivq_core_unit
