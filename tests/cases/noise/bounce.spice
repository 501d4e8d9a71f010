* Stand-in receiver that bounces on the step

* The receiver of good.spice, whose OUT is also held low while F lies between
* 0.95 V and 1.00 V. The step takes F through 0.90 V, 0.95 V and 1.00 V at
* 41 ns, 59 ns and 86 ns after the 50% point of its edge, so OUT goes high,
* low and high again inside the step window. The pulses never take F into
* the band, so OUT makes three edges, two beyond the one expected.
.subckt olitrip_receiver IN OUT VDD VSS

* Filter IN
Rf IN F 50k
Cf F VSS 1p

* Hold the hysteresis state on a 1 us RC. A state that follows the decision
* within a time step lets the solver settle on either side of the band.
Rstate decision state 100k
Cstate state VSS 10p

* Pick the threshold from the state, and drop out inside the band
Bdecide decision VSS V = (v(F,VSS) > (v(state,VSS) > 0.5 * v(VDD,VSS) ? 0.87 : 0.90)
+ && (v(F,VSS) < 0.95 || v(F,VSS) > 1.00)) ? v(VDD,VSS) : 0

* Drive OUT
Rout decision OUT 1k

* Hold node A, which the trip bench watches for false simulator states, at VDD
Ra A VDD 1k

.ends olitrip_receiver
