# Test input of tests/test_datasheet.py: the divide-by-four variant's configuration, small.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "an analog divider has no timing arcs"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.14
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[library]
cells = ["addivq4_core"]
schematic = "ip/{cell}.sp"

[[bench]]
name = "d4core"
command = "python3 meas/d4core.py cs sw12"
cell = ["addivq4_core"]

[[spec]]
name = "d4_inj_cs"
figure = "d4core.cs_range_ghz"
min = 0.7
unit = "GHz of input"
corners = ["slow_hot"]
reason = "the floor is set at slow_hot"
about = "One band's locking range, LO injected into cs"

[[spec]]
name = "d4_inj_direct"
figure = "d4core.sw12_range_ghz"
min = 0.7
unit = "GHz of input"
corners = ["slow_hot"]
reason = "the floor is set at slow_hot"
about = "One band's locking range, LO on switches across the tanks"
