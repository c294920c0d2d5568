# Test input of tests/test_datasheet.py: the core's configuration.
include = "tests/cases/datasheet/addivq_core.limits.toml"

[library]
cells = ["addivq_core"]
layout = "build/layout/{cell}.gds"
schematic = "ip/{cell}.sp"

[[cell]]
name = "addivq_core"
ports = "ip in qp qn gp gn vbt t2 t1 t0 tb2 tb1 tb0 vdd vss cs td"
parasitics = "c"
extracted = "build/layout/addivq_core.sim.spice"

[[bench]]
name = "coreosc"
deck = "benches/coreosc.sp"
