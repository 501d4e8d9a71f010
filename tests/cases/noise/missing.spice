* Stand-in file that defines no receiver

.subckt olitrip_spare IN OUT VDD VSS
Rout OUT VSS 10k
.ends olitrip_spare
