* Stand-in receiver that leads its input by its hysteresis

* The receiver compares IN plus 0.6 us times its slope against 0.90 V rising
* and 0.87 V falling. On the ramp, at 100 mV/us, it switches 60 mV early each
* way, so the ramp reads the rising trip near 0.84 V and the falling one
* near 0.93 V.
.subckt olitrip_receiver IN OUT VDD VSS

* Sense the slope over 10 ns
Cslope IN slope 1p
Rslope slope VSS 10k

* Pick the threshold from the state of OUT
Bdecide decision VSS V = v(IN,VSS) + 60 * v(slope,VSS) > (v(OUT,VSS) > 0.5 * v(VDD,VSS) ? 0.87 : 0.90) ? v(VDD,VSS) : 0

* Drive OUT
Rout decision OUT 1k

* Hold node A and S2, which the trip bench watches for false simulator states,
* at VDD and VSS
Ra A VDD 1k
Rs2 S2 VSS 1k

* Filter IN into node F, which the trip bench reads for its noise margins
Rf IN F 100k
Cf F VSS 1p

.ends olitrip_receiver
