* Device gate voltage and drive current

* Each device is diode-connected and carries 0.4 uA per square, the
* first-stage current density of the receiver at its trip point.
.param isq = 0.4u

* NMOS, source and body at ground
Xnmin d1 d1 0 0 olitrip_nmos_min
I1 vdd d1 {isq * 0.42 / 0.5}
Xnw5 d2 d2 0 0 olitrip_nmos_w5_l1
I2 vdd d2 {isq * 5 / 1}

* PMOS, source and body at the supply
Xpw12 d3 d3 vdd vdd olitrip_pmos_w12
I3 d3 0 {isq * 12 / 0.5}
Xpl4 d4 d4 vdd vdd olitrip_pmos_l4
I4 d4 0 {isq * 5 / 4}

* Core devices, with the same ground and supply
Xncore d5 d5 0 0 olitrip_nmos_core
I5 vdd d5 {isq * 3 * 0.42 / 0.15}
Xpcore d6 d6 vdd vdd olitrip_pmos_core
I6 d6 0 {isq * 2 / 0.15}

Vdd vdd 0 {vdd}

* Each cell is also held at a gate and drain voltage of 1.5 V beside the kit
* device of its size, one instance per finger. Their current ratio is one
* for the drawn width and length, and a factor of two in width halves it.
* The bias is fixed rather than vdd, so the core devices stay within their
* 1.8 V rating at every corner.
Vbias bias 0 1.5

* NMOS drive, source and body at ground
Vnmin_cell bias nmin_cell 0
Xnmin_cell nmin_cell nmin_cell 0 0 olitrip_nmos_min
Vnmin_kit bias nmin_kit 0
XKnmin1 nmin_kit nmin_kit 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42

Vnw5_cell bias nw5_cell 0
Xnw5_cell nw5_cell nw5_cell 0 0 olitrip_nmos_w5_l1
Vnw5_kit bias nw5_kit 0
XKnw5_1 nw5_kit nw5_kit 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1.25
XKnw5_2 nw5_kit nw5_kit 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1.25
XKnw5_3 nw5_kit nw5_kit 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1.25
XKnw5_4 nw5_kit nw5_kit 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1.25

* PMOS drive, source and body at the bias, gate and drain at ground
Vpw12_cell pw12_cell 0 0
Xpw12_cell pw12_cell pw12_cell bias bias olitrip_pmos_w12
Vpw12_kit pw12_kit 0 0
XKpw12_1 pw12_kit pw12_kit bias bias sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XKpw12_2 pw12_kit pw12_kit bias bias sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XKpw12_3 pw12_kit pw12_kit bias bias sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XKpw12_4 pw12_kit pw12_kit bias bias sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XKpw12_5 pw12_kit pw12_kit bias bias sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
XKpw12_6 pw12_kit pw12_kit bias bias sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2

Vpl4_cell pl4_cell 0 0
Xpl4_cell pl4_cell pl4_cell bias bias olitrip_pmos_l4
Vpl4_kit pl4_kit 0 0
XKpl4_1 pl4_kit pl4_kit bias bias sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2.5
XKpl4_2 pl4_kit pl4_kit bias bias sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2.5

* Core drive
Vncore_cell bias ncore_cell 0
Xncore_cell ncore_cell ncore_cell 0 0 olitrip_nmos_core
Vncore_kit bias ncore_kit 0
XKncore1 ncore_kit ncore_kit 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XKncore2 ncore_kit ncore_kit 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XKncore3 ncore_kit ncore_kit 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42

Vpcore_cell pcore_cell 0 0
Xpcore_cell pcore_cell pcore_cell bias bias olitrip_pmos_core
Vpcore_kit pcore_kit 0 0
XKpcore1 pcore_kit pcore_kit bias bias sky130_fd_pr__pfet_01v8 L=0.15 W=1
XKpcore2 pcore_kit pcore_kit bias bias sky130_fd_pr__pfet_01v8 L=0.15 W=1

.control
op

* Print the gate voltages
echo "nmos_min_vgs = $&v(d1)"
echo "nmos_w5_l1_vgs = $&v(d2)"
let vsg3 = v(vdd) - v(d3)
let vsg4 = v(vdd) - v(d4)
echo "pmos_w12_vsg = $&vsg3"
echo "pmos_l4_vsg = $&vsg4"
echo "nmos_core_vgs = $&v(d5)"
let vsg6 = v(vdd) - v(d6)
echo "pmos_core_vsg = $&vsg6"

* Print the drive ratios
let nmos_min_drive = i(Vnmin_cell) / i(Vnmin_kit)
let nmos_w5_l1_drive = i(Vnw5_cell) / i(Vnw5_kit)
let pmos_w12_drive = i(Vpw12_cell) / i(Vpw12_kit)
let pmos_l4_drive = i(Vpl4_cell) / i(Vpl4_kit)
let nmos_core_drive = i(Vncore_cell) / i(Vncore_kit)
let pmos_core_drive = i(Vpcore_cell) / i(Vpcore_kit)
echo "nmos_min_drive = $&nmos_min_drive"
echo "nmos_w5_l1_drive = $&nmos_w5_l1_drive"
echo "pmos_w12_drive = $&pmos_w12_drive"
echo "pmos_l4_drive = $&pmos_l4_drive"
echo "nmos_core_drive = $&nmos_core_drive"
echo "pmos_core_drive = $&pmos_core_drive"
.endc
.end
