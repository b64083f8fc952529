# Configuration rows for the datasheet tests
include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "gain"
deck = "benches/gain.spice"

[[spec]]
name = "follower_drop"
figure = "gain.vsf_reset"
min = 0.5
max = 1.5
unit = "V"
about = "gate-source drop of the simulated pixel follower at reset"
at = {temp = [-40, 27]}
