# A strap file that does not read as Tcl

set r0_straps {
    coarse open
