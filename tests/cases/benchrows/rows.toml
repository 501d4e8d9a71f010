include = "tests/cases/benchrows/corners.toml"

# The linear stand-in switches at 45% of any supply

[library]
cells = [
    "olitrip_inv_balanced",
    "olitrip_inv_skew_high",
]

[[bench]]
name = "inverter"
deck = "benches/inverter.sp"

[[spec]]
name = "share_held"
figure = "inverter.balanced_pct"
min = 44.9
max = 45.1
unit = "%"
cell = "olitrip_inv_balanced"
at = {vdd = [2.0, 5.5]}

[[spec]]
name = "share_low"
figure = "inverter.balanced_pct"
min = 45.1
max = 50
cell = "olitrip_inv_balanced"
at = {vdd = [2.0, 5.5]}

[[spec]]
name = "share_high"
figure = "inverter.balanced_pct"
min = 40
max = 44.9
cell = "olitrip_inv_balanced"

[[spec]]
name = "other_cell"
figure = "inverter.skew_high_pct"
min = 0
max = 1
cell = "olitrip_inv_skew_high"
at = {vdd = 2.0}
