kind = "models"
kit = "sky130"

[[spec]]
name = "pout_peak"
figure = "trim.pout_dbm"
min = -1.0
unit = "dBm"

[[spec]]
name = "lo_duty"
figure = "lo_startup.lo_duty_pct"
min = 47.0
max = 53.0
unit = "%"

[[spec]]
name = "se_peak_stretch"
figure = "trim.se_peak_pct"
min = 28.0
unit = "%"
stretch = true
