* Schmitt trigger thresholds and hysteresis

* The input ramps from 0 V to vdd and back, 200 us each way. A threshold is
* the input at which the output crosses vdd / 2. At tt, halving the rate
* moved the wide set's thresholds at 2.0 V by 4 mV and every other figure by
* 1.5 mV or less, so the ramp lag is left in the figures.
Xsmall a ysmall vdd 0 olitrip_schmitt_small
Xwide a ywide vdd 0 olitrip_schmitt_wide
Xnarrow a ynarrow vdd 0 olitrip_schmitt_narrow
Xringed_small a yringed_small vdd 0 olitrip_schmitt_ringed_small
Xringed_wide a yringed_wide vdd 0 olitrip_schmitt_ringed_wide
Xringed_narrow a yringed_narrow vdd 0 olitrip_schmitt_ringed_narrow

Va a 0 pwl(0 0 200u {vdd} 400u 0)
Vdd vdd 0 {vdd}

* Each output must start high, be low at the top of the ramp, end high and
* cross vdd / 2 exactly twice, or the deck prints an error in place of its
* figures.
.control
tran 0.1u 400u 0 0.2u
let mid = v(vdd)[0] / 2
let last = length(time) - 1
let before = last - 1

* Small set
meas tran small_top find v(ysmall) at=200u
let small_high = v(ysmall) gt mid
let small_edges = mean(abs(small_high[1,last] - small_high[0,before])) * last
let small_ok = small_high[0] and small_high[last] and (small_top lt mid) and (abs(small_edges - 2) lt 0.5)
if small_ok
  meas tran small_rising find v(a) when v(ysmall)=mid fall=1
  meas tran small_falling find v(a) when v(ysmall)=mid rise=1
  let small_hysteresis = (small_rising - small_falling) * 1000
  echo "small_hysteresis = $&small_hysteresis"
else
  echo "error: small did not switch once on each ramp ($&small_edges edges, $&small_top V at the top)"
end

* Wide set
meas tran wide_top find v(ywide) at=200u
let wide_high = v(ywide) gt mid
let wide_edges = mean(abs(wide_high[1,last] - wide_high[0,before])) * last
let wide_ok = wide_high[0] and wide_high[last] and (wide_top lt mid) and (abs(wide_edges - 2) lt 0.5)
if wide_ok
  meas tran wide_rising find v(a) when v(ywide)=mid fall=1
  meas tran wide_falling find v(a) when v(ywide)=mid rise=1
  let wide_hysteresis = (wide_rising - wide_falling) * 1000
  echo "wide_hysteresis = $&wide_hysteresis"
else
  echo "error: wide did not switch once on each ramp ($&wide_edges edges, $&wide_top V at the top)"
end

* Narrow set
meas tran narrow_top find v(ynarrow) at=200u
let narrow_high = v(ynarrow) gt mid
let narrow_edges = mean(abs(narrow_high[1,last] - narrow_high[0,before])) * last
let narrow_ok = narrow_high[0] and narrow_high[last] and (narrow_top lt mid) and (abs(narrow_edges - 2) lt 0.5)
if narrow_ok
  meas tran narrow_rising find v(a) when v(ynarrow)=mid fall=1
  meas tran narrow_falling find v(a) when v(ynarrow)=mid rise=1
  let narrow_hysteresis = (narrow_rising - narrow_falling) * 1000
  echo "narrow_hysteresis = $&narrow_hysteresis"
else
  echo "error: narrow did not switch once on each ramp ($&narrow_edges edges, $&narrow_top V at the top)"
end

* Ringed small set
meas tran ringed_small_top find v(yringed_small) at=200u
let ringed_small_high = v(yringed_small) gt mid
let ringed_small_edges = mean(abs(ringed_small_high[1,last] - ringed_small_high[0,before])) * last
let ringed_small_ok = ringed_small_high[0] and ringed_small_high[last] and (ringed_small_top lt mid) and (abs(ringed_small_edges - 2) lt 0.5)
if ringed_small_ok
  meas tran ringed_small_rising find v(a) when v(yringed_small)=mid fall=1
  meas tran ringed_small_falling find v(a) when v(yringed_small)=mid rise=1
  let ringed_small_hysteresis = (ringed_small_rising - ringed_small_falling) * 1000
  echo "ringed_small_hysteresis = $&ringed_small_hysteresis"
else
  echo "error: ringed_small did not switch once on each ramp ($&ringed_small_edges edges, $&ringed_small_top V at the top)"
end

* Ringed wide set
meas tran ringed_wide_top find v(yringed_wide) at=200u
let ringed_wide_high = v(yringed_wide) gt mid
let ringed_wide_edges = mean(abs(ringed_wide_high[1,last] - ringed_wide_high[0,before])) * last
let ringed_wide_ok = ringed_wide_high[0] and ringed_wide_high[last] and (ringed_wide_top lt mid) and (abs(ringed_wide_edges - 2) lt 0.5)
if ringed_wide_ok
  meas tran ringed_wide_rising find v(a) when v(yringed_wide)=mid fall=1
  meas tran ringed_wide_falling find v(a) when v(yringed_wide)=mid rise=1
  let ringed_wide_hysteresis = (ringed_wide_rising - ringed_wide_falling) * 1000
  echo "ringed_wide_hysteresis = $&ringed_wide_hysteresis"
else
  echo "error: ringed_wide did not switch once on each ramp ($&ringed_wide_edges edges, $&ringed_wide_top V at the top)"
end

* Ringed narrow set
meas tran ringed_narrow_top find v(yringed_narrow) at=200u
let ringed_narrow_high = v(yringed_narrow) gt mid
let ringed_narrow_edges = mean(abs(ringed_narrow_high[1,last] - ringed_narrow_high[0,before])) * last
let ringed_narrow_ok = ringed_narrow_high[0] and ringed_narrow_high[last] and (ringed_narrow_top lt mid) and (abs(ringed_narrow_edges - 2) lt 0.5)
if ringed_narrow_ok
  meas tran ringed_narrow_rising find v(a) when v(yringed_narrow)=mid fall=1
  meas tran ringed_narrow_falling find v(a) when v(yringed_narrow)=mid rise=1
  let ringed_narrow_hysteresis = (ringed_narrow_rising - ringed_narrow_falling) * 1000
  echo "ringed_narrow_hysteresis = $&ringed_narrow_hysteresis"
else
  echo "error: ringed_narrow did not switch once on each ramp ($&ringed_narrow_edges edges, $&ringed_narrow_top V at the top)"
end
.endc
.end
