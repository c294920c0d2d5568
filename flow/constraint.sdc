# ----------------------------------------------------------------
# constraint.sdc: port-to-port budgets of addivq_ctrl, no clock
# ----------------------------------------------------------------
# Static decode: every input-to-output path gets a max delay from its need and a min
# delay of 0, so that hold is judged too (design review D13).

set band_pins [get_ports {band1 band0}]
set t_pins    [get_ports {t2 t1 t0 tb2 tb1 tb0}]
set sel_pins  [get_ports {sel selb}]
set code_pins [get_ports {trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0}]
set trim_pins [get_ports {ti3 ti2 ti1 ti0 tq3 tq2 tq1 tq0}]
set trim_from [concat $code_pins [get_ports seq]]

# ---- budgets
set_max_delay 2.0 -from $band_pins      -to $t_pins     ;# t, tb within 2 ns of the band pins
set_min_delay 0.0 -from $band_pins      -to $t_pins
set_max_delay 1.0 -from [get_ports seq] -to $sel_pins   ;# sel, selb within 1 ns of seq
set_min_delay 0.0 -from [get_ports seq] -to $sel_pins
set_max_delay 2.0 -from $trim_from      -to $trim_pins  ;# ti, tq within 2 ns of the codes and seq
set_min_delay 0.0 -from $trim_from      -to $trim_pins

# ---- loads: bank gates on t, tb; steering gates and MIMs on sel, selb
set_load 0.15 $t_pins
set_load 0.55 $sel_pins
# trim switch gates on ti, tq: 8 um x 2^k at 1.5 fF/um (the kit's inv_4), doubled for wires
set_load 0.20 [get_ports {ti3 tq3}]
set_load 0.10 [get_ports {ti2 tq2}]
set_load 0.05 [get_ports {ti1 tq1}]
set_load 0.025 [get_ports {ti0 tq0}]

# ---- drives
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports seq] ;# addivq_seq's output inverter
set_input_transition 0.2 [concat $band_pins $code_pins]        ;# static CMOS from outside: 200 ps taken

# ---- on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
