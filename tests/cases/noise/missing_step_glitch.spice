* Stand-in receiver without the step edge, one glitch before the step

* The receiver of good.spice with its trips at 1.30 V rising and 1.27 V
* falling, above the step's top at 1.07 V, so the step makes no edge. An
* upset inside the receiver lifts the sensed input by 1 V for 50 ns at 1.1 us,
* which drives OUT high and low again once, between the pulses at the low
* level.
.subckt olitrip_receiver IN OUT VDD VSS

* Filter IN
Rf IN F 50k
Cf F VSS 1p

* Upset the sensed input once
Vupset upset VSS pwl(0 0 1.1u 0 1.101u 1 1.15u 1 1.151u 0)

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
