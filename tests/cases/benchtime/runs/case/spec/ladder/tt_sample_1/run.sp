* run at tt_sample_1, 2.0 V
.include cells.spice
Xdut vdd tap ladder
Vdd vdd 0 2.0
.control
op
let ratio = v(tap) / v(vdd)
echo "ratio = $&ratio"
.endc
.end
