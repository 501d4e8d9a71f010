* Stress cells as a flat RC extraction

* The drain of the NMOS lands on a piece of node A, and its gate on a piece
* of F.
.subckt olitrip_receiver IN OUT VDD VSS
X0 A__3 F__1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=4
Rw0 A A__3 12.5
Rw1 F F__1 3.1
C0 A VSS 1f
.ends olitrip_receiver
