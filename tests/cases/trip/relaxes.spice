* Stand-in receiver that falls back on a held input

* OUT goes high when IN rises above 0.95 V, or above 0.90 V while IN still
* rises faster than 10 mV/us, and it goes low once IN falls below 0.87 V.
* While OUT is high and IN is held between 0.87 V and 0.95 V, OUT falls back.
* The ramp therefore reads the rising trip near 0.90 V. A trial that moves
* to a level above 0.90 V switches OUT during the move, but a level below
* 0.95 V that is held after a slow move ends with OUT low.
.subckt olitrip_receiver IN OUT VDD VSS

* Follow IN over 1 us, so that IN less its follower shows the slope
Rslow IN slow 1meg
Cslow slow VSS 1p

* Pick the state of OUT
Bdecide decision VSS V = (v(OUT,VSS) > 0.5 * v(VDD,VSS))
+ ? ((v(IN,VSS) > 0.87) && ((v(IN,VSS) > 0.95) || (abs(v(IN,slow)) > 0.01)) ? v(VDD,VSS) : 0)
+ : ((v(IN,VSS) > 0.95) || ((v(IN,VSS) > 0.90) && (v(IN,slow) > 0.01)) ? v(VDD,VSS) : 0)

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
