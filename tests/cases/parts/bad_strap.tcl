# R0 straps with a strap that is neither open nor shorted

set r0_straps {
    coarse open
    fine1  open
    fine2  open
    fine3  half
    fine4  shorted
    fine5  shorted
    fine6  shorted
}
