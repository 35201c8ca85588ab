kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vcm_in = 0.9, refp = 1.3, refn = 0.5, rsrc = 200, rref = 50, rdig = 100, tedge = 2e-10, cadc = 1e-12}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
params = {vcm_in = 0.9, refp = 1.3, refn = 0.5, rsrc = 200, rref = 50, rdig = 100, tedge = 2e-10, cadc = 1e-12}

[[spec]]
name = "sfdr"
figure = "sine.sfdr_db"
min = 60
unit = "dB"
about = "SFDR at full scale"

[[spec]]
name = "settling"
figure = "step.settle_err_mv"
max = 0.78
unit = "mV"
about = "settling error 45 ns into hold"

[[spec]]
name = "noise"
figure = "noise.vn_in_uv"
max = 250
at = {temp = 125}
unit = "uV"
about = "input-referred noise at 125 C"

[[spec]]
name = "startup"
figure = "startup.t_start_us"
max = 10
unit = "us"
about = "bias start-up after the supply ramp"

[[spec]]
name = "model_noise"
figure = "model.noise_err_pct"
max = 25
at = {temp = 125}
unit = "%"
about = "model noise against the transistor estimate"

[[spec]]
name = "noise_stretch"
figure = "noise.vn_in_uv"
max = 180
at = {temp = 125}
stretch = true
unit = "uV"

[[spec]]
name = "sfdr_stretch"
figure = "sine.sfdr_db"
min = 66
stretch = true
unit = "dB"
