include = "tests/cases/benchrows/corners.toml"

[[spec]]
name = "share_cold"
figure = "inverter.balanced_pct"
min = 44
max = 46
cell = "olitrip_inv_balanced"
at = {vdd = 2.0, temp = -40}
