* divider on its extracted parts
.subckt divider top mid
R1 top top__1 rcase l=10u w=1u
Rw1 top__1 mid 100
R2 mid 0 rcase l=10u w=1u
Cw1 mid 0 1f
.ends divider
