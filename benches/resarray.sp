* Resistor array tap-to-tap resistance

* Every pair of taps of each array is driven on its own instance, beside a
* chain of the same kit devices at the lengths that lie between those taps.
* The third tap of an array floats. A ratio of one means the drawn bodies,
* taps and bypass straps extract to what the parameters give, since process
* and temperature act alike on both sides. The drive is a fixed 50 mV rather
* than vdd, because the kit's substrate term depends on which end is r1 and
* Magic may extract a segment either way round, which moved the ratio by
* 0.14% at 5.5 V.
Vdrive drive 0 0.05

* Eight 8 um segments, M on node 4, segments 2 and 5 bypassed
Xxhigh_eight_am xhigh_eight_am 0 xhigh_eight_am_b 0 olitrip_res_xhigh_eight
Vxhigh_eight_am drive xhigh_eight_am 0
XRxhigh_eight_am1 drive xhigh_eight_am_r1 0 sky130_fd_pr__res_xhigh_po_0p35 L=8
XRxhigh_eight_am2 xhigh_eight_am_r1 xhigh_eight_am_r2 0 sky130_fd_pr__res_xhigh_po_0p35 L=8
XRxhigh_eight_am3 xhigh_eight_am_r2 xhigh_eight_am_ref 0 sky130_fd_pr__res_xhigh_po_0p35 L=8
VRxhigh_eight_am xhigh_eight_am_ref 0 0

Xxhigh_eight_mb xhigh_eight_mb_a xhigh_eight_mb 0 0 olitrip_res_xhigh_eight
Vxhigh_eight_mb drive xhigh_eight_mb 0
XRxhigh_eight_mb1 drive xhigh_eight_mb_r1 0 sky130_fd_pr__res_xhigh_po_0p35 L=8
XRxhigh_eight_mb2 xhigh_eight_mb_r1 xhigh_eight_mb_r2 0 sky130_fd_pr__res_xhigh_po_0p35 L=8
XRxhigh_eight_mb3 xhigh_eight_mb_r2 xhigh_eight_mb_ref 0 sky130_fd_pr__res_xhigh_po_0p35 L=8
VRxhigh_eight_mb xhigh_eight_mb_ref 0 0

Xxhigh_eight_ab xhigh_eight_ab xhigh_eight_ab_m 0 0 olitrip_res_xhigh_eight
Vxhigh_eight_ab drive xhigh_eight_ab 0
XRxhigh_eight_ab1 drive xhigh_eight_ab_r1 0 sky130_fd_pr__res_xhigh_po_0p35 L=8
XRxhigh_eight_ab2 xhigh_eight_ab_r1 xhigh_eight_ab_r2 0 sky130_fd_pr__res_xhigh_po_0p35 L=8
XRxhigh_eight_ab3 xhigh_eight_ab_r2 xhigh_eight_ab_r3 0 sky130_fd_pr__res_xhigh_po_0p35 L=8
XRxhigh_eight_ab4 xhigh_eight_ab_r3 xhigh_eight_ab_r4 0 sky130_fd_pr__res_xhigh_po_0p35 L=8
XRxhigh_eight_ab5 xhigh_eight_ab_r4 xhigh_eight_ab_r5 0 sky130_fd_pr__res_xhigh_po_0p35 L=8
XRxhigh_eight_ab6 xhigh_eight_ab_r5 xhigh_eight_ab_ref 0 sky130_fd_pr__res_xhigh_po_0p35 L=8
VRxhigh_eight_ab xhigh_eight_ab_ref 0 0

* Four 5 um segments of res_high_po_0p69
Xhigh_0p69_ab high_0p69_ab 0 0 olitrip_res_high_0p69
Vhigh_0p69_ab drive high_0p69_ab 0
XRhigh_0p69_ab1 drive high_0p69_ab_r1 0 sky130_fd_pr__res_high_po_0p69 L=5
XRhigh_0p69_ab2 high_0p69_ab_r1 high_0p69_ab_r2 0 sky130_fd_pr__res_high_po_0p69 L=5
XRhigh_0p69_ab3 high_0p69_ab_r2 high_0p69_ab_r3 0 sky130_fd_pr__res_high_po_0p69 L=5
XRhigh_0p69_ab4 high_0p69_ab_r3 high_0p69_ab_ref 0 sky130_fd_pr__res_high_po_0p69 L=5
VRhigh_0p69_ab high_0p69_ab_ref 0 0

