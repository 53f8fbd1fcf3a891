include = "tests/cases/results/limits.toml"

[[spec]]
name = "skew"
figure = "sampling.skew_mv"
min = -20
max = 20
unit = "mV"

[[spec]]
name = "wake"
figure = "wakeup.wake_us"
max = 1
unit = "us"
stretch = true
