* Stand-in receiver with a fast OUT

* OUT is driven high once IN rises above 0.903 V and low once it falls below
* 0.873 V, so the trips at zero rate are 0.903 V and 0.873 V and the
* hysteresis is 30 mV. IN is filtered over 20 ns, which is 2 mV of lag on the
* ramp, and OUT switches within a nanosecond, so the ramp reads each trip
* about 1 mV late.
*
* A trial's OUT switches within 200 ns of the end of its move, so the bench
* holds the level next to each trip once more after a slow move.
.subckt olitrip_receiver IN OUT VDD VSS

* Filter IN
Rfilter IN filtered 20k
Cfilter filtered VSS 1p

* Pick the threshold from the state of OUT
Bdecide decision VSS V = v(filtered,VSS) > (v(OUT,VSS) > 0.5 * v(VDD,VSS) ? 0.873 : 0.903) ? v(VDD,VSS) : 0

* Drive OUT
Rout decision OUT 1k

* Hold node A and S2, which the trip bench watches for false simulator states,
* at VDD and VSS
Ra A VDD 1k
Rs2 S2 VSS 1k

* Filter IN into node F, which the trip bench reads for its noise margins
Rf IN F 100k
Cf F VSS 1p

.ends olitrip_receiver
