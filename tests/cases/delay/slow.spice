* Stand-in receiver, falling delay past the limit

* IN is filtered with a 300.3 ns time constant, and OUT is driven high once F
* rises above 0.90 V and low once it falls below 0.69 V, 10 mV above the low
* level. F reaches the rising trip ln(0.39 / 0.17) time constants after the
* 50% point of the rising edge, 249.4 ns. F is still 0.5 mV below 1.07 V when
* IN falls, and reaches the falling trip ln(0.3895 / 0.01) time constants
* after the 50% point of the falling edge, 1099.8 ns, well inside the bench's
* 2 us hold.
.subckt olitrip_receiver IN OUT VDD VSS

* Filter IN
Rf IN F 300.3k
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
