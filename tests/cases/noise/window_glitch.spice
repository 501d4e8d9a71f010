* Stand-in receiver without the step edge, one glitch in the step window

* The receiver of missing_step_glitch.spice with its upset at 2.6 us, inside
* the step window, where its rising edge can pass for the step's. OUT makes
* two edges, one of them beyond the one expected.
.subckt olitrip_receiver IN OUT VDD VSS

* Filter IN
Rf IN F 50k
Cf F VSS 1p

* Upset the sensed input once
Vupset upset VSS pwl(0 0 2.6u 0 2.601u 1 2.65u 1 2.651u 0)

* Hold the hysteresis state on a 1 us RC. A state that follows the decision
* within a time step lets the solver settle on either side of the band.
Rstate decision state 100k
Cstate state VSS 10p

* Pick the threshold from the state
Bdecide decision VSS V = v(F,VSS) + v(upset,VSS) > (v(state,VSS) > 0.5 * v(VDD,VSS) ? 1.27 : 1.30) ? v(VDD,VSS) : 0

* Drive OUT
Rout decision OUT 1k

* Hold node A, which the trip bench watches for false simulator states, at VDD
Ra A VDD 1k

.ends olitrip_receiver
