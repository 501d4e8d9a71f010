* run at ss, 2.0 V
.include models.spice
.include cells.spice
Xdut vdd out divider
Vdd vdd 0 2.0
.control
op
echo "half = $&v(out)"
.endc
.end
