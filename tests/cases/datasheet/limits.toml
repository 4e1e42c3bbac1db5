kind = "models"
kit = "sky130"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "freq"
figure = "osc.f_mhz"
min = 31.0
max = 33.0
unit = "MHz"
corners = ["typical"]
about = "Frequency at mid codes"

[[spec]]
name = "duty"
figure = "osc.duty_pct"
min = 45
max = 55
unit = "%"
about = "Duty cycle"
