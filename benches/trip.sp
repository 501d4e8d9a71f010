* Receiver trip points at zero ramp rate

* The input ramps 0.5 V to 1.2 V and back once, which must give exactly one
* OUT edge each way, and its two crossings bracket both trips. Each trip is
* then found by bisection of held input levels. A trial starts settled on the
* side away from the trip, moves to its level in 1 us and holds it for
* t_trial. OUT high at the end puts the level above the trip in either
* direction, since a falling trial starts high and a rising one low. Levels are
* kept in steps of 10 uV, because ngspice gives six digits when a vector is
* read into a variable. The receiver's node A is watched for false simulator
* states, and its filtered input F for the noise margins, so a stand-in
* receiver must have both nodes too.
Xdut in out vdd 0 olitrip_receiver
Cload out 0 100f
Vdd vdd 0 {vdd}

.param v_low=0.5 v_high=1.2 t_ramp=14u
.param v_from=0.5 v_level=0.5 t_step=0.2u t_trial=5u
.param mode=0
.param noise_low=0.68 noise_high=1.07 pulse_height=0 t_pulse=1

* Carry the trial timing into the control script
Vtrial trial 0 {t_step + 1.02u + t_trial}
Vin in pulse_top pwl(0 {mode ? v_from : v_low}
+ {mode ? t_step : 2u} {mode ? v_from : v_low}
+ {mode ? t_step + 1u : 2u + t_ramp} {mode ? v_level : v_high}
+ {mode ? t_step + 1u + t_trial : 4u + t_ramp} {mode ? v_level : v_high}
+ {mode ? t_step + 1.01u + t_trial : 4u + 2 * t_ramp} {mode ? v_level : v_low}
+ {mode ? t_step + 1.02u + t_trial : 6u + 2 * t_ramp} {mode ? v_level : v_low})

* Add one noise pulse, which lies beyond every run until a margin trial moves
* it in
Vpulse pulse_top 0 pulse(0 {pulse_height} {t_pulse} 1n 1n 1n 1 1)
.csparam noise_low = {noise_low}
.csparam noise_high = {noise_high}

.control
option noinit

* Find the ramp's operating point by source stepping alone, which brings the
* supply up as a power-up does. A plain Newton start can throw a resistor's
* voltage coefficient out of range and print an error, and gmin stepping can
* settle on a state with the second stage above VDD.
option noopiter gminsteps=0

* Integrate the ramp with gear and tight tolerances. At 5.5 V the fast edges
* of the last stages make trapezoidal steps of 40 ns ring into extra OUT
* edges, and with the default reltol a Newton step there can land on a false
* state with node A far above VDD.
option method=gear reltol=1e-4 trtol=1

* Ramp up and down once
*
* A false simulator state shows as extra OUT edges or as node A far above
* VDD. A ramp that shows either is repeated once with steps of at most 10 ns,
* and a real fault of the receiver then remains.
set ramp_step = 40n
set ramp_tries = 0
while $ramp_tries lt 2
  tran 1n 34u 0 $ramp_step
  let mid = v(vdd)[0] / 2
  let last = length(time) - 1
  let high = v(out) gt mid
  let change = high[1,last] - high[0,last - 1]
  let up = time[1,last] lt 17u
  let rises_up = mean((change gt 0) * up) * last
  let falls_up = mean((change lt 0) * up) * last
  let rises_down = mean((change gt 0) * (1 - up)) * last
  let falls_down = mean((change lt 0) * (1 - up)) * last
  let ramp_ok = (high[0] eq 0) and (high[last] eq 0)
  let ramp_ok = ramp_ok and (abs(rises_up - 1) lt 0.5) and (falls_up lt 0.5)
  let ramp_ok = ramp_ok and (rises_down lt 0.5) and (abs(falls_down - 1) lt 0.5)
  let a_top = maximum(v(xdut.a))
  let ramp_ok = ramp_ok and (a_top lt 1.2 * v(vdd)[0])
  if ramp_ok
    break
  end
  if $ramp_tries eq 0
    echo "trip: the ramp with steps of 40 ns failed its edge or node A check, repeated with 10 ns steps"
    destroy all
  end
  set ramp_step = 10n
  let next = $ramp_tries + 1
  set ramp_tries = "$&next"
