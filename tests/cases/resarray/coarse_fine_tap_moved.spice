* Stand-in olitrip_res_coarse_fine with C on node 2, a deliberate test bug

* The signed-off array has C on node 1, after the coarse segment. Here A to C
* also holds the first fine segment, and C to B only three, while A to B
* keeps all five.
.subckt olitrip_res_coarse_fine A C B VSS
XR1 A n1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=16
XR2 n1 C VSS sky130_fd_pr__res_xhigh_po_0p35 L=2
XR3 C n3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2
XR4 n3 n4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=2
XR5 n4 B VSS sky130_fd_pr__res_xhigh_po_0p35 L=2
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=16
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=16
XD3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=2
XD4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=2
.ends olitrip_res_coarse_fine
