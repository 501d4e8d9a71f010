* Stand-in receiver with a fast rising and a slow falling OUT

* OUT is driven high once IN rises above 0.90 V and low once it falls below
* 0.87 V, so the trips at zero rate are 0.90 V and 0.87 V. OUT charges through
* a diode with a 10 ns time constant and discharges with a 0.8 us one, so the
* ramp reads the rising trip about 1 mV late and the falling trip about 55 mV
* late. The bench's first falling bracket ends 1.8 times the rising lag above the
* falling crossing, so it misses the falling trip on the high side.
.subckt olitrip_receiver IN OUT VDD VSS

* Pick the threshold from the state of OUT
Bdecide decision VSS V = v(IN,VSS) > (v(OUT,VSS) > 0.5 * v(VDD,VSS) ? 0.87 : 0.90) ? v(VDD,VSS) : 0

* Drive OUT through 80 kOhm, and pull it up through a diode and 1 kOhm
Rslow decision OUT 80k
Dfast decision fast fast_diode
Rfast fast OUT 1k
.model fast_diode d
Cout OUT VSS 10p

* Hold node A and S2, which the trip bench watches for false simulator states,
* at VDD and VSS
Ra A VDD 1k
Rs2 S2 VSS 1k

* Filter IN into node F, which the trip bench reads for its noise margins
Rf IN F 100k
Cf F VSS 1p

.ends olitrip_receiver
