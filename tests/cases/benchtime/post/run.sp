* Stand-in deck for the bench-time tests of post scripts
*
* Writes v(out) of a 1k/1k divider at 3.7 V to half.txt and prints no figure.
R1 vdd out 1k
R2 out 0 1k
Vdd vdd 0 3.7
.control
op
echo $&v(out) > half.txt
.endc
.end
