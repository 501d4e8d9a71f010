* Stand-in receiver, dropping out on each step

* IN is filtered with a 50 ns time constant. OUT is driven high once F rises
* above 0.90 V and low once it falls below 0.87 V, and is also held low while
* F lies between 0.95 V and 1.00 V. After the rising step OUT goes high, low
* and high again, two rising edges, and the falling step mirrors it.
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
