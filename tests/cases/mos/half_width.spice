* Stand-in mos cells of half the signed-off width, a deliberate test bug

* Each cell has half its fingers, except the three-finger core NMOS, which
* has one finger of 0.63 um in place of three of 0.42 um. The minimum NMOS
* cannot be halved and is in double_width.spice.
.subckt olitrip_nmos_w5_l1 D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1.25
XM2 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1.25
.ends olitrip_nmos_w5_l1

.subckt olitrip_pmos_w12 D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
.ends olitrip_pmos_w12

.subckt olitrip_pmos_l4 D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2.5
.ends olitrip_pmos_l4

.subckt olitrip_nmos_core D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.63
.ends olitrip_nmos_core

.subckt olitrip_pmos_core D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 L=0.15 W=1
.ends olitrip_pmos_core
