* Stress cells with thin-oxide devices only

.subckt olitrip_receiver IN OUT VDD VSS
XM0 A F VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends olitrip_receiver
