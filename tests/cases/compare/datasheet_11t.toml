# The 11T datasheet's delay row, which strongarm.toml includes by variant
[[spec]]
name = "delay_datasheet"
figure = "delay.delay_ps"
max = 1290
unit = "ps"
