* Stand-in receiver with OUT stuck low

* The receiver of good.spice with its output stage broken, so OUT is held at
* VSS whatever the decision.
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

* Hold OUT at VSS
Rout OUT VSS 1k

* Hold node A, which the trip bench watches for false simulator states, at VDD
Ra A VDD 1k

.ends olitrip_receiver
