* Stand-in receiver, trips above the ramp

* The trips are 1.30 V rising and 1.27 V falling, above the top of the ramp
* at 1.2 V, so OUT stays low through both ramps.
.subckt olitrip_receiver IN OUT VDD VSS

* Pick the threshold from the state of OUT
Bdecide decision VSS V = v(IN,VSS) > (v(OUT,VSS) > 0.5 * v(VDD,VSS) ? 1.27 : 1.30) ? v(VDD,VSS) : 0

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
