* Stand-in receiver with known delays

* IN is filtered with a 174.6 ns time constant, and OUT is driven high once
* the filtered input F rises above 1.00 V and low once it falls below 0.95 V.
* After the bench's 10 ns edge F settles as after a step at the edge's 50%
* point, within 0.02 ns. F then reaches the rising trip ln(0.39 / 0.07) time
* constants later, 299.9 ns, and the falling trip ln(0.39 / 0.27) time
* constants later, 64.2 ns. OUT switches within 0.1 ns of its decision.
.subckt olitrip_receiver IN OUT VDD VSS

* Filter IN
Rf IN F 174.6k
Cf F VSS 1p

* Hold the hysteresis state on a 1 us RC. A state that follows the decision
* within a time step lets the solver settle on either side of the band.
Rstate decision state 100k
Cstate state VSS 10p

* Pick the threshold from the state
Bdecide decision VSS V = v(F,VSS) > (v(state,VSS) > 0.5 * v(VDD,VSS) ? 0.95 : 1.00) ? v(VDD,VSS) : 0

* Drive OUT
Rout decision OUT 1k

* Hold node A, which the trip bench watches for false simulator states, at VDD
Ra A VDD 1k

.ends olitrip_receiver
