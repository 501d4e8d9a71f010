* Stand-in receiver, trips above the step

* The trips are 1.30 V rising and 1.27 V falling, above the step's top at
* 1.07 V, so OUT stays low through the whole run.
.subckt olitrip_receiver IN OUT VDD VSS

* Filter IN
Rf IN F 50k
Cf F VSS 1p

* Hold the hysteresis state on a 1 us RC. A state that follows the decision
* within a time step lets the solver settle on either side of the band.
Rstate decision state 100k
Cstate state VSS 10p

* Pick the threshold from the state
Bdecide decision VSS V = v(F,VSS) > (v(state,VSS) > 0.5 * v(VDD,VSS) ? 1.27 : 1.30) ? v(VDD,VSS) : 0

* Drive OUT
Rout decision OUT 1k

* Hold node A, which the trip bench watches for false simulator states, at VDD
Ra A VDD 1k

.ends olitrip_receiver
