* divider cells
.subckt divider top mid
R1 top mid 1k
R2 mid 0 {bottom}
.ends divider
