# R0 option straps

# Each entry is one segment of the R0 chain, from node A up to node B, with
# the position of its met2 option strap. An open strap leaves the segment in
# the chain, and a shorted one bypasses it.
set r0_straps {
    coarse open
    fine1  open
    fine2  open
    fine3  open
    fine4  shorted
    fine5  shorted
    fine6  shorted
}
