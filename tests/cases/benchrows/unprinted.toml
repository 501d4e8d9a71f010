include = "tests/cases/benchrows/corners.toml"

[[spec]]
name = "share_unprinted"
figure = "inverter.balanced_share"
min = 44
max = 46
cell = "olitrip_inv_balanced"
at = {vdd = 2.0}
