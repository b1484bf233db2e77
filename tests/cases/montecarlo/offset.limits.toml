# The limits that offset.toml includes
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
samples = 40
statistic = "sigma"
max = 5
unit = "mV"
corners = ["tt"]

[[spec]]
name = "offset_mean"
figure = "offset.offset_mv"
samples = 40
statistic = "mean"
min = -2
max = 2
unit = "mV"
corners = ["tt"]

[[spec]]
name = "delay"
figure = "delay.delay_ps"
max = 700
unit = "ps"
