include = "tests/cases/datasheet.limits.toml"

[[corner]]
name = "ff_hot_1v62"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[library]
cells = ["thabu_bias", "thabu_input", "thabu_output"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "thabu_input"
layout = "build/layout/thabu_input.gds"

[[cell]]
name = "thabu_output"
layout = "build/layout/thabu_output.gds"

[[spec]]
name = "headroom_pair"
figure = "headroom.pair_margin_mv"
min = 50
unit = "mV"
about = "least VSD less VDsat of the input pair"

[[spec]]
name = "pm_boost_mismatch"
figure = "loop.pm_boost_deg"
min = 55
unit = "deg"
samples = 2
corners = ["ss_cold", "ff_hot_1v62"]
reason = "mismatch at the two corners of least margin"
about = "phase margin in boost over mismatch samples"
