* Inverter switching thresholds

* The input of every inverter is swept from 0 V to vdd, and the threshold is
* the input at which the output equals it. Each threshold is also printed as
* a share of vdd, and the skewed stage as its shift from the balanced one,
* which all three stages see at the same supply and corner.
Xbalanced a ybalanced vdd 0 olitrip_inv_balanced
Xskew a yskew vdd 0 olitrip_inv_skew_high
Xstrong a ystrong vdd 0 olitrip_inv_strong

Va a 0 0
Vdd vdd 0 {vdd}
.dc Va 0 {vdd} 1m

.control
run
let supply = v(vdd)[0]
meas dc balanced_vm when v(ybalanced)=v(a)
meas dc skew_high_vm when v(yskew)=v(a)
meas dc strong_vm when v(ystrong)=v(a)

* Scale to the supply
let balanced_pct = 100 * balanced_vm / supply
let skew_high_pct = 100 * skew_high_vm / supply
let strong_pct = 100 * strong_vm / supply
let skew_high_shift = 1000 * (skew_high_vm - balanced_vm)
echo "balanced_pct = $&balanced_pct"
echo "skew_high_pct = $&skew_high_pct"
echo "strong_pct = $&strong_pct"
echo "skew_high_shift = $&skew_high_shift"
.endc
.end
