* run at ff, 5.5 V
.param bottom=1k
.include cells.spice
Xdut vdd out divider
Vdd vdd 0 5.5
.control
op
echo "half = $&v(out)"
.endc
.end
