* Stress cells with one NMOS part

* The part stands for M0, with its drain on node A and its gate on F.
.subckt part_n D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4
.ends part_n

.subckt olitrip_receiver IN OUT VDD VSS
XM0 A F VSS VSS part_n
.ends olitrip_receiver
