# ----------------------------------------------------------------
# unbudgeted.sdc: flow/constraint.sdc without its delay budgets
# ----------------------------------------------------------------
# Loads, drives and derates as in the flow; no set_max_delay or set_min_delay, so no
# output is constrained and the flow bench must print nan for both slacks.

set t_pins    [get_ports {t2 t1 t0 tb2 tb1 tb0}]
set sel_pins  [get_ports {sel selb}]
set code_pins [get_ports {trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0}]
set trim_pins [get_ports {ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0}]

set_load 0.15 $t_pins
set_load 0.55 $sel_pins
set_load 0.20 [get_ports {ti3 tq3}]
set_load 0.10 [get_ports {ti2 tq2}]
set_load 0.05 [get_ports {ti1 tq1}]
set_load 0.025 [get_ports {ti0 tq0}]

set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports seq]
set_input_transition 0.2 [concat [get_ports {band1 band0}] $code_pins]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
