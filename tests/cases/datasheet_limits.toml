[[spec]]
name = "rising"
figure = "wake.settle_us"
max = 2.5
unit = "us"
about = "settling"

[[spec]]
name = "sleep_current"
figure = "supply.sleep_na"
max = 100
unit = "nA"
about = "sleep current"
corners = ["ff_hot"]
reason = "worst leakage"
