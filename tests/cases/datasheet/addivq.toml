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

[[bench]]
name = "trim"
command = "python3 meas/trim.py"
cell = ["addivq_core", "addivq_inj"]

[[bench]]
name = "trimres"
command = "python3 meas/trimres.py"
cell = ["addivq_core", "addivq_inj"]

[[spec]]
name = "trim_span_pos"
figure = "trim.span_pos_deg"
min = 6
unit = "deg"
about = "Quadrature moved by code +15"

[[spec]]
name = "trim_span_neg"
figure = "trim.span_neg_deg"
max = -6
unit = "deg"
about = "Quadrature moved by code -15"

[[spec]]
name = "trim_step"
figure = "trim.max_step_deg"
max = 0.55
unit = "deg"
corners = ["tt"]
reason = "the steps are set at tt"
about = "Largest step between adjacent codes"

[[spec]]
name = "trim_monotone"
figure = "trim.monotone"
min = 1
unit = "1 = every step the same sign"
corners = ["tt"]
reason = "the steps are set at tt"
about = "Codes monotone in phase"

[[spec]]
name = "trim_residual_lo"
figure = "trimres.resid_lo_deg"
min = -1
unit = "deg"
corners = ["tt"]
reason = "the trim is read at tt"
about = "Trimmed quadrature error, mean - 3 sigma"

[[spec]]
name = "trim_residual_hi"
figure = "trimres.resid_hi_deg"
max = 1
unit = "deg"
corners = ["tt"]
reason = "the trim is read at tt"
about = "Trimmed quadrature error, mean + 3 sigma"

[[spec]]
name = "trim_starts"
figure = "trimres.starts_ok"
min = 1
unit = "1 = every forced start held"
corners = ["tt"]
reason = "the trim is read at tt"
about = "Every trimres sample in its forced start"
