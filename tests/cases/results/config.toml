# Rows of the results-table test

[[corner]]
name = "tt"
process = "tt"
vdd = 0.30
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 0.27
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 0.33
temp = 70

[[spec]]
name = "rate"
figure = "spikes.rate_khz"
min = 1
unit = "kHz"

[[spec]]
name = "energy"
figure = "spikes.energy_fj"
max = 40
unit = "fJ"

[[spec]]
name = "burst"
figure = "axon_alone.burst_pct"
min = 50
unit = "%"

[[spec]]
name = "vp_level"
figure = "axon_alone.vp_mv"
max = 300
unit = "mV"
corners = ["tt"]
reason = "held at typical only"

[[spec]]
name = "weight_sigma"
figure = "mirror.code4_na"
max = 0.04
samples = 3
statistic = "sigma/mean"
corners = ["tt"]
reason = "fixed-seed mismatch at typical"

[[spec]]
name = "leakage_fast"
figure = "mirror.leak_pct"
max = 2
unit = "%"
stretch = true
corners = ["fast"]
reason = "stretch row, fast at 70 C"

[[spec]]
name = "logic_checks"
figure = "logic.checks"
min = 1
corners = ["tt"]
reason = "logic simulation runs once"
