# R0 straps with fine1 shorted and fine4 open

set r0_straps {
    coarse open
    fine1  shorted
    fine2  open
    fine3  open
    fine4  open
    fine5  shorted
    fine6  shorted
}
