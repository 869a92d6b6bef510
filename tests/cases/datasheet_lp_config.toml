[[spec]]
name = "gain"
figure = "dcgain.gain_db"
min = 3
unit = "dB"
about = "gain"
at = {vcm = [0.75, 1.2]}

[[spec]]
name = "settle_lp"
figure = "wake.settle_us"
max = 2.5
unit = "us"
about = "settling at low power"
at = {lp = 1, lphold = 1}

[[spec]]
name = "settle"
figure = "wake.settle_us"
max = 2
unit = "us"
about = "settling"

[[spec]]
name = "gain_lp"
figure = "dcgain.gain_db"
min = 2
unit = "dB"
about = "gain at low power"
at = {lp = 1, vcm = [0.75, 1.2]}

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 1
unit = "us"
about = "start-up"

[[spec]]
name = "active_current"
figure = "supply.active_ua"
max = 160
unit = "uA"
about = "active current"
corners = ["tt"]
reason = "set at typical"

[[spec]]
name = "active_current_lp"
figure = "supply.active_ua"
max = 25
unit = "uA"
about = "active current at low power"
at = {lp = 1}
corners = ["tt"]
reason = "set at typical"

[[spec]]
name = "noise_only_lp"
figure = "noise.vn_nv"
max = 40
unit = "nV/rtHz"
about = "noise at low power"
at = {lp = 1}

[[spec]]
name = "settle_full_to_lp"
figure = "wake.settle_us"
max = 2
unit = "us"
about = "settling at low power after a sleep at full speed"
at = {lp = 1, lphold = 0}

[[spec]]
name = "settle_lp_to_full"
figure = "wake.settle_us"
max = 2
unit = "us"
about = "settling at full speed after a sleep at low power"
at = {lp = 0, lphold = 1}
