* Stress cells without the receiver

.subckt part_n D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4
.ends part_n
