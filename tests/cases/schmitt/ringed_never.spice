* Stand-in ringed Schmitt triggers, ringed narrow never switching

* The ringed narrow output has only its pull-up, so it stays high on both
* ramps.
.subckt olitrip_schmitt_ringed_small A Y VDD VSS
.model hysteresis sw vt=1.0 vh=0.25 ron=1 roff=1g
S1 Y VSS A VSS hysteresis
R1 Y VDD 10k
.ends olitrip_schmitt_ringed_small

.subckt olitrip_schmitt_ringed_wide A Y VDD VSS
.model hysteresis sw vt=1.0 vh=0.5 ron=1 roff=1g
S1 Y VSS A VSS hysteresis
R1 Y VDD 10k
.ends olitrip_schmitt_ringed_wide

.subckt olitrip_schmitt_ringed_narrow A Y VDD VSS
R1 Y VDD 10k
.ends olitrip_schmitt_ringed_narrow
