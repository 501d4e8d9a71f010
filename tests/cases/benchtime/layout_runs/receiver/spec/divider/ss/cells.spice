* divider cells
.subckt divider top mid
R1 top mid rcase l=10u w=1u
R2 mid 0 rcase l=10u w=1u
.ends divider