end
if ramp_ok
  let trial_end = v(trial)[0]
  set trial_end = "$&trial_end"
  let out_switched_high = 0.75 * v(vdd)[0]
  let out_switched_low = 0.25 * v(vdd)[0]
  set out_switched_high = "$&out_switched_high"
  set out_switched_low = "$&out_switched_low"
  meas tran ramp_rise find v(in) when v(out)=mid rise=1
  meas tran ramp_fall find v(in) when v(out)=mid fall=1
  echo "trip: the ramp crosses at $&ramp_rise V rising and $&ramp_fall V falling"
else
  echo "Error: trip: OUT made $&rises_up rising and $&falls_up falling edges on the rising ramp and $&rises_down rising and $&falls_down falling on the falling ramp, not exactly one each way, with node A up to $&a_top V"
  quit
end

* Find each trip's bracket from the ramp
*
* Ramp lag puts the ramp's rising crossing above the rising trip and its
* falling crossing below the falling trip, by up to about 10 mV at this rate.
* A crossing is read between ramp steps of up to 2 mV, so each bracket starts
* 3 mV beyond its crossing. It reaches 15 mV from the crossing towards the
* other one, and widens to the other crossing when that end does not hold the
* trip.
if ramp_rise le ramp_fall
  echo "Error: trip: the ramp's rising crossing lies below its falling crossing"
  quit
end
let wide_low = floor((ramp_fall - 3m) * 1e5)
let wide_high = ceil((ramp_rise + 3m) * 1e5)
let rise_far = max(wide_low, floor((ramp_rise - 15m) * 1e5))
let rise_near = ceil((ramp_rise + 3m) * 1e5)
let fall_near = floor((ramp_fall - 3m) * 1e5)
let fall_far = min(wide_high, ceil((ramp_fall + 15m) * 1e5))
set wide_low = "$&wide_low"
set wide_high = "$&wide_high"
set rise_far = "$&rise_far"
set rise_near = "$&rise_near"
set fall_near = "$&fall_near"
set fall_far = "$&fall_far"

