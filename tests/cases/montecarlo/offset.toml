# The offset rows of a latch's config, for the summary of its samples
include = "tests/cases/montecarlo/offset.limits.toml"
name = "montecarlo-case"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[spec]]
name = "offset_worst"
figure = "offset.offset_mv"
min = -20
max = 20
unit = "mV"
about = "every sample, no statistic"
