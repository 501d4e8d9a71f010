# Corners of the row reader cases

kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.7
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 2.0
temp = -40
