* Device fit for the receiver's hand equations

* Every figure is printed as name = number. Currents are in nA, K factors in
* uA/V^2, resistances in kOhm and voltages in V, except the fit errors in mV.

* Second and third stage, open loop
Vstage stage 0 {vdd}
Va a 0 0
Xm3s s2 a stage stage olitrip_receiver_m3
Xm5s s2 a t2 0 olitrip_receiver_m5
Xr2s t2 0 0 olitrip_receiver_r2
Xs3s s2 s3 stage 0 olitrip_receiver_s3

* M0 with its gate swept
Vg0 g0 0 0
Vd0 d0 0 1
Xm0 d0 g0 0 0 olitrip_receiver_m0

* M3 with its source-gate voltage swept
Vs3 s3p 0 {vdd}
Vsg3 s3p g3 0
Vsd3 s3p d3 1
Xm3 d3 g3 s3p s3p olitrip_receiver_m3

* Resistors with 1 V across
Vr0 r0 0 1
Xr0c r0 r0mid 0 olitrip_receiver_r0c
Xr0f r0mid 0 0 olitrip_receiver_r0f
Vr1 r1 0 1
Xr1 r1 0 0 olitrip_receiver_r1
Vr2 r2 0 1
Xr2 r2 0 0 olitrip_receiver_r2

* Temperature of the run
Btemp celsius 0 V=temper

.control
* Give the W/L of M0 (one finger of 4/4) and M3 (2 fingers of 1/0.5)
set m0_ratio = 1
set m3_ratio = 4
echo "m0_ratio = $m0_ratio"
echo "m3_ratio = $m3_ratio"

* Read the temperature and resistors
op
let vt = 1.380649e-23 * (v(celsius) + 273.15) / 1.602176634e-19
set vt = "$&vt"
let r0 = 1 / abs(i(vr0)) / 1k
let r1 = 1 / abs(i(vr1)) / 1k
let r2 = 1 / abs(i(vr2)) / 1k
let supply = v(stage)
set supply = "$&supply"
echo "temp = $&v(celsius)"
echo "vt = $vt"
echo "r0 = $&r0"
echo "r1 = $&r1"
echo "r2 = $&r2"

* Find the node-A trip of the open second stage
*
* The trip is taken where the third stage's output crosses half the supply.
* A coarse sweep finds it and a fine one around it measures it. The trip at
* the supply of the run sets the drain voltage of M0 and the source-drain
* voltage of M3 in their sweeps, and the trips at 2.0, 3.7 and 5.5 V are
* printed for comparison with the hand equation.
set bias
foreach level $supply 2.0 3.7 5.5
  alter vstage dc = $level
  let half = $level / 2
  set half = "$&half"
  dc va 0 $level 10m
  meas dc trip_coarse when v(s3)=$half
  let from = trip_coarse - 20m
  let to = trip_coarse + 20m
  set from = "$&from"
  set to = "$&to"
  dc va $from $to 0.5m
  meas dc trip_fine when v(s3)=$half
  meas dc s2_trip find v(s2) at=trip_fine
  if $?bias
    let m0_vds = trip_fine
    let m3_vsd = $level - s2_trip
    set m0_vds = "$&m0_vds"
    set m3_vsd = "$&m3_vsd"
    unset bias
  else
    let mv = $level * 1000
    set mv = "$&mv"
    echo "va_sim_{$mv}mv = $&trip_fine"
  end
end
echo "m0_vds = $m0_vds"
echo "m3_vsd = $m3_vsd"

* Fit the square law of M0
*
* The line of sqrt(Id) goes through 400 nA and 1 uA, which bracket the trip
* currents from about 410 nA (falling, 2.0 V) to 770 nA (rising, 5.5 V). The
* law holds from square_from to square_to, where the error of its current
* against the sweep is below 10%.
alter vd0 dc = $m0_vds
dc vg0 0.4 1.6 2m
let id = -i(vd0)
let vg = v(g0)
meas dc gate_low when id=400n
meas dc gate_high when id=1u
let slope = (sqrt(1u) - sqrt(400n)) / (gate_high - gate_low)
let kn = 2 * slope^2 / $m0_ratio / 1u
let vtn = gate_low - sqrt(400n) / slope
let isq = kn * 1u / 2 * $m0_ratio * (vg - vtn)^2 * (vg gt vtn)
let error = abs(isq - id) / id
let error_below = error * (vg lt gate_low)
let error_above = error * (vg gt gate_high)
meas dc gate_from when error_below=0.1 fall=last
meas dc gate_to when error_above=0.1 rise=1
meas dc current_from find id at=gate_from
meas dc current_to find id at=gate_to
let square_from = current_from / 1n
let square_to = current_to / 1n
echo "kn = $&kn"
echo "vtn = $&vtn"
echo "square_from = $&square_from"
echo "square_to = $&square_to"

