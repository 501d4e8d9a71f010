* Stand-in ringed inverters with known thresholds

* As in linear.spice, each output falls with a slope of one from k times VDD,
* so it meets the input at k / 2 times VDD: 0.5 for balanced, 0.7 for
* skew_high and 0.6 for strong, apart from every plain stand-in.
.subckt olitrip_inv_ringed_balanced A Y VDD VSS
B1 Y VSS V = max(0, min(v(VDD,VSS), 1.0 * v(VDD,VSS) - v(A,VSS)))
.ends olitrip_inv_ringed_balanced

.subckt olitrip_inv_ringed_skew_high A Y VDD VSS
B1 Y VSS V = max(0, min(v(VDD,VSS), 1.4 * v(VDD,VSS) - v(A,VSS)))
.ends olitrip_inv_ringed_skew_high

.subckt olitrip_inv_ringed_strong A Y VDD VSS
B1 Y VSS V = max(0, min(v(VDD,VSS), 1.2 * v(VDD,VSS) - v(A,VSS)))
.ends olitrip_inv_ringed_strong
