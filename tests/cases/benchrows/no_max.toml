include = "tests/cases/benchrows/corners.toml"

[[spec]]
name = "share_open"
figure = "inverter.balanced_pct"
min = 44
cell = "olitrip_inv_balanced"
