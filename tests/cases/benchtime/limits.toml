# Case limits with three corners

kind = "analog"
kit = "sky130"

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

[[corner]]
name = "ff"
process = "ff"
vdd = 5.5
temp = 85

[[spec]]
name = "vih"
figure = "trip.vih"
max = 1.07
at = {temp = [-40, 25, 85], vdd = [2.0, 3.7, 5.5]}

[[spec]]
name = "bounce_shift"
figure = "bounce.shift"
max = 20
at = {temp = [-40, 85], vdd = [2.0, 5.5]}
