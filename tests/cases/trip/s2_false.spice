* Stand-in receiver whose second stage reaches a false state on a held input

* OUT is driven high once IN rises above 0.90 V and low once it falls below
* 0.87 V, through a 0.4 us time constant, as in good.spice. S2 follows VSS,
* but it jumps to 1.5 times VDD while IN is held between 0.895 V and 0.905 V,
* which only a trial near the rising trip does. The trip bench must take
* that for a false simulator state, repeat the trial and void the run.
.subckt olitrip_receiver IN OUT VDD VSS

* Pick the threshold from the state of OUT
Bdecide decision VSS V = v(IN,VSS) > (v(OUT,VSS) > 0.5 * v(VDD,VSS) ? 0.87 : 0.90) ? v(VDD,VSS) : 0

* Drive OUT through a slow RC
Rout decision OUT 40k
Cout OUT VSS 10p

* Follow IN over 1 us, so that a held input shows
Rslow IN slow 1meg
Cslow slow VSS 1p

* Hold node A at VDD, and drive S2 above VDD on a held level near 0.90 V
Ra A VDD 1k
Bs2 S2 VSS V = ((v(IN,VSS) > 0.895) && (v(IN,VSS) < 0.905) && (abs(v(IN,slow)) < 1m)) ? 1.5 * v(VDD,VSS) : 0

* Filter IN into node F, which the trip bench reads for its noise margins
Rf IN F 100k
Cf F VSS 1p

.ends olitrip_receiver
