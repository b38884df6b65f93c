[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.71
temp = -20
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "func.pass_gain_db"
min = -1.0
max = 1.0
unit = "dB"
about = "gain of a 10 MHz tone"

[[spec]]
name = "fc_high"
figure = "tune.fc_mhz"
min = 120
unit = "MHz"
about = "cutoff at both ends of the tune input"
at = {vtune = [0.25, 0.55]}

[[spec]]
name = "error"
figure = "pass.err_db"
max = 1.0
unit = "dB"
about = "passband error"
samples = 3

[[spec]]
name = "model_agreement"
figure = "model.fc_err_pct"
max = 5
unit = "%"
about = "model cutoff against the transistors"
