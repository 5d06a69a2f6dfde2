kind = "models"

[[spec]]
name = "flatness"
figure = "response.flatness_db"
max = 0.6
unit = "dB"
at = {fs_mhz = [13.5, 27]}
about = "passband flatness"

[[spec]]
name = "stopband"
figure = "response.stopband_db"
min = 30
unit = "dB"
at = {fs_mhz = [13.5, 27]}
about = "stopband attenuation"

[[spec]]
name = "trim_code"
figure = "response.trim_code"
at = {fs_mhz = [13.5, 27]}
about = "trim code"
