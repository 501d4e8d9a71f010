* Stand-in receiver that follows the pulses

* The receiver of good.spice without its filter capacitor, so F follows IN
* and OUT follows every pulse that crosses a trip. At the low level each
* positive pulse reaches 1.68 V and each negative one -0.32 V, and at the high
* level 2.07 V and 0.07 V. The four positive pulses at the low level and the
* four negative ones at the high level each give two edges, and the step one,
* so OUT makes 17 edges, 16 beyond the one expected.
.subckt olitrip_receiver IN OUT VDD VSS

* Pass IN
Rf IN F 1k

* Hold the hysteresis state on a 1 us RC. A state that follows the decision
* within a time step lets the solver settle on either side of the band.
Rstate decision state 100k
Cstate state VSS 10p

* Pick the threshold from the state
Bdecide decision VSS V = v(F,VSS) > (v(state,VSS) > 0.5 * v(VDD,VSS) ? 0.87 : 0.90) ? v(VDD,VSS) : 0

* Drive OUT
Rout decision OUT 1k

* Hold node A, which the trip bench watches for false simulator states, at VDD
Ra A VDD 1k

.ends olitrip_receiver
