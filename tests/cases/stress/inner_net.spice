* Stress cells with a device drain on a net inside its part

.subckt part_n D G S B
XM1 X G S B sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4
R1 X D 1k
.ends part_n

.subckt olitrip_receiver IN OUT VDD VSS
XM0 A F VSS VSS part_n
.ends olitrip_receiver
