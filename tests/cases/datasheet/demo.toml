include = "tests/cases/datasheet/demo.limits.toml"
name = "demo"

[[spec]]
name = "spread"
figure = "ota.residual_pct"
max = 1.5
statistic = "sigma"
samples = 3
corners = ["tt"]
reason = "mismatch at typical only"
unit = "% of g"
about = "one-sigma spread of the residual"
