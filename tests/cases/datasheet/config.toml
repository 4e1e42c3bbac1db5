include = "limits.toml"

[[spec]]
name = "noise"
figure = "jitter.period_ps"
max = 100
unit = "ps"
stretch = true
about = "Period jitter"
