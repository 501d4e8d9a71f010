* Stress cells with a device line that lost its body

.subckt olitrip_receiver IN OUT VDD VSS
XM0 A F VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4
.ends olitrip_receiver