* Fit the EKV form of M0
*
* Id = 2 n KN (W/L) Vt^2 ln^2(1 + exp((VGS - VT0) / (2 n Vt))) is fitted by
* the least squares of VGS over 10 nA to 20 uA. For each trial n and specific
* current Is = 2 n KN (W/L) Vt^2, VT0 is the mean of the gate voltage less the
* EKV term, and the fit keeps the pair with the least rms error. The search
* steps are halved when no neighbour is better and doubled after a move.
meas dc gate_least when id=10n
meas dc gate_most when id=20u
set gate_least = "$&gate_least"
set gate_most = "$&gate_most"
dc vg0 $gate_least $gate_most 5m
let id = -i(vd0)
let vg = v(g0)
let n_best = 1.3
let log_best = ln(100n)
let n_step = 0.1
let log_step = 0.5
let rms_best = 1
let vt0_best = 0
while n_step > 1e-4
  let moved = 0
  let n_centre = n_best
  let log_centre = log_best
  foreach a -1 0 1
    foreach b -1 0 1
      let n_try = n_centre + $a * n_step
      let log_try = log_centre + $b * log_step
      let term = 2 * n_try * $vt * ln(exp(sqrt(id / exp(log_try))) - 1)
      let offset = mean(vg - term)
      let rms = sqrt(mean((vg - term - offset)^2))
      if rms < rms_best
        let rms_best = rms
        let n_best = n_try
        let log_best = log_try
        let vt0_best = offset
        let moved = 1
      end
    end
  end
  if moved = 0
    let n_step = n_step / 2
    let log_step = log_step / 2
  else
    let n_step = n_step * 2
    let log_step = log_step * 2
  end
end
let ekv_kn = exp(log_best) / (2 * n_best * $m0_ratio * $vt^2) / 1u
let term = 2 * n_best * $vt * ln(exp(sqrt(id / exp(log_best))) - 1)
let ekv_rms = rms_best / 1m
let ekv_worst = vecmax(abs(vg - term - vt0_best)) / 1m
echo "ekv_kn = $&ekv_kn"
echo "ekv_n = $&n_best"
echo "ekv_vt0 = $&vt0_best"
echo "ekv_rms = $&ekv_rms"
echo "ekv_worst = $&ekv_worst"

* Fit the square law of M3
*
* The line goes through 1 uA and 4 uA, about the range of VA / R2 from 2.0 V
* to 5.5 V.
alter vsd3 dc = $m3_vsd
dc vsg3 0.4 2.5 2m
let id = -i(vsd3)
let vg = v(s3p) - v(g3)
meas dc gate_low when id=1u
meas dc gate_high when id=4u
let slope = (sqrt(4u) - sqrt(1u)) / (gate_high - gate_low)
let kp = 2 * slope^2 / $m3_ratio / 1u
let vtp = gate_low - sqrt(1u) / slope
let isq = kp * 1u / 2 * $m3_ratio * (vg - vtp)^2 * (vg gt vtp)
let error = abs(isq - id) / id
let error_below = error * (vg lt gate_low)
let error_above = error * (vg gt gate_high)
meas dc gate_from when error_below=0.1 fall=last
meas dc gate_to when error_above=0.1 rise=1
meas dc current_from find id at=gate_from
meas dc current_to find id at=gate_to
let square_from = current_from / 1n
let square_to = current_to / 1n
echo "kp = $&kp"
echo "vtp = $&vtp"
echo "m3_square_from = $&square_from"
echo "m3_square_to = $&square_to"
.endc

.end
