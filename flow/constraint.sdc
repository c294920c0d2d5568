# ----------------------------------------------------------------
# constraint.sdc: port-to-port budgets of addivq_ctrl, no clock
# ----------------------------------------------------------------
# Static decode: every input-to-output path gets a max delay from its need and a min
# delay of 0, so that hold is judged too (design review D13).

set band_pins [get_ports {band1 band0}]
set t_pins    [get_ports {t2 t1 t0 tb2 tb1 tb0}]
set sel_pins  [get_ports {sel selb}]

# ---- budgets
set_max_delay 2.0 -from $band_pins      -to $t_pins     ;# t, tb within 2 ns of the band pins
set_min_delay 0.0 -from $band_pins      -to $t_pins
set_max_delay 1.0 -from [get_ports seq] -to $sel_pins   ;# sel, selb within 1 ns of seq
set_min_delay 0.0 -from [get_ports seq] -to $sel_pins

# ---- loads: bank gates on t, tb; steering gates and MIMs on sel, selb
set_load 0.15 $t_pins
set_load 0.55 $sel_pins

# ---- drives
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports seq] ;# addivq_seq's output inverter
set_input_transition 0.2 $band_pins                             ;# static CMOS from outside: 200 ps taken

# ---- on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
