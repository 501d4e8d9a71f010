* run at ss, 2.0 V
.param bottom=1k
.include cells.spice
Xdut vdd out divider
Vdd vdd 0 2.0
.control
op
echo "half = $&v(out)"
.endc
.end
