include = "signoff/filter.limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "tone"
deck = "benches/tone.sp"

[[bench]]
name = "ctrl_bench"
command = "bash benches/ctrl_bench.sh"
no_corners = "Icarus only"

[[spec]]
name = "gain_code_10"
figure = "ac.gain_db"
min = -2
max = 2
unit = "dB"
at = {code = 10}
corners = ["tt"]
reason = "typical corner only"
