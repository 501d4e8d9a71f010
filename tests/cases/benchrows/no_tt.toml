[[corner]]
name = "ss"
process = "ss"
vdd = 2.0
temp = -40

[[spec]]
name = "share_somewhere"
figure = "inverter.balanced_pct"
min = 44
max = 46
cell = "olitrip_inv_balanced"
