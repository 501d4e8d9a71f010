* Stand-in ringed Schmitt triggers with known thresholds

* Built as in switches.spice, with thresholds apart from every plain
* stand-in: 1.25 V and 0.75 V for small, 1.5 V and 0.5 V for wide, and 1.1 V
* and 0.9 V for narrow.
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
.model hysteresis sw vt=1.0 vh=0.1 ron=1 roff=1g
S1 Y VSS A VSS hysteresis
R1 Y VDD 10k
.ends olitrip_schmitt_ringed_narrow
