* Stacked pair drive current

* Each stack has both gates and its drain at 1.5 V from its source, beside
* two kit devices in series of the same sizes, one pair per finger. Their
* current ratio is one for the drawn widths and lengths, and a factor of two
* in width halves it. The bias is a fixed 1.5 V rather than vdd, since the
* ratio needs no supply and one level keeps every corner above threshold.
Vbias bias 0 1.5

* Minimum NMOS pair, separate gates
Vnmin_cell bias nmin_cell 0
Xnmin_cell nmin_cell bias bias 0 0 olitrip_stack_nmos_min
Vnmin_kit bias nmin_kit 0
XKnmin1a nmin_kit bias nmin_k1 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42
XKnmin1b nmin_k1 bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42

* Long NMOS pair, gates tied, two fingers
Vnlong_cell bias nlong_cell 0
Xnlong_cell nlong_cell bias 0 0 olitrip_stack_nmos_long
Vnlong_kit bias nlong_kit 0
XKnlong1a nlong_kit bias nlong_k1 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1
XKnlong1b nlong_k1 bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1
XKnlong2a nlong_kit bias nlong_k2 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1
XKnlong2b nlong_k2 bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=1

* PMOS pair of unequal sizes, four fingers, source and body at the bias
Vpfour_cell pfour_cell 0 0
Xpfour_cell pfour_cell 0 0 bias bias olitrip_stack_pmos_four
Vpfour_kit pfour_kit 0 0
XKpfour1a pfour_kit 0 pfour_k1 bias sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XKpfour1b pfour_k1 0 bias bias sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1
XKpfour2a pfour_kit 0 pfour_k2 bias sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XKpfour2b pfour_k2 0 bias bias sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1
XKpfour3a pfour_kit 0 pfour_k3 bias sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XKpfour3b pfour_k3 0 bias bias sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1
XKpfour4a pfour_kit 0 pfour_k4 bias sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XKpfour4b pfour_k4 0 bias bias sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1

* NMOS pair of unequal sizes, three fingers
Vnthree_cell bias nthree_cell 0
Xnthree_cell nthree_cell bias bias 0 0 olitrip_stack_nmos_three
Vnthree_kit bias nthree_kit 0
XKnthree1a nthree_kit bias nthree_k1 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.6
XKnthree1b nthree_k1 bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=1.5
XKnthree2a nthree_kit bias nthree_k2 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.6
XKnthree2b nthree_k2 bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=1.5
XKnthree3a nthree_kit bias nthree_k3 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.8 W=0.6
XKnthree3b nthree_k3 bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.6 W=1.5

.control
op

* Print the drive ratios
let stack_nmos_min_drive = i(Vnmin_cell) / i(Vnmin_kit)
let stack_nmos_long_drive = i(Vnlong_cell) / i(Vnlong_kit)
let stack_pmos_four_drive = i(Vpfour_cell) / i(Vpfour_kit)
let stack_nmos_three_drive = i(Vnthree_cell) / i(Vnthree_kit)
echo "stack_nmos_min_drive = $&stack_nmos_min_drive"
echo "stack_nmos_long_drive = $&stack_nmos_long_drive"
echo "stack_pmos_four_drive = $&stack_pmos_four_drive"
echo "stack_nmos_three_drive = $&stack_nmos_three_drive"
.endc
.end
