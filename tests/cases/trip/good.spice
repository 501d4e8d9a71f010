* Stand-in receiver with known trips

* OUT is driven high once IN rises above 0.90 V and low once it falls below
* 0.87 V, so the trips at zero rate are 0.90 V and 0.87 V and the hysteresis
* is 30 mV at every supply.
*
* OUT is slowed to a 0.4 us time constant, which makes the ramp read each trip
* about 28 mV late. A fast OUT would jump within one 40 ns step of the ramp,
* and the crossing read between two steps could then lie up to 4 mV before
* the trip.
.subckt olitrip_receiver IN OUT VDD VSS

* Pick the threshold from the state of OUT
Bdecide decision VSS V = v(IN,VSS) > (v(OUT,VSS) > 0.5 * v(VDD,VSS) ? 0.87 : 0.90) ? v(VDD,VSS) : 0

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
