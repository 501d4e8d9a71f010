# R0 straps with seven fine segments

set r0_straps {
    coarse open
    fine1  open
    fine2  open
    fine3  open
    fine4  shorted
    fine5  shorted
    fine6  shorted
    fine7  shorted
}
