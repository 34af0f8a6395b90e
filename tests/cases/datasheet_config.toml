include = "tests/cases/datasheet_limits.toml"

[spice]
options = "reltol=1e-4"

[[bench]]
name = "bench_a"
deck = "benches/bench_a.sp"

[[spec]]
name = "sink_spread"
figure = "irel.i_rel_pa"
statistic = "sigma/mean"
max = 0.03
samples = 8
corners = ["tt", "slow"]
