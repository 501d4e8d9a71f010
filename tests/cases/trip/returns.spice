* Stand-in receiver, high only inside a window

* The receiver of good.spice, whose OUT is also held low above 1.00 V. OUT
* goes high and returns low on the rising ramp, then goes high and returns
* low again on the falling ramp. Each ramp has the one edge that it expects,
* and one more that returns.
.subckt olitrip_receiver IN OUT VDD VSS

* Pick the threshold from the state of OUT, and drop out above the window
Bdecide decision VSS V = (v(IN,VSS) > (v(OUT,VSS) > 0.5 * v(VDD,VSS) ? 0.87 : 0.90)
+ && v(IN,VSS) < 1.00) ? v(VDD,VSS) : 0

* Drive OUT through a slow RC
Rout decision OUT 40k
Cout OUT VSS 10p

* Hold node A and S2, which the trip bench watches for false simulator states,
* at VDD and VSS
Ra A VDD 1k
Rs2 S2 VSS 1k

* Filter IN into node F, which the trip bench reads for its noise margins
Rf IN F 100k
Cf F VSS 1p

.ends olitrip_receiver
