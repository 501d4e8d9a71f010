* ladder cells
.subckt ladder top tap
R1 top a 1k
R2 a tap 1k
R3 tap b 1k
R4 b 0 1k
.ends ladder
