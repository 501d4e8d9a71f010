* Stand-in receiver, dropping out on each ramp

* The receiver of good.spice, whose OUT is also held low while IN lies
* between 0.95 V and 1.00 V. On the rising ramp OUT goes high, low and high
* again, two rising edges, and the falling ramp mirrors it.
.subckt olitrip_receiver IN OUT VDD VSS

* Pick the threshold from the state of OUT, and drop out inside the band
Bdecide decision VSS V = (v(IN,VSS) > (v(OUT,VSS) > 0.5 * v(VDD,VSS) ? 0.87 : 0.90)
+ && (v(IN,VSS) < 0.95 || v(IN,VSS) > 1.00)) ? v(VDD,VSS) : 0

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
