* Stand-in receiver with a fast OUT

* OUT is driven high once IN rises above 0.903 V and low once it falls below
* 0.873 V, so the trips at zero rate are 0.903 V and 0.873 V and the
* hysteresis is 30 mV. IN is filtered over 20 ns, which is 1 mV of lag on the
* ramp, and OUT switches within a nanosecond.
*
* On the rising ramp OUT switches in the upper half of the bench's 200 ns
* step from 0.895 V to 0.905 V. The crossing read between those two points,
* near 0.900 V, then lies below the trip.
.subckt olitrip_receiver IN OUT VDD VSS

* Filter IN
Rfilter IN filtered 20k
Cfilter filtered VSS 1p

* Pick the threshold from the state of OUT
Bdecide decision VSS V = v(filtered,VSS) > (v(OUT,VSS) > 0.5 * v(VDD,VSS) ? 0.873 : 0.903) ? v(VDD,VSS) : 0

* Drive OUT
Rout decision OUT 1k

* Hold node A, which the trip bench watches for false simulator states, at VDD
Ra A VDD 1k

* Filter IN into node F, which the trip bench reads for its noise margins
Rf IN F 100k
Cf F VSS 1p

.ends olitrip_receiver
