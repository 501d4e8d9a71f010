* Receiver propagation delay

* The input steps from 0.68 V to 1.07 V and back with 10 ns edges, and each
* delay runs from the 50% point of an input edge to OUT at VDD/2. Both levels
* lie outside every trip, so OUT must make exactly one edge each way.
Xdut in out vdd 0 olitrip_receiver
Cload out 0 100f
Vdd vdd 0 {vdd}

.param v_low=0.68 v_high=1.07 t_edge=10n t_start=0.5u t_hold=2u
Vin in 0 pwl(0 {v_low} {t_start} {v_low} {t_start + t_edge} {v_high}
+ {t_start + t_edge + t_hold} {v_high} {t_start + 2 * t_edge + t_hold} {v_low})

* Carry the edge times into the control script
.csparam rise_mid = {t_start + t_edge / 2}
.csparam fall_mid = {t_start + 1.5 * t_edge + t_hold}
.csparam rise_start = {t_start}
.csparam fall_start = {t_start + t_edge + t_hold}
.csparam stop_time = {t_start + 2 * t_edge + 2 * t_hold}

.control
option noinit

* Find the operating point by source stepping alone, as the trip bench does
* for its ramp, and integrate with gear and tight tolerances
option noopiter gminsteps=0
option method=gear reltol=1e-4 trtol=1

tran 1n $&stop_time 0 10n

* Count OUT's edges before the steps and after each of them
*
* An edge before the rising step answers no input, so it voids the run as an
* extra edge does.
let mid = v(vdd)[0] / 2
let last = length(time) - 1
let high = v(out) gt mid
let change = high[1,last] - high[0,last - 1]
let before = time[1,last] lt rise_start
let after_rise = (time[1,last] ge rise_start) and (time[1,last] lt fall_start)
let after_fall = time[1,last] ge fall_start
let edges_before = mean(abs(change) * before) * last
let rises_up = mean((change gt 0) * after_rise) * last
let falls_up = mean((change lt 0) * after_rise) * last
let rises_down = mean((change gt 0) * after_fall) * last
let falls_down = mean((change lt 0) * after_fall) * last
let edges_ok = (high[0] eq 0) and (high[last] eq 0) and (edges_before lt 0.5)
let edges_ok = edges_ok and (abs(rises_up - 1) lt 0.5) and (falls_up lt 0.5)
let edges_ok = edges_ok and (rises_down lt 0.5) and (abs(falls_down - 1) lt 0.5)
if edges_ok eq 0
  echo "Error: delay: OUT made $&edges_before edges before the rising step, $&rises_up rising and $&falls_up falling after it, and $&rises_down rising and $&falls_down falling after the falling step, not exactly one each way"
  quit
end

* Time each edge from the middle of its input edge
meas tran out_rise when v(out)=mid rise=1
meas tran out_fall when v(out)=mid fall=1
let rise = (out_rise - rise_mid) * 1e9
let fall = (out_fall - fall_mid) * 1e9
echo "rise = $&rise"
echo "fall = $&fall"
.endc
.end
