* Stand-in olitrip_res_xhigh_eight with M on node 3, a deliberate test bug

* The signed-off array has M on node 4. With segment 2 bypassed, node 3 is
* the net of node 2, so A to M holds two live segments and M to B four, while
* A to B keeps its six.
.subckt olitrip_res_xhigh_eight A M B VSS
XR1 A n1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR2 n1 M VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR3 M M VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR4 M n4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR5 n4 n5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR6 n5 n5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR7 n5 n7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XR8 n7 B VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XD3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
XD4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=8
.ends olitrip_res_xhigh_eight
