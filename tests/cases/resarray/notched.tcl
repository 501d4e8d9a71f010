# Resistor case: columns of unequal height

# Three res_high_po_0p69 columns stand on one line, with bodies of 1.84, 7.84
# and 3.84 um and each top head on its own body. The middle column rises
# alone above both neighbours, so the implant that Magic grows has a step.
olitrip::new_cell notched_implant
set left 0
foreach body {1.84 7.84 3.84} {
    set right [expr {$left + 0.69}]
    olitrip::rect xpc $left 0 $right 2.16
    olitrip::rect xhrpoly $left 2.16 $right [expr {2.16 + $body}]
    olitrip::rect xpc $left [expr {2.16 + $body}] $right [expr {4.32 + $body}]
    set left [expr {$right + 0.21}]
}
