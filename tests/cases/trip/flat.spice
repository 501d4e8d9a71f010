* Stand-in receiver without hysteresis

* OUT is driven high while IN lies above 0.90 V and low below it, as the
* receiver is with the drain of M2 open, so both trips are 0.90 V.
.subckt olitrip_receiver IN OUT VDD VSS

* Compare IN with one threshold
Bdecide decision VSS V = v(IN,VSS) > 0.90 ? v(VDD,VSS) : 0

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
