* run at tt, 3.7 V
.param bottom=1k
.include cells.spice
Xdut vdd out divider
Vdd vdd 0 3.7
.control
op
echo "half = $&v(out)"
.endc
.end
