# Test input of tests/test_datasheet.py: the core's limits, two corners.
kind = "analog"
kit = "ihp-sg13g2"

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

[[spec]]
name = "core_start"
figure = "coreosc.min_swing_mv"
min = 500
unit = "mV"
about = "Drawn core free-running: smallest tank swing"
