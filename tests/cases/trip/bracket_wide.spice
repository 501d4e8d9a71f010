* Stand-in receiver that leads its input, wide hysteresis

* The receiver of bracket.spice with its falling trip at 0.80 V. It compares
* IN plus 0.2 us times its slope against 0.90 V rising and 0.80 V falling,
* which are its trips at zero rate, and the ramp reads them 20 mV inside,
* near 0.88 V and 0.82 V.
*
* During a trial's 0.5 us move the lead is about 28 mV, so the bisection
* closes on the levels at which the move, not the held level, switches the
* receiver, near 0.872 V and 0.829 V. Held once more after a slow move, the
* rising level no longer switches.
.subckt olitrip_receiver IN OUT VDD VSS

* Sense the slope over 10 ns
Cslope IN slope 1p
Rslope slope VSS 10k

* Pick the threshold from the state of OUT
Bdecide decision VSS V = v(IN,VSS) + 20 * v(slope,VSS) > (v(OUT,VSS) > 0.5 * v(VDD,VSS) ? 0.80 : 0.90) ? v(VDD,VSS) : 0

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
