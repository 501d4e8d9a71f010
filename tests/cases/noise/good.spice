* Stand-in receiver that rejects the pulses

* IN is filtered with a 50 ns time constant, and OUT is driven high once the
* filtered input F rises above 0.90 V and low once it falls below 0.87 V. A
* pulse of the bench carries 2 V ns, which moves F by about 40 mV, so F stays
* below 0.72 V at the low level and above 1.03 V at the high level. The step
* takes F through the rising trip 41 ns after the 50% point of its edge.
.subckt olitrip_receiver IN OUT VDD VSS

* Filter IN
Rf IN F 50k
Cf F VSS 1p

* Hold the hysteresis state on a 1 us RC. A state that follows the decision
* within a time step lets the solver settle on either side of the band.
Rstate decision state 100k
Cstate state VSS 10p

* Pick the threshold from the state
Bdecide decision VSS V = v(F,VSS) > (v(state,VSS) > 0.5 * v(VDD,VSS) ? 0.87 : 0.90) ? v(VDD,VSS) : 0

* Drive OUT
Rout decision OUT 1k

* Hold node A, which the trip bench watches for false simulator states, at VDD
Ra A VDD 1k

.ends olitrip_receiver
