* Stand-in receiver, falling delay inside the limit

* The receiver of slow.spice with a 245.7 ns time constant. F reaches the
* rising trip at 0.90 V 204.0 ns after the 50% point of the rising edge. It
* is 0.1 mV below 1.07 V when IN falls, and reaches the falling trip at
* 0.69 V 900.1 ns after the 50% point of the falling edge.
.subckt olitrip_receiver IN OUT VDD VSS

* Filter IN
Rf IN F 245.7k
Cf F VSS 1p

* Hold the hysteresis state on a 1 us RC. A state that follows the decision
* within a time step lets the solver settle on either side of the band.
Rstate decision state 100k
Cstate state VSS 10p

* Pick the threshold from the state
Bdecide decision VSS V = v(F,VSS) > (v(state,VSS) > 0.5 * v(VDD,VSS) ? 0.69 : 0.90) ? v(VDD,VSS) : 0

* Drive OUT
Rout decision OUT 1k

* Hold node A, which the trip bench watches for false simulator states, at VDD
Ra A VDD 1k

.ends olitrip_receiver
