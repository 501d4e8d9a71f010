* Stand-in olitrip_inv_skew_high with the balanced sizes, a deliberate test bug

* The skewed stage has an NMOS of 0.42 um by 2 um and two 4 um PMOS fingers.
* This one has the balanced stage's 1 um NMOS and 3 um PMOS, both 0.5 um
* long, so it switches where the balanced stage does.
.subckt olitrip_inv_skew_high A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3
.ends olitrip_inv_skew_high
