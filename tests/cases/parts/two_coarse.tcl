# R0 straps that name the coarse segment twice

set r0_straps {
    coarse open
    coarse open
    fine1  open
    fine2  open
    fine3  open
    fine4  shorted
    fine5  shorted
    fine6  shorted
}