* One 16 um coarse segment and four 2 um fine ones, C on node 1
Xcoarse_fine_ac coarse_fine_ac 0 coarse_fine_ac_b 0 olitrip_res_coarse_fine
Vcoarse_fine_ac drive coarse_fine_ac 0
XRcoarse_fine_ac1 drive coarse_fine_ac_ref 0 sky130_fd_pr__res_xhigh_po_0p35 L=16
VRcoarse_fine_ac coarse_fine_ac_ref 0 0

Xcoarse_fine_cb coarse_fine_cb_a coarse_fine_cb 0 0 olitrip_res_coarse_fine
Vcoarse_fine_cb drive coarse_fine_cb 0
XRcoarse_fine_cb1 drive coarse_fine_cb_r1 0 sky130_fd_pr__res_xhigh_po_0p35 L=2
XRcoarse_fine_cb2 coarse_fine_cb_r1 coarse_fine_cb_r2 0 sky130_fd_pr__res_xhigh_po_0p35 L=2
XRcoarse_fine_cb3 coarse_fine_cb_r2 coarse_fine_cb_r3 0 sky130_fd_pr__res_xhigh_po_0p35 L=2
XRcoarse_fine_cb4 coarse_fine_cb_r3 coarse_fine_cb_ref 0 sky130_fd_pr__res_xhigh_po_0p35 L=2
VRcoarse_fine_cb coarse_fine_cb_ref 0 0

Xcoarse_fine_ab coarse_fine_ab coarse_fine_ab_c 0 0 olitrip_res_coarse_fine
Vcoarse_fine_ab drive coarse_fine_ab 0
XRcoarse_fine_ab1 drive coarse_fine_ab_r1 0 sky130_fd_pr__res_xhigh_po_0p35 L=16
XRcoarse_fine_ab2 coarse_fine_ab_r1 coarse_fine_ab_r2 0 sky130_fd_pr__res_xhigh_po_0p35 L=2
XRcoarse_fine_ab3 coarse_fine_ab_r2 coarse_fine_ab_r3 0 sky130_fd_pr__res_xhigh_po_0p35 L=2
XRcoarse_fine_ab4 coarse_fine_ab_r3 coarse_fine_ab_r4 0 sky130_fd_pr__res_xhigh_po_0p35 L=2
XRcoarse_fine_ab5 coarse_fine_ab_r4 coarse_fine_ab_ref 0 sky130_fd_pr__res_xhigh_po_0p35 L=2
VRcoarse_fine_ab coarse_fine_ab_ref 0 0

* Segments of 8.025, 16.05 and 10.7 um of res_high_po_0p69, X_1 on node 1,
* segment 2 bypassed, so B sits on node 2
Xhigh_notch_t1x_1 high_notch_t1x_1 high_notch_t1x_1_b 0 0 olitrip_res_high_notch
Vhigh_notch_t1x_1 drive high_notch_t1x_1 0
XRhigh_notch_t1x_11 drive high_notch_t1x_1_ref 0 sky130_fd_pr__res_high_po_0p69 L=8.025
VRhigh_notch_t1x_1 high_notch_t1x_1_ref 0 0

Xhigh_notch_x_1b high_notch_x_1b_t1 0 high_notch_x_1b 0 olitrip_res_high_notch
Vhigh_notch_x_1b drive high_notch_x_1b 0
XRhigh_notch_x_1b1 drive high_notch_x_1b_ref 0 sky130_fd_pr__res_high_po_0p69 L=16.05
VRhigh_notch_x_1b high_notch_x_1b_ref 0 0

Xhigh_notch_t1b high_notch_t1b 0 high_notch_t1b_x_1 0 olitrip_res_high_notch
Vhigh_notch_t1b drive high_notch_t1b 0
XRhigh_notch_t1b1 drive high_notch_t1b_r1 0 sky130_fd_pr__res_high_po_0p69 L=8.025
XRhigh_notch_t1b2 high_notch_t1b_r1 high_notch_t1b_ref 0 sky130_fd_pr__res_high_po_0p69 L=16.05
VRhigh_notch_t1b high_notch_t1b_ref 0 0

* Segments of 2, 8 and 4 um of res_xhigh_po_0p35
Xxhigh_notch_ab xhigh_notch_ab 0 0 olitrip_res_xhigh_notch
Vxhigh_notch_ab drive xhigh_notch_ab 0
XRxhigh_notch_ab1 drive xhigh_notch_ab_r1 0 sky130_fd_pr__res_xhigh_po_0p35 L=2
XRxhigh_notch_ab2 xhigh_notch_ab_r1 xhigh_notch_ab_r2 0 sky130_fd_pr__res_xhigh_po_0p35 L=8
XRxhigh_notch_ab3 xhigh_notch_ab_r2 xhigh_notch_ab_ref 0 sky130_fd_pr__res_xhigh_po_0p35 L=4
VRxhigh_notch_ab xhigh_notch_ab_ref 0 0

