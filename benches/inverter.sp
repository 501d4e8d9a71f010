* Inverter switching thresholds

* The input of every inverter is swept from 0 V to vdd, and the threshold is
* the input at which the output equals it. Each threshold is also printed as
* a share of vdd, and the skewed stage as its shift from the balanced one,
* which all the stages see at the same supply and corner. Each ringed stage
* is measured beside its plain twin.
Xbalanced a ybalanced vdd 0 olitrip_inv_balanced
Xskew a yskew vdd 0 olitrip_inv_skew_high
Xstrong a ystrong vdd 0 olitrip_inv_strong
Xringed_balanced a yringed_balanced vdd 0 olitrip_inv_ringed_balanced
Xringed_skew a yringed_skew vdd 0 olitrip_inv_ringed_skew_high
Xringed_strong a yringed_strong vdd 0 olitrip_inv_ringed_strong

Va a 0 0
Vdd vdd 0 {vdd}
.dc Va 0 {vdd} 1m

.control
run
let supply = v(vdd)[0]
meas dc balanced_vm when v(ybalanced)=v(a)
meas dc skew_high_vm when v(yskew)=v(a)
meas dc strong_vm when v(ystrong)=v(a)
meas dc ringed_balanced_vm when v(yringed_balanced)=v(a)
meas dc ringed_skew_high_vm when v(yringed_skew)=v(a)
meas dc ringed_strong_vm when v(yringed_strong)=v(a)

* Scale to the supply
let balanced_pct = 100 * balanced_vm / supply
let skew_high_pct = 100 * skew_high_vm / supply
let strong_pct = 100 * strong_vm / supply
let skew_high_shift = 1000 * (skew_high_vm - balanced_vm)
let ringed_balanced_pct = 100 * ringed_balanced_vm / supply
let ringed_skew_high_pct = 100 * ringed_skew_high_vm / supply
let ringed_strong_pct = 100 * ringed_strong_vm / supply
let ringed_skew_high_shift = 1000 * (ringed_skew_high_vm - ringed_balanced_vm)
echo "balanced_pct = $&balanced_pct"
echo "skew_high_pct = $&skew_high_pct"
echo "strong_pct = $&strong_pct"
echo "skew_high_shift = $&skew_high_shift"
echo "ringed_balanced_pct = $&ringed_balanced_pct"
echo "ringed_skew_high_pct = $&ringed_skew_high_pct"
echo "ringed_strong_pct = $&ringed_strong_pct"
echo "ringed_skew_high_shift = $&ringed_skew_high_shift"
.endc
.end
