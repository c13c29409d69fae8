# Rows for the datasheet table's tests
include = "tests/cases/datasheet/demo_limits.toml"

[[bench]]
name = "line"
cell = ["kaomul_vcdl", "kaomul_bias"]
command = "true"

[[bench]]
name = "pdcp"
deck = "bench/pdcp.spice"
cell = ["kaomul_pdcp"]

[[spec]]
name = "slip_set"
figure = "pdcp.slip_set"
samples = 20
min = 1
