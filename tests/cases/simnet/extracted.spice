* a Magic-like extraction of core.sp: fingers apart, one flipped, floating rppd bodies
.subckt addivq_core a b g vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 b g a vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 a g xu_m vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X5 xu_m vss vss rppd l=20u w=0.5u b=0
C0 a vss 1.5e-15
C1 a b 2e-16
C2 net_body vss 2e-15
C3 net_body a 1e-18
Rfloat0 net_body 0 1e15
X6 a b vss rppd l=11.4u w=1u b=0
C4 net_shunt vss 2e-15
C5 a net_shunt 1.3e-16
Rfloat1 net_shunt 0 1e15
.ends addivq_core
