# ----------------------------------------------------------------
# hold_only.sdc: flow/constraint.sdc with min delays alone
# ----------------------------------------------------------------
# Hold is judged but setup is not, so the flow bench must print nan for both slacks.

set t_pins   [get_ports {t2 t1 t0 tb2 tb1 tb0}]
set sel_pins [get_ports {sel selb}]

set_min_delay 0.0 -from [get_ports {band1 band0}] -to $t_pins
set_min_delay 0.0 -from [get_ports seq]           -to $sel_pins

set_load 0.15 $t_pins
set_load 0.55 $sel_pins

set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports seq]
set_input_transition 0.2 [get_ports {band1 band0}]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
