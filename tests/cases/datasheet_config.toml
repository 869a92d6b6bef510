include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "swept"
figure = "dcgain.gain_db"
min = 3
unit = "dB"
about = "gain"
at = {vcm = [0.75, 1.2]}

[[spec]]
name = "falling"
figure = "startup.settle_us"
min = 0.5
max = 4
unit = "us"
about = "start-up"

[[spec]]
name = "checked"
figure = "logic.failures"
max = 0
about = "bench failures"
corners = ["tt"]
reason = "no corner bears on it"

[[bench]]
name = "logic"
command = "sh logic.sh"
no_corners = "no corner bears on it"
