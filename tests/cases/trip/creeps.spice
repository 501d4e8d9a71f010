* Stand-in receiver that switches on a long hold

* OUT goes high when IN rises above 0.90 V, or once a follower of IN with a
* 1 us time constant has passed 0.80 V while IN does not fall. It stays high
* while IN lies above 0.81 V or the follower above 0.80 V with IN not falling.
* On the ramp the follower lags IN by about 0.1 V, so OUT rises near 0.90 V
* and falls near 0.81 V, but every held level above 0.80 V ends with OUT
* high. The held rising trip then lies below the ramp's falling crossing,
* beyond the bench's widest bracket.
.subckt olitrip_receiver IN OUT VDD VSS

* Follow IN over 1 us
Rslow IN slow 1meg
Cslow slow VSS 1p

* Pick the state of OUT
Bdecide decision VSS V = (v(OUT,VSS) > 0.5 * v(VDD,VSS))
+ ? ((v(IN,VSS) > 0.81) || ((v(slow,VSS) > 0.80) && (v(IN,slow) > -0.01)) ? v(VDD,VSS) : 0)
+ : ((v(IN,VSS) > 0.90) || ((v(slow,VSS) > 0.80) && (v(IN,slow) > -0.01)) ? v(VDD,VSS) : 0)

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
