* run at tt, 3.7 V
.include models.spice
.include cells.spice
Xdut vdd out divider
Vdd vdd 0 3.7
.control
op
echo "half = $&v(out)"
.endc
.end
