include = "signoff/limits.toml"

[[spec]]
name = "ratio"
figure = "startup.core_ratio"
min = 0.9
max = 1.1
about = "settled core current against expected"

[[spec]]
name = "thd_cold"
figure = "thd.thd_db"
max = -40
unit = "dB"
corners = ["fast"]
at = {temp = -20, fs_mhz = [13.5, 27]}
about = "thd cold"

[[spec]]
name = "settle"
figure = "range_change.settle_us"
max = 20
unit = "us"
at = {fs_mhz = 27}
about = "range change"
