* Stand-in receiver whose held trips are inverted

* The receiver of droops.spice with OUT slowed to a 0.4 us time constant.
* The ramp now reads the rising trip near 0.97 V, so the bench's widest
* bracket reaches above 0.95 V. Held levels give a rising trip of 0.94 V and
* a falling trip of 0.95 V, and only the order of the two shows the fault.
.subckt olitrip_receiver IN OUT VDD VSS

* Follow IN over 1 us
Rslow IN slow 1meg
Cslow slow VSS 1p

* Pick the state of OUT
Bdecide decision VSS V = (v(OUT,VSS) > 0.5 * v(VDD,VSS))
+ ? ((v(IN,VSS) > 0.87) && !((v(slow,VSS) < 0.95) && (v(slow,IN) > 0)) ? v(VDD,VSS) : 0)
+ : ((v(IN,VSS) > 0.96) || ((v(IN,VSS) > 0.94) && (v(IN,slow) > 1m)) ? v(VDD,VSS) : 0)

* Drive OUT through a slow RC
Rout decision OUT 40k
Cout OUT VSS 10p

* Hold node A and S2, which the trip bench watches for false simulator states,
* at VDD and VSS
Ra A VDD 1k
Rs2 S2 VSS 1k

* Filter IN into node F, which the trip bench reads for its noise margins
Rf IN F 100k
Cf F VSS 1p

.ends olitrip_receiver
