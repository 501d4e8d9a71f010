* Stand-in stacks of half the signed-off width, a deliberate test bug

* The long NMOS pair has one finger in place of two, and the PMOS pair two in
* place of four. The other two stacks cannot be halved and are in
* double_width.spice.
.subckt olitrip_stack_nmos_long D G S B
XM1 D G N1 B sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1
XM2 N1 G S B sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1
.ends olitrip_stack_nmos_long

.subckt olitrip_stack_pmos_four D G1 G2 S B
XM1 D G1 N1 B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XM2 N1 G2 S B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1
XM3 D G1 N2 B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XM4 N2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1
.ends olitrip_stack_pmos_four
