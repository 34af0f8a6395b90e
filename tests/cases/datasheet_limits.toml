# datasheet test: limits with every kind of row
kind = "models"
kit = "sky130"

[models]
no_liberty = "test"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vref = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 0
res = "high"
cap = "high"

[[spec]]
name = "spread"
figure = "bench_a.spread_pct"
max = 4
unit = "%"
samples = 3
corners = ["tt", "slow"]
about = "a max row with samples, \"quoted\" words, and a # inside"

[[spec]]
name = "margin"
figure = "bench_a.margin_pct"
min = 0
unit = "%"  # a comment after a value
samples = 3
corners = ["tt", "slow"]

[[spec]]
name = "window"
figure = "model.window_ms"
min = 20
max = 1e2
unit = "ms"
at = {temp = [0, 70], vdd = 1.8}

[[spec]]
name = "quiet"
figure = "noise.vout_uvrms"
unit = "uV"
stretch = true
corners = ["tt"]
