* Receiver parts, written by receiver/parts.tcl from receiver/straps.tcl

* olitrip_receiver_rf, written by the olitrip generator
.subckt olitrip_receiver_rf IN F VSS
XR1 IN F VSS sky130_fd_pr__res_high_po_0p35 L=42
XD1 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=42
XD2 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=42
XD3 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=42
XD4 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 L=42
.ends olitrip_receiver_rf

* olitrip_receiver_cf, written by the olitrip generator
.subckt olitrip_receiver_cf TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends olitrip_receiver_cf

* olitrip_receiver_m0, written by the olitrip generator
.subckt olitrip_receiver_m0 D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4
.ends olitrip_receiver_m0

* olitrip_receiver_r0c, written by the olitrip generator
.subckt olitrip_receiver_r0c A C VSS
XR1 A n1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=136
XR2 n1 C VSS sky130_fd_pr__res_xhigh_po_0p35 L=12
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=136
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=136
XD3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=12
XD4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=12
.ends olitrip_receiver_r0c

* olitrip_receiver_r0f, written by the olitrip generator
.subckt olitrip_receiver_r0f C B VSS
XR1 C n1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=12
XR2 n1 B VSS sky130_fd_pr__res_xhigh_po_0p35 L=12
XR3 B B VSS sky130_fd_pr__res_xhigh_po_0p35 L=12
XR4 B B VSS sky130_fd_pr__res_xhigh_po_0p35 L=12
XR5 B B VSS sky130_fd_pr__res_xhigh_po_0p35 L=12
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=12
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=12
XD3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=12
XD4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=12
.ends olitrip_receiver_r0f

* olitrip_receiver_r1, written by the olitrip generator
.subckt olitrip_receiver_r1 B T VSS
XR1 B T VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XD3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
XD4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=100
.ends olitrip_receiver_r1

* olitrip_receiver_m2, written by the olitrip generator
.subckt olitrip_receiver_m2 D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
.ends olitrip_receiver_m2

* olitrip_receiver_m3, written by the olitrip generator
.subckt olitrip_receiver_m3 D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
.ends olitrip_receiver_m3

* olitrip_receiver_m5, written by the olitrip generator
.subckt olitrip_receiver_m5 D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
.ends olitrip_receiver_m5

* olitrip_receiver_r2, written by the olitrip generator
.subckt olitrip_receiver_r2 T G VSS
XR1 T n1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=60
XR2 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=60
XR3 n2 G VSS sky130_fd_pr__res_xhigh_po_0p35 L=60
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=60
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=60
XD3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=60
XD4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=60
.ends olitrip_receiver_r2

* olitrip_receiver_s3_n, written by the olitrip generator
.subckt olitrip_receiver_s3_n D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=2 W=0.42
.ends olitrip_receiver_s3_n
* olitrip_receiver_s3_p, written by the olitrip generator
.subckt olitrip_receiver_s3_p D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4
.ends olitrip_receiver_s3_p
* olitrip_receiver_s3_nring, written by the olitrip generator
.subckt olitrip_receiver_s3_nring VSS
.ends olitrip_receiver_s3_nring
* olitrip_receiver_s3_pring, written by the olitrip generator
.subckt olitrip_receiver_s3_pring VDD
.ends olitrip_receiver_s3_pring
* olitrip_receiver_s3, written by the olitrip generator
.subckt olitrip_receiver_s3 A Y VDD VSS
X1 Y A VSS VSS olitrip_receiver_s3_n
X2 Y A VDD VDD olitrip_receiver_s3_p
X3 VSS olitrip_receiver_s3_nring
X4 VDD olitrip_receiver_s3_pring
.ends olitrip_receiver_s3

* olitrip_receiver_s4_n, written by the olitrip generator
.subckt olitrip_receiver_s4_n D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XM2 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XM3 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XM4 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
.ends olitrip_receiver_s4_n
* olitrip_receiver_s4_p, written by the olitrip generator
.subckt olitrip_receiver_s4_p D G S B
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6
XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6
XM4 D G S B sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=6
.ends olitrip_receiver_s4_p
* olitrip_receiver_s4_nring, written by the olitrip generator
.subckt olitrip_receiver_s4_nring VSS
.ends olitrip_receiver_s4_nring
* olitrip_receiver_s4_pring, written by the olitrip generator
.subckt olitrip_receiver_s4_pring VDD
.ends olitrip_receiver_s4_pring
* olitrip_receiver_s4, written by the olitrip generator
.subckt olitrip_receiver_s4 A Y VDD VSS
X1 Y A VSS VSS olitrip_receiver_s4_n
X2 Y A VDD VDD olitrip_receiver_s4_p
X3 VSS olitrip_receiver_s4_nring
X4 VDD olitrip_receiver_s4_pring
.ends olitrip_receiver_s4
