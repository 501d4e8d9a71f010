* Stand-in stacks of twice the signed-off width, a deliberate test bug

* The minimum pair is at the kit's 0.42 um and the three-finger pair has an
* odd finger count with a 0.6 um device, so neither can be halved. Each has
* twice its fingers here.
.subckt olitrip_stack_nmos_min D G1 G2 S B
XM1 D G1 N1 B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42
XM2 N1 G2 S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42
XM3 D G1 N2 B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42
XM4 N2 G2 S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42
.ends olitrip_stack_nmos_min

.subckt olitrip_stack_nmos_three D G1 G2 S B
XM1 D G1 N1 B sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.6
XM2 N1 G2 S B sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=1.5
XM3 D G1 N2 B sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.6
XM4 N2 G2 S B sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=1.5
XM5 D G1 N3 B sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.6
XM6 N3 G2 S B sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=1.5
XM7 D G1 N4 B sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.6
XM8 N4 G2 S B sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=1.5
XM9 D G1 N5 B sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.6
XM10 N5 G2 S B sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=1.5
XM11 D G1 N6 B sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.6
XM12 N6 G2 S B sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=1.5
.ends olitrip_stack_nmos_three
