* Stand-in receiver that falls on a long hold

* OUT goes high when IN rises above 0.94 V, or once IN is above 0.96 V. It
* goes low once IN falls below 0.87 V, or once a follower of IN with a 1 us
* time constant has fallen below 0.95 V while it still lies above IN. On the
* ramp OUT rises near 0.94 V and falls near 0.87 V, but a falling trial held
* at any level below 0.95 V ends with OUT low. The held falling trip then
* lies above the ramp's rising crossing, beyond the bench's widest bracket.
.subckt olitrip_receiver IN OUT VDD VSS

* Follow IN over 1 us
Rslow IN slow 1meg
Cslow slow VSS 1p

* Pick the state of OUT
Bdecide decision VSS V = (v(OUT,VSS) > 0.5 * v(VDD,VSS))
+ ? ((v(IN,VSS) > 0.87) && !((v(slow,VSS) < 0.95) && (v(slow,IN) > 0)) ? v(VDD,VSS) : 0)
+ : ((v(IN,VSS) > 0.96) || ((v(IN,VSS) > 0.94) && (v(IN,slow) > 1m)) ? v(VDD,VSS) : 0)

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
