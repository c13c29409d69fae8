[[spec]]
name = "f_max"
figure = "line.f_max_mhz"
min = 800
unit = "MHz"

[[spec]]
name = "error"
figure = "line.error_ps"
max = 50
unit = "ps"
