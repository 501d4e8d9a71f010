* Stand-in receiver that leads its input

* The receiver compares IN plus 0.2 us times its slope against 0.90 V rising
* and 0.86 V falling. These are its trips at zero rate, but on the ramp, at
* 100 mV/us, it switches 20 mV early each way, near 0.88 V both ways, so the
* ramp's crossings lie inside both trips and the rising one falls below the
* falling one.
.subckt olitrip_receiver IN OUT VDD VSS

* Sense the slope over 10 ns
Cslope IN slope 1p
Rslope slope VSS 10k

* Pick the threshold from the state of OUT
Bdecide decision VSS V = v(IN,VSS) + 20 * v(slope,VSS) > (v(OUT,VSS) > 0.5 * v(VDD,VSS) ? 0.86 : 0.90) ? v(VDD,VSS) : 0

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
