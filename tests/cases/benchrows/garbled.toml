include = "tests/cases/benchrows/corners.toml"

[[spec]]
name = "share_garbled"
figure = "inverter.balanced_pct"
min 44
max = 46
cell = "olitrip_inv_balanced"
