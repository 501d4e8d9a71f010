# Ring-check case: ringed stage

# An NMOS in a p+ ring on VSS sits below a PMOS in an n-well ring on VDD, as
# an inverter stage draws them with both rings, and no p+ ring runs round the
# PMOS. The check must find nothing unless the stage is named as a block.
source [file join [file dirname [info script]] common.tcl]

set group {-1 -1.5 2.85 2.2}
set well {-1 4.2 2.85 9.0}

case_start ringed_stage
case_nmos ringed_stage down 0 0
case_pmos ringed_stage up 0 6
case_ring ringed_stage group [list kind pplus box $group width 0.29 pitch 0.36]
case_ring ringed_stage well [list kind nwell box $well width 0.29 pitch 0.36 net VDD]
case_flatten ringed_stage
case_ring_label VSS $group 0.29
case_ring_label VDD $well 0.29
case_body_label VSS 0 0
case_body_label VDD 0 6
case_save ringed_stage
