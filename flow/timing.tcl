# ----------------------------------------------------------------
# timing.tcl: worst slack of each output, slow and fast
# ----------------------------------------------------------------
# OpenSTA. Netlist, SDC, libraries and an optional SPEF come as CTRL_* variables;
# meas/flow.py reads the lines "path CORNER PORT max|min SLACK" (none: unconstrained).

define_corners slow fast
read_liberty -corner slow $::env(CTRL_SLOW_LIB)
read_liberty -corner fast $::env(CTRL_FAST_LIB)
read_verilog $::env(CTRL_NETLIST)
link_design addivq_ctrl
if {[info exists ::env(CTRL_SPEF)] && $::env(CTRL_SPEF) ne ""} {
  read_spef -corner slow $::env(CTRL_SPEF)
  read_spef -corner fast $::env(CTRL_SPEF)
}
read_sdc $::env(CTRL_SDC)

foreach corner {slow fast} {
  foreach port [lsort [lmap p [all_outputs] {get_name $p}]] {
    foreach kind {max min} {
      set ends [find_timing_paths -to [get_ports $port] -path_delay $kind -corner $corner]
      set slack [expr {[llength $ends] ? [get_property [lindex $ends 0] slack] : "none"}]
      puts "path $corner $port $kind $slack"
    }
  }
}
puts "timing complete"