.control
op

* Print each pair's resistance and its ratio to the kit chain
let xhigh_eight_am_kohm = v(drive) / i(Vxhigh_eight_am) / 1000
let xhigh_eight_am_ratio = i(VRxhigh_eight_am) / i(Vxhigh_eight_am)
echo "xhigh_eight_am_kohm = $&xhigh_eight_am_kohm"
echo "xhigh_eight_am_ratio = $&xhigh_eight_am_ratio"
let xhigh_eight_mb_kohm = v(drive) / i(Vxhigh_eight_mb) / 1000
let xhigh_eight_mb_ratio = i(VRxhigh_eight_mb) / i(Vxhigh_eight_mb)
echo "xhigh_eight_mb_kohm = $&xhigh_eight_mb_kohm"
echo "xhigh_eight_mb_ratio = $&xhigh_eight_mb_ratio"
let xhigh_eight_ab_kohm = v(drive) / i(Vxhigh_eight_ab) / 1000
let xhigh_eight_ab_ratio = i(VRxhigh_eight_ab) / i(Vxhigh_eight_ab)
echo "xhigh_eight_ab_kohm = $&xhigh_eight_ab_kohm"
echo "xhigh_eight_ab_ratio = $&xhigh_eight_ab_ratio"

let high_0p69_ab_kohm = v(drive) / i(Vhigh_0p69_ab) / 1000
let high_0p69_ab_ratio = i(VRhigh_0p69_ab) / i(Vhigh_0p69_ab)
echo "high_0p69_ab_kohm = $&high_0p69_ab_kohm"
echo "high_0p69_ab_ratio = $&high_0p69_ab_ratio"

let coarse_fine_ac_kohm = v(drive) / i(Vcoarse_fine_ac) / 1000
let coarse_fine_ac_ratio = i(VRcoarse_fine_ac) / i(Vcoarse_fine_ac)
echo "coarse_fine_ac_kohm = $&coarse_fine_ac_kohm"
echo "coarse_fine_ac_ratio = $&coarse_fine_ac_ratio"
let coarse_fine_cb_kohm = v(drive) / i(Vcoarse_fine_cb) / 1000
let coarse_fine_cb_ratio = i(VRcoarse_fine_cb) / i(Vcoarse_fine_cb)
echo "coarse_fine_cb_kohm = $&coarse_fine_cb_kohm"
echo "coarse_fine_cb_ratio = $&coarse_fine_cb_ratio"
let coarse_fine_ab_kohm = v(drive) / i(Vcoarse_fine_ab) / 1000
let coarse_fine_ab_ratio = i(VRcoarse_fine_ab) / i(Vcoarse_fine_ab)
echo "coarse_fine_ab_kohm = $&coarse_fine_ab_kohm"
echo "coarse_fine_ab_ratio = $&coarse_fine_ab_ratio"

let high_notch_t1x_1_kohm = v(drive) / i(Vhigh_notch_t1x_1) / 1000
let high_notch_t1x_1_ratio = i(VRhigh_notch_t1x_1) / i(Vhigh_notch_t1x_1)
echo "high_notch_t1x_1_kohm = $&high_notch_t1x_1_kohm"
echo "high_notch_t1x_1_ratio = $&high_notch_t1x_1_ratio"
let high_notch_x_1b_kohm = v(drive) / i(Vhigh_notch_x_1b) / 1000
let high_notch_x_1b_ratio = i(VRhigh_notch_x_1b) / i(Vhigh_notch_x_1b)
echo "high_notch_x_1b_kohm = $&high_notch_x_1b_kohm"
echo "high_notch_x_1b_ratio = $&high_notch_x_1b_ratio"
let high_notch_t1b_kohm = v(drive) / i(Vhigh_notch_t1b) / 1000
let high_notch_t1b_ratio = i(VRhigh_notch_t1b) / i(Vhigh_notch_t1b)
echo "high_notch_t1b_kohm = $&high_notch_t1b_kohm"
echo "high_notch_t1b_ratio = $&high_notch_t1b_ratio"

let xhigh_notch_ab_kohm = v(drive) / i(Vxhigh_notch_ab) / 1000
let xhigh_notch_ab_ratio = i(VRxhigh_notch_ab) / i(Vxhigh_notch_ab)
echo "xhigh_notch_ab_kohm = $&xhigh_notch_ab_kohm"
echo "xhigh_notch_ab_ratio = $&xhigh_notch_ab_ratio"
.endc
.end
