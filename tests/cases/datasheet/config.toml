include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "sine"
deck = "benches/sine.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[bench]]
name = "model"
command = "python3 -m lerhold.model"
cell = "lerhold_core"

[[spec]]
name = "bias_startup"
figure = "bias.t_start_us"
max = 10
unit = "us"
about = "start-up of the bias block alone"
