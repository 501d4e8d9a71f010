* Stand-in receiver, rising delay past the limit

* IN is filtered with a 300.2 ns time constant, and OUT is driven high once F
* rises above 1.06 V, 10 mV below the high level, and low once it falls below
* 0.87 V. F reaches the rising trip ln(0.39 / 0.01) time constants after the
* 50% point of the rising edge, 1099.8 ns. F is still 0.5 mV below 1.07 V
* when IN falls, and reaches the falling trip ln(0.3895 / 0.19) time
* constants after the 50% point of the falling edge, 215.5 ns.
.subckt olitrip_receiver IN OUT VDD VSS

* Filter IN
Rf IN F 300.2k
Cf F VSS 1p

* Hold the hysteresis state on a 1 us RC. A state that follows the decision
* within a time step lets the solver settle on either side of the band.
Rstate decision state 100k
Cstate state VSS 10p

* Pick the threshold from the state
Bdecide decision VSS V = v(F,VSS) > (v(state,VSS) > 0.5 * v(VDD,VSS) ? 0.87 : 1.06) ? v(VDD,VSS) : 0

* Drive OUT
Rout decision OUT 1k

* Hold node A, which the trip bench watches for false simulator states, at VDD
Ra A VDD 1k

.ends olitrip_receiver
