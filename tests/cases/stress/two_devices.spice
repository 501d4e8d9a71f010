* Stress cells with two devices on separate nets

* M0 has its drain on A and its gate on F, and the PMOS M3 its drain on S2,
* its gate on S3 and its source and body on VDD.
.subckt part_n D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4
.ends part_n

.subckt part_p D G S B
XM1 D G S B
+ sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
.ends part_p

.subckt olitrip_receiver IN OUT VDD VSS
XM0 A F VSS VSS part_n
XM3 S2 S3 VDD VDD part_p
.ends olitrip_receiver
