* Stand-in olitrip_res_xhigh_eight with segment 4 bypassed in place of segment 2, a deliberate test bug

* The strap has moved across tap M, so A to M holds four live segments and
* M to B two, while A to B keeps its six.
.subckt olitrip_res_xhigh_eight A M B VSS
XR1 A n1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR2 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR3 n2 n3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR4 n3 M VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR5 M M VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR6 M M VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR7 M n7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR8 n7 B VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XD3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XD4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
.ends olitrip_res_xhigh_eight
