* Stand-in ringed inverters, the strong one a buffer

* The ringed strong stand-in follows its input 0.1 V higher, so the bench
* finds no threshold for it.
.subckt olitrip_inv_ringed_balanced A Y VDD VSS
B1 Y VSS V = max(0, min(v(VDD,VSS), 1.0 * v(VDD,VSS) - v(A,VSS)))
.ends olitrip_inv_ringed_balanced

.subckt olitrip_inv_ringed_skew_high A Y VDD VSS
B1 Y VSS V = max(0, min(v(VDD,VSS), 1.4 * v(VDD,VSS) - v(A,VSS)))
.ends olitrip_inv_ringed_skew_high

.subckt olitrip_inv_ringed_strong A Y VDD VSS
B1 Y VSS V = v(A,VSS) + 0.1
.ends olitrip_inv_ringed_strong