* Bisect each trip
*
* Stage 0 holds the bracket's end at the ramp's crossing, stage 1 its far
* end, stage 2 the other crossing when the far end fails, and stage 3
* bisects with steps of at most 50 ns to a bracket of 0.4 mV. Stages 4 and 5
* hold its ends again with steps of at most 20 ns, since a coarse step can
* misjudge a level next to the trip. An end that does not hold moves out by
* 1 mV, 2 mV, 4 mV and so on, and from then on every trial takes steps of at
* most 5 ns, because near the fold of the loop even 20 ns steps can hold the
* state at the saddle past the end of the trial. Stage 6 bisects with the
* fine steps to 20 uV.
foreach rising 1 0
  if $rising
    set from = 0.5
    set direction = rising
    set low = $rise_far
    set high = $rise_near
    set wide = $wide_low
  else
    set from = 1.2
    set direction = falling
    set low = $fall_near
    set high = $fall_far
    set wide = $wide_high
  end
  set stage = 0
  set count = 0
  set moves = 0
  set move = 100
  set fine_step = 20n
  set done = 0
  while $count lt 40
    set trial_step = 50n
    if $stage eq 0
      if $rising
        set level = $high
      else
        set level = $low
      end
    end
    if $stage eq 1
      if $rising
        set level = $low
      else
        set level = $high
      end
    end
    if $stage eq 2
      set level = $wide
    end
    if ($stage eq 3) or ($stage eq 6)
      let middle = floor(($low + $high) / 2)
      set level = "$&middle"
    end
    if $stage eq 4
      set level = $low
    end
    if $stage eq 5
      set level = $high
    end
    if $stage ge 4
      set trial_step = $fine_step
    end
    let volts = $level * 1e-5
    set volts = "$&volts"

    * Note that reset reloads the circuit with ngspice's default options, so
    * every trial and noise run is integrated trapezoidally with the default
    * tolerances from a plain Newton operating point. A false state that this
    * lets through shows in the node-A watch below or in the fine re-holds.
    alterparam mode = 1
    alterparam v_from = $from
    alterparam v_level = $volts
    reset

    * Stop a trial once OUT has left its start well behind, since the
    * stages after the first then carry it over
    delete all
    if $rising
      stop when v(out) > $out_switched_high
    else
      stop when v(out) < $out_switched_low
    end
    tran 1n $trial_end 0 $trial_step
    meas tran a_top max v(xdut.a)
    if a_top gt (1.2 * v(vdd)[0])
      echo "trip: a trial at $volts V reached a false state with node A at $&a_top V, repeated with 5 ns steps"
      destroy all
      tran 1n $trial_end 0 5n
      meas tran a_top max v(xdut.a)
      if a_top gt (1.2 * v(vdd)[0])
        echo "Error: trip: a trial at $volts V reached a false state with node A at $&a_top V"
        quit
      end
    end
    let final = length(time) - 1
    let above = v(out)[final] gt (v(vdd)[0] / 2)
    let near_wrong = ((above eq 0) and ($rising eq 1)) or ((above eq 1) and ($rising eq 0))
    let far_wrong = ((above eq 1) and ($rising eq 1)) or ((above eq 0) and ($rising eq 0))

    * Judge the trial by its stage
    set next_stage = $stage
    if $stage eq 0
      if near_wrong
        echo "Error: trip: the $direction trip lies outside its bracket, beyond the ramp's crossing, OUT ended wrong at $volts V"
        quit
      end
      set next_stage = 1
    end
    if $stage eq 1
      if far_wrong
        set next_stage = 2
      else
        set next_stage = 3
      end
    end
    if $stage eq 2
      if far_wrong
        echo "Error: trip: the $direction trip lies outside its widest bracket, beyond the ramp's other crossing, OUT ended wrong at $volts V"
        quit
      end
      if $rising
        set low = $wide
      else
        set high = $wide
      end
      set next_stage = 3
    end
    if ($stage eq 3) or ($stage eq 6)
      if above
        set high = $level
      else
        set low = $level
      end
      let width = $high - $low
      if ($stage eq 3) and (width le 40)
        set next_stage = 4
      end
      if ($stage eq 6) and (width le 2)
        set done = 1
      end
    end
    if $stage eq 4
      if above
        set high = $low
        let moved = $low - $move
        set low = "$&moved"
        let more = $moves + 1
        set moves = "$&more"
        let wider = 2 * $move
        set move = "$&wider"
        set fine_step = 5n
      else
        set next_stage = 5
      end
    end
    if $stage eq 5
      if above
        set next_stage = 6
        let width = $high - $low
        if width le 2
          set done = 1
        end
      else
        set low = $high
        let moved = $high + $move
        set high = "$&moved"
        let more = $moves + 1
        set moves = "$&more"
        let wider = 2 * $move
        set move = "$&wider"
        set fine_step = 5n
      end
    end
    if $moves gt 6
      echo "Error: trip: the $direction trip's bracket did not hold with fine steps after 6 moves"
      quit
    end
    set stage = $next_stage
    if $done
      break
    end
    let next = $count + 1
    set count = "$&next"
    destroy all
  end
  if $done eq 0
    echo "Error: trip: the $direction trip did not close to 20 uV in 40 trials"
    quit
  end
  let found = ($low + $high) * 0.5e-5
  if $rising
    set vih = "$&found"
  else
    set vil = "$&found"
  end
end

* A rising trip below the falling one by more than the 20 uV of the
* bisection is no hysteresis but a measurement that the input's approach has
* upset. Within it, a receiver without hysteresis reads near zero.
let hysteresis = ($vih - $vil) * 1000
if hysteresis lt -0.02
  echo "Error: trip: the rising trip $vih V lies below the falling trip $vil V"
  quit
end
set hysteresis = "$&hysteresis"

* Measure the noise margins
*
* A 1 V pulse with 1 ns edges and a 1 ns top is added once to each held
* level of the noise bench, upward at the low level and downward at the high
* one. Each margin is the distance from the filtered input's peak to the
* trip on its side, in mV.
foreach rising 1 0
  if $rising
    set level = $&noise_low
    set height = 1
  else
    set level = $&noise_high
    set height = -1
  end
  alterparam mode = 1
  alterparam v_from = $level
  alterparam v_level = $level
  alterparam pulse_height = $height
  alterparam t_pulse = 0.3u
  reset
  delete all
  destroy all
  tran 1n 0.8u 0 5n
  if $rising
    meas tran filtered_peak max v(xdut.f) from=0.3u to=0.8u
    let margin = ($vih - filtered_peak) * 1000
    set noise_margin_low = "$&margin"
  else
    meas tran filtered_dip min v(xdut.f) from=0.3u to=0.8u
    let margin = (filtered_dip - $vil) * 1000
    set noise_margin_high = "$&margin"
  end
end
echo "vih = $vih"
echo "vil = $vil"
echo "hysteresis = $hysteresis"
echo "noise_margin_low = $noise_margin_low"
echo "noise_margin_high = $noise_margin_high"
.endc
.end
