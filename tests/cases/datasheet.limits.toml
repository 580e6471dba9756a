kind = "models"
kit = "sky130"

# CORNERS

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

# ROWS

[[spec]]
name = "settle_rise"
figure = "settle.rise_ns"
max = 250
unit = "ns"
about = "fast mode, 0.1 to 0.6 V into 2 pF, to within 1 mV of final"

[[spec]]
name = "settle_fall"
figure = "settle.fall_ns"
max = 250
unit = "ns"
about = "fast mode, 0.6 to 0.1 V into 2 pF, to within 1 mV of final"

[[spec]]
name = "gain_fast"
figure = "gain.fast_db"
min = 66
unit = "dB"
about = "open-loop DC gain, fast mode"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 3
unit = "mV"
samples = 30
statistic = "sigma"
corners = ["tt"]
about = "untrimmed input offset"

[[spec]]
name = "model_settle"
figure = "model.settle_error_pct"
max = 15
unit = "%"
about = "model against transistors on settling time"

[[spec]]
name = "noise"
figure = "noise.vn_100k_nv"
max = 40
unit = "nV/rtHz"
stretch = true
corners = ["tt"]
about = "input-referred noise at 100 kHz, |estimated| from .noise"
