* run at tt, 3.7 V, with its divider written in the deck
.include models.spice
R1 vdd out rcase l=10u w=1u
R2 out 0 rcase l=10u w=1u
Vdd vdd 0 3.7
.control
op
echo "half = $&v(out)"
.endc
.end
