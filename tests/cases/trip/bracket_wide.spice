* Stand-in receiver that leads its input, wide hysteresis

* The receiver of bracket.spice with its falling trip at 0.80 V. It compares
* IN plus 0.2 us times its slope against 0.90 V rising and 0.80 V falling,
* which are its trips at zero rate, and the ramp reads them 10 mV inside,
* near 0.89 V and 0.81 V.
*
* During a trial's 1 us step the lead is 60 mV to 80 mV. That is too little
* to reach the rising trip from the bracket's low end, so both end trials
* pass, and the bisection closes on the levels at which the step, not the
* held level, switches the receiver.
.subckt olitrip_receiver IN OUT VDD VSS

* Sense the slope over 10 ns
Cslope IN slope 1p
Rslope slope VSS 10k

* Pick the threshold from the state of OUT
Bdecide decision VSS V = v(IN,VSS) + 20 * v(slope,VSS) > (v(OUT,VSS) > 0.5 * v(VDD,VSS) ? 0.80 : 0.90) ? v(VDD,VSS) : 0

* Drive OUT
Rout decision OUT 1k

* Hold node A, which the trip bench watches for false simulator states, at VDD
Ra A VDD 1k

* Filter IN into node F, which the trip bench reads for its noise margins
Rf IN F 100k
Cf F VSS 1p

.ends olitrip_receiver
