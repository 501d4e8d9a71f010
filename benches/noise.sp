* Receiver noise rejection

* IN is held at 0.68 V, stepped to 1.07 V with a 10 ns edge and held there.
* At each settled level a 1 V pulse with 1 ns edges and a 1 ns top is added
* every 250 ns, positive and negative in turn, four of each. The only OUT edge
* allowed is the one rising edge that the step makes inside the step window,
* which ends when the first pulse at the high level starts.
Xdut in out vdd 0 olitrip_receiver
Cload out 0 100f
Vdd vdd 0 {vdd}

.param v_low=0.68 v_high=1.07 t_edge=10n t_period=250n t_step=2.25u t_window=1.25u
.param t_high={t_step + t_window}

* Stack the level and the pulse trains in series
Vlevel level 0 pwl(0 {v_low} {t_step} {v_low} {t_step + t_edge} {v_high})
Vlow_up low_up level pulse(0 1 {t_period} 1n 1n 1n {2 * t_period} 4)
Vlow_down low_down low_up pulse(0 -1 {2 * t_period} 1n 1n 1n {2 * t_period} 4)
Vhigh_up high_up low_down pulse(0 1 {t_high} 1n 1n 1n {2 * t_period} 4)
Vhigh_down in high_up pulse(0 -1 {t_high + t_period} 1n 1n 1n {2 * t_period} 4)

* Carry the window into the control script
.csparam window_start = {t_step}
.csparam window_end = {t_high}
.csparam stop_time = {t_high + 8 * t_period}

.control
option noinit

* Find the operating point by source stepping alone, as the trip bench does
* for its ramp, and integrate with gear and tight tolerances
option noopiter gminsteps=0
option method=gear reltol=1e-4 trtol=1

tran 1n $&stop_time 0 10n

* Find every crossing of VDD/2 by OUT
let mid = v(vdd)[0] / 2
let last = length(time) - 1
let high = v(out) gt mid
let change = high[1,last] - high[0,last - 1]

* Round the count, because mean() times the length carries a rounding error
* that can print a clean run as -1e-16
let edges = floor(mean(abs(change)) * last + 0.5)
let inside = (time[1,last] ge window_start) and (time[1,last] lt window_end)
let rises_inside = mean((change gt 0) * inside) * last

* Void the run without the step edge, since no count can stand for it
if rises_inside lt 0.5
  echo "Error: noise: OUT made no rising edge in the step window, and $&edges edges in all"
  quit
end
let extra_edges = edges - 1
echo "extra_edges = $&extra_edges"

* Print node A's nearest approach to the second stage under the pulses, in V
*
* The count is the same for every mismatch sample of a passing design, so
* these levels show each sample's own response beside it.
meas tran node_a_least min v(xdut.a) from=0 to=$&window_start
meas tran node_a_most max v(xdut.a) from=$&window_end to=$&stop_time
.endc
.end
