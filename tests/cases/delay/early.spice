* Stand-in receiver that switches before its input

* OUT is driven high once IN rises above 0.90 V and low once it falls below
* 0.87 V, but a bias upset lowers both trips by 0.3 V from 0.30 us to 0.61 us.
* The rising trip passes the low level at 0.3073 us, 197.7 ns before the 50%
* point of the rising edge, and OUT stays high until the falling step. OUT
* then makes exactly one edge each way, but its rising edge is no response to
* the input.
.subckt olitrip_receiver IN OUT VDD VSS

* Pass IN
Rf IN F 1k

* Upset the trips once
Vupset upset VSS pwl(0 0 0.3u 0 0.31u -0.3 0.6u -0.3 0.61u 0)

* Hold the hysteresis state on a 1 us RC. A state that follows the decision
* within a time step lets the solver settle on either side of the band.
Rstate decision state 100k
Cstate state VSS 10p

* Pick the threshold from the state
Bdecide decision VSS V = v(F,VSS) > v(upset,VSS) + (v(state,VSS) > 0.5 * v(VDD,VSS) ? 0.87 : 0.90) ? v(VDD,VSS) : 0

* Drive OUT
Rout decision OUT 1k

* Hold node A, which the trip bench watches for false simulator states, at VDD
Ra A VDD 1k

.ends olitrip_receiver
