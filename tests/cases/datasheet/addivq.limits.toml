# Test input of tests/test_datasheet.py: a small limits file, two corners.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "slow_hot"          # lowest tank frequency
process = "ss"
vdd = 1.14
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "lock_grid"
figure = "lockgrid.locked_points"
min = 7
unit = "of 7"
about = "Grid inputs locked"

[[spec]]
name = "range_width"
figure = "model.min_width_ghz"
min = 0.9
unit = "GHz"
about = "Narrowest range (model)"

[[spec]]
name = "quad_phase"
figure = "op235.phase_err_deg"
samples = 3
statistic = "3sigma"
min = -4
max = 4
unit = "deg"
about = "Quadrature phase error, mean +/- 3 sigma"

[[spec]]
name = "iq_amplitude"
figure = "op235.amp_imb_db"
samples = 3
statistic = "3sigma"
min = -0.5
max = 0.5
unit = "dB"
about = "I/Q amplitude imbalance, mean +/- 3 sigma"

[[spec]]
name = "power"
figure = "op235.power_mw"
max = 26
unit = "mW"
corners = ["tt"]
reason = "typical corner only"
about = "Supply power"

[[spec]]
name = "edge_match"
figure = "edges.edge_err_mhz"
max = 150
unit = "MHz"
corners = ["tt"]
reason = "typical corner only"
about = "Model against transistor edges"

[[spec]]
name = "ctrl_bench"
figure = "ctrl.failures"
max = 0
unit = "mismatches"
corners = ["tt"]
reason = "an RTL bench"
about = "Control logic bench"

[[spec]]
name = "union_lo"
figure = "model.union_lo_ghz"
max = 21.5
unit = "GHz"
stretch = true
about = "Low end of the span (model)"

[[spec]]
name = "power_stretch"
figure = "op235.power_mw"
max = 14
unit = "mW"
stretch = true
corners = ["tt"]
reason = "typical corner only"
about = "Supply power, stretch"
