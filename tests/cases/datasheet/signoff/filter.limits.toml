kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "f0_untrimmed"
figure = "ac.f0_khz"
min = 700
max = 1300
unit = "kHz"

[[spec]]
name = "q_mismatch"
figure = "ac.q"
min = 0.85
max = 1.15
samples = 2

[[spec]]
name = "thd_30mv"
figure = "tone.thd_dbc"
max = -40
unit = "dBc"
at = {amp = 0.03}
stretch = true

[[spec]]
name = "model_f0"
figure = "model.f0_error_pct"
max = 4
unit = "%"

[[spec]]
name = "ctrl_bench"
figure = "ctrl_bench.failures"
max = 0
corners = ["tt"]
reason = "a Verilog simulation"
