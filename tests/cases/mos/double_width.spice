* Stand-in minimum NMOS of twice the signed-off width, a deliberate test bug

* The signed-off cell has one finger of 0.42 um, the kit minimum, so it
* cannot be halved. This one has two.
.subckt olitrip_nmos_min D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42
XM2 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42
.ends olitrip_nmos_min
