# A strap file that sets another variable

set r1_straps {
    coarse open
}
