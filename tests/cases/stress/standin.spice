* Stand-in receiver for the stress bench

* The thick-oxide NMOS stands as resistors, and its gate, drain and source
* are on IN and VSS, so each voltage across it is the pin's own. Every net
* that the bench saves is tied to VSS.
.subckt sky130_fd_pr__nfet_g5v0d10v5 D G S B
Rds D S 1g
Rgs G S 1g
Rbs B S 1g
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt olitrip_receiver IN OUT VDD VSS
XM1 IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5
Rout OUT VSS 1meg
Rf F VSS 1meg
Ra A VSS 1meg
Rb B VSS 1meg
Rc C VSS 1meg
Rs2 S2 VSS 1meg
Rs3 S3 VSS 1meg
Rt2 T2 VSS 1meg
.ends olitrip_receiver
