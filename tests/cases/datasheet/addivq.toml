# Test input of tests/test_datasheet.py: the divider's configuration, small.
include = "tests/cases/datasheet/addivq.limits.toml"

[library]
cells = ["addivq_core", "addivq_inj"]
schematic = "ip/{cell}.sp"

[[cell]]
name = "addivq_core"
layout = "build/layout/addivq_core.gds"
ports = "ip in qp qn gp gn vbt t2 t1 t0 tb2 tb1 tb0 vdd vss cs td"
parasitics = "c"
extracted = "build/layout/addivq_core.sim.spice"

[[bench]]
name = "op235"
deck = "benches/op235.sp"
post = "python3 meas/op235.py"

[[bench]]
name = "lockgrid"
command = "python3 meas/lockgrid.py"
cell = ["addivq_core", "addivq_inj"]

[[bench]]
name = "edges"
command = "python3 meas/edges.py"
cell = ["addivq_core", "addivq_inj"]

[[spec]]
name = "pos_235"
figure = "edges.pos_235"
min = 0.2
max = 0.8
unit = "of band 1's range"
corners = ["tt"]
reason = "the band plan is set at tt"
about = "Where 23.5 GHz falls in band 1"
