# The limits that strongarm.toml includes
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 125

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
samples = 40
statistic = "sigma"
max = 5
unit = "mV"
corners = ["tt"]

[[spec]]
name = "delay"
figure = "delay.delay_ps"
max = 700
unit = "ps"

[[spec]]
name = "energy"
figure = "energy.energy_fj"
max = 120
unit = "fJ"
