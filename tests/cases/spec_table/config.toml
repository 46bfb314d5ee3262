include = ["tests/cases/spec_table/limits.toml"]

[[spec]]
name = "vnw_ripple"
figure = "ripple.vnw_ripple_mv"
max = 26.7
unit = "mV"
