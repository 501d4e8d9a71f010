* Receiver trip points at zero ramp rate

* The input ramps 0.5 V to 1.2 V and back once, which must give exactly one
* OUT edge each way, and its two crossings bracket both trips. Each trip is
* then found by bisection of held input levels. A trial starts settled 20 mV
* beyond the ramp's crossing of the other trip, where the receiver has one
* state only, moves to its level in 0.5 us and holds it for t_hold. OUT high
* at the end puts the level above the trip in either direction, since a
* falling trial starts high and a rising one low. Levels are kept in steps of
* 10 uV, because ngspice gives six digits when a vector is read into a
* variable. The receiver's node A and its second-stage output S2 are watched
* for false simulator states, and its filtered input F for the noise margins,
* so a stand-in receiver must have these nodes too.
Xdut in out vdd 0 olitrip_receiver
Cload out 0 100f
Vdd vdd 0 {vdd}

* Integrate with gear and a reltol of 1e-4, and find every operating point by
* source stepping alone
*
* These are deck options, so they hold in the ramp, in every trial and in the
* noise runs. Trapezoidal steps ring into extra OUT edges at 5.5 V. A plain
* Newton start can throw a resistor's voltage coefficient out of range and
* print an error, and gmin stepping can settle on a state with the second
* stage above VDD.
.options method=gear reltol=1e-4
.options noopiter gminsteps=0
.options noinit

.param v_low=0.5 v_high=1.2 t_flat=0.5u t_ramp=7u
.param t_settle=20n t_move=0.5u t_hold=5u
.param noise_low=0.68 noise_high=1.07

* Sum the ramp, the trial level and the noise pulse
*
* The control script flattens the ramp after it has run and sets each trial
* with the pulse source, whose breakpoints are found again in every run. A
* ramp source whose points are altered keeps its old breakpoints, so an
* altered ramp integrates differently from a fresh one.
Vin in step pwl(0 {v_low} {t_flat} {v_low} {t_flat + t_ramp} {v_high}
+ {2 * t_flat + t_ramp} {v_high} {2 * t_flat + 2 * t_ramp} {v_low}
+ {3 * t_flat + 2 * t_ramp} {v_low})
Vstep step pulse_top pulse(0 0 1 1n 1n 1 2)
Vpulse pulse_top 0 pulse(0 0 1 1n 1n 1n 1 1)

* Force short steps after each trial's move
*
* Nothing reads this source. Its breakpoints make ngspice restart with short
* steps from the end of the move on, because a step of 30 ns or more there
* can land on the switched branch of a level just short of the trip. The
* move ends at the same time in every trial, so the source is never altered.
.param t_reached={t_settle + t_move}
Vbreak break 0 pwl(0 0 {t_reached} 0 {t_reached + 20n} 0 {t_reached + 40n} 0
+ {t_reached + 70n} 0 {t_reached + 100n} 0 {t_reached + 150n} 0 {t_reached + 200n} 0
+ {t_reached + 300n} 0 {t_reached + 400n} 0 {t_reached + 500n} 0)
Rbreak break 0 1k

* Carry the timing into the control script
.csparam t_ramp_end = {3 * t_flat + 2 * t_ramp}
.csparam t_ramp_top = {1.5 * t_flat + t_ramp}
.csparam t_settle = {t_settle}
.csparam t_move = {t_move}
.csparam t_trial = {t_settle + t_move + t_hold}
.csparam noise_low = {noise_low}
.csparam noise_high = {noise_high}

.control

* Check the deck's options
*
* ngspice passes over a misspelt option name and takes an unknown method for
* trapezoidal with no error, so the options in force are read back here.
set options_ok = 0
if $?method & $?reltol & $?gminsteps & $?noopiter
  strcmp method_differs $method gear
  if ($method_differs eq 0) & ($reltol eq 1e-4) & ($gminsteps eq 0)
    set options_ok = 1
  end
end
if $options_ok eq 0
  echo "Error: trip: the options in force are not gear with a reltol of 1e-4 and source stepping alone, so the .options lines are garbled"
  quit
end

* Ramp up and down once
*
* A false simulator state shows as extra OUT edges or as node A or S2 far
* above VDD. A ramp that shows either is repeated once with steps of at most 10 ns,
* and a real fault of the receiver then remains.
set ramp_step = 40n
set ramp_tries = 0
while $ramp_tries lt 2
  tran 1n $&t_ramp_end 0 $ramp_step
  let mid = v(vdd)[0] / 2
  let last = length(time) - 1
  let high = v(out) gt mid
  let change = high[1,last] - high[0,last - 1]
  let up = time[1,last] lt t_ramp_top
  let rises_up = mean((change gt 0) * up) * last
  let falls_up = mean((change lt 0) * up) * last
  let rises_down = mean((change gt 0) * (1 - up)) * last
  let falls_down = mean((change lt 0) * (1 - up)) * last
  let ramp_ok = (high[0] eq 0) and (high[last] eq 0)
  let ramp_ok = ramp_ok and (abs(rises_up - 1) lt 0.5) and (falls_up lt 0.5)
  let ramp_ok = ramp_ok and (rises_down lt 0.5) and (abs(falls_down - 1) lt 0.5)
  let a_top = maximum(v(xdut.a))
  let s2_top = maximum(v(xdut.s2))
  let ramp_ok = ramp_ok and (a_top lt 1.2 * v(vdd)[0]) and (s2_top lt 1.2 * v(vdd)[0])
  if ramp_ok
    break
  end
  if $ramp_tries eq 0
    echo "trip: the ramp with steps of 40 ns failed its edge or false-state check, repeated with 10 ns steps"
    destroy all
  end
  set ramp_step = 10n
  let next = $ramp_tries + 1
  set ramp_tries = "$&next"
end
if ramp_ok
  let out_switched_high = 0.75 * v(vdd)[0]
  let out_switched_low = 0.25 * v(vdd)[0]
  let half_vdd = 0.5 * v(vdd)[0]
  let vdd_top = 1.2 * v(vdd)[0]
  set out_switched_high = "$&out_switched_high"
  set out_switched_low = "$&out_switched_low"
  set half_vdd = "$&half_vdd"
  set vdd_top = "$&vdd_top"
  meas tran ramp_rise find v(in) when v(out)=mid rise=1
  meas tran ramp_fall find v(in) when v(out)=mid fall=1
  echo "trip: the ramp crosses at $&ramp_rise V rising and $&ramp_fall V falling"
else
  echo "Error: trip: OUT made $&rises_up rising and $&falls_up falling edges on the rising ramp and $&rises_down rising and $&falls_down falling on the falling ramp, not exactly one each way, with node A up to $&a_top V and S2 up to $&s2_top V"
  quit
end
if ramp_rise le ramp_fall
  echo "Error: trip: the ramp's rising crossing lies below its falling crossing"
  quit
end

* Set the brackets from the ramp
*
* Ramp lag puts the rising crossing above the rising trip and the falling
* crossing below the falling trip, by 11 mV to 31 mV at this rate, and the
* crossings are read between steps of up to 4 mV. So the widest brackets run
* from 5 mV beyond one crossing to 5 mV beyond the other. The rising trip is
* first sought from 35 mV below its crossing to 5 mV above it. The falling
* lag was 0.9 to 1.7 times the rising one, so the falling trip is first
* sought from 0.8 to 1.8 times the rising lag above its crossing, and never
* above the rising trip. An end that no trial has held yet is tested once
* three trials in a row have moved the other end towards it, or once the
* bracket has closed on it. An end that fails is moved out and tested again
* at once, first by an eighth of the first bracket and then by twice as much
* each time, up to the widest bracket.
let wide_low = floor((ramp_fall - 5m) * 1e5)
let wide_high = ceil((ramp_rise + 5m) * 1e5)
let rise_low = max(wide_low, floor((ramp_rise - 35m) * 1e5))
let rise_high = ceil((ramp_rise + 5m) * 1e5)
let rise_start = max(0.5, ramp_fall - 20m)
let fall_start = min(1.2, ramp_rise + 20m)
set wide_low = "$&wide_low"
set wide_high = "$&wide_high"
set rise_low = "$&rise_low"
set rise_high = "$&rise_high"
set rise_start = "$&rise_start"
set fall_start = "$&fall_start"
set crossed_rise = "$&ramp_rise"
set crossed_fall = "$&ramp_fall"
let trial_settle = t_settle
let trial_move = t_move
let trial_end = t_trial
set trial_settle = "$&trial_settle"
set trial_move = "$&trial_move"
set trial_end = "$&trial_end"

* Flatten the ramp, so that the pulse source alone sets the input
alter @vin[pwl] = [ 0 0 1 0 ]

* Bisect each trip
set trials = 0
foreach rising 1 0
  if $rising
    set direction = rising
    set from = $rise_start
    set low = $rise_low
    set high = $rise_high
  else
    set direction = falling
    set from = $fall_start
    let lag = $crossed_rise - $vih
    let fall_low = max($wide_low, floor(($crossed_fall + 0.8 * lag - 1m) * 1e5))
    let fall_high = min($wide_high, ceil(($crossed_fall + 1.8 * lag + 2m) * 1e5))
    let fall_high = min(fall_high, ceil($vih * 1e5 - 0.001))
    let fall_low = min(fall_low, fall_high - 4)
    set low = "$&fall_low"
    set high = "$&fall_high"
  end
  let low_volts = $low * 1e-5
  let high_volts = $high * 1e-5
  echo "trip: the $direction trip is first sought from $&low_volts V to $&high_volts V"
  let span = max(4, floor(($high - $low) / 8))
  set move_low = "$&span"
  set move_high = "$&span"
  set due = 0
  set confirmed = 0
  set corrections = 0
  set low_held = 0
  set high_held = 0
  set low_runs = 0
  set high_runs = 0
  set done = 0
  set count = 0
  while $count lt 40

    * Pick the level: an end that is due for its test, or the middle
    let width = $high - $low
    set end = $due
    if ($end eq 0) and ($low_held eq 0) and (($high_runs ge 3) or (width le 4))
      set end = 1
    end
    if ($end eq 0) and ($high_held eq 0) and (($low_runs ge 3) or (width le 4))
      set end = 2
    end
    set due = 0
    if (width le 4) and ($low_held eq 1) and ($high_held eq 1)
      if $confirmed
        set done = 1
        break
      end
      set end = 3
    end
    if $end eq 1
      set level = $low
    end
    if $end eq 2
      set level = $high
    end
    if ($end eq 3) and $rising
      set level = $low
    end
    if ($end eq 3) and ($rising eq 0)
      set level = $high
    end
    if $end eq 0
      let middle = floor(($low + $high) / 2)
      set level = "$&middle"
    end
    let volts = $level * 1e-5
    set volts = "$&volts"

    * Hold the level, and stop once OUT has left its start well behind,
    * since the stages after the first then carry it over
    *
    * The end held once more takes steps of at most 50 ns, so that its step
    * sequence differs.
    set this_step = 100n
    if $end eq 3
      set this_step = 50n
    end
    alter @vstep[pulse] = [ $from $volts $trial_settle $trial_move 1n 1 2 ]
    delete all
    if $rising
      stop when v(out) > $out_switched_high
    else
      stop when v(out) < $out_switched_low
    end
    tran 1n $trial_end 0 $this_step
    meas tran a_top max v(xdut.a)
    meas tran s2_top max v(xdut.s2)
    let top = max(a_top, s2_top)

    * Repeat a trial that reached a false state from a fresh circuit, because
    * without the reset the repeat starts from an operating point that the
    * earlier runs have moved within the Newton tolerance
    if top gt $vdd_top
      echo "trip: a trial at $volts V reached a false state with node A at $&a_top V and S2 at $&s2_top V, repeated with 5 ns steps after a reset"
      destroy all
      reset
      alter @vin[pwl] = [ 0 0 1 0 ]
      alter @vstep[pulse] = [ $from $volts $trial_settle $trial_move 1n 1 2 ]
      delete all
      if $rising
        stop when v(out) > $out_switched_high
      else
        stop when v(out) < $out_switched_low
      end
      tran 1n $trial_end 0 5n
      meas tran a_top max v(xdut.a)
      meas tran s2_top max v(xdut.s2)
      let top = max(a_top, s2_top)
      if top gt $vdd_top
        echo "Error: trip: a trial at $volts V reached a false state with node A at $&a_top V and S2 at $&s2_top V"
        quit
      end
    end
    let final = length(time) - 1
    let above = v(out)[final] gt $half_vdd
    set above = "$&above"
    let switched_at = time[final]
    set switched_at = "$&switched_at"
    let next = $trials + 1
    set trials = "$&next"
    echo "trip: $direction trial $trials at $volts V ends with OUT above VDD/2: $above"

    * Move the bracket
    if $end eq 0
      if $above
        set high = $level
        set high_held = 1
        set high_time = $switched_at
        let runs = $high_runs + 1
        set high_runs = "$&runs"
        set low_runs = 0
      else
        set low = $level
        set low_held = 1
        set low_time = $switched_at
        let runs = $low_runs + 1
        set low_runs = "$&runs"
        set high_runs = 0
      end
    end
    if $end eq 1
      if $above
        set high = $low
        set high_held = 1
        set high_time = $switched_at
        let moved = max($wide_low, $low - $move_low)
        if moved ge $low
          echo "Error: trip: the $direction trip lies below its widest bracket, OUT ended high at $volts V"
          quit
        end
        set low = "$&moved"
        let wider = 2 * $move_low
        set move_low = "$&wider"
        set due = 1
      else
        set low_held = 1
        set low_time = $switched_at
      end
      set low_runs = 0
      set high_runs = 0
    end
    if $end eq 2
      if $above
        set high_held = 1
        set high_time = $switched_at
      else
        set low = $high
        set low_held = 1
        set low_time = $switched_at
        let moved = min($wide_high, $high + $move_high)
        if moved le $high
          echo "Error: trip: the $direction trip lies above its widest bracket, OUT ended low at $volts V"
          quit
        end
        set high = "$&moved"
        let wider = 2 * $move_high
        set move_high = "$&wider"
        set due = 2
      end
      set low_runs = 0
      set high_runs = 0
    end
    if $end eq 3
      set confirmed = 1
      if $rising & $above
        set confirmed = 0
        set high = $low
        set high_time = $switched_at
        let moved = max($wide_low, $low - $move_low)
        if moved ge $low
          echo "Error: trip: the rising trip lies below its widest bracket, OUT ended high at $volts V"
          quit
        end
        set low = "$&moved"
        set low_held = 0
        let wider = 2 * $move_low
        set move_low = "$&wider"
        set due = 1
      end
      if ($rising eq 0) & ($above eq 0)
        set confirmed = 0
        set low = $high
        set low_time = $switched_at
        let moved = min($wide_high, $high + $move_high)
        if moved le $high
          echo "Error: trip: the falling trip lies above its widest bracket, OUT ended low at $volts V"
          quit
        end
        set high = "$&moved"
        set high_held = 0
        let wider = 2 * $move_high
        set move_high = "$&wider"
        set due = 2
      end
      if $confirmed eq 0
        let more = $corrections + 1
        set corrections = "$&more"
        echo "trip: the $direction trip's end at $volts V switched when held again, so the bracket moves out"
        if $corrections gt 3
          echo "Error: trip: the $direction trip's end switched when held again after 3 moves"
          quit
        end
      end
      set low_runs = 0
      set high_runs = 0
    end
    let next = $count + 1
    set count = "$&next"
    destroy all
  end
  if $done eq 0
    echo "Error: trip: the $direction trip did not close to 40 uV in 40 trials"
    quit
  end

  * Hold the switching end again after a slower move
  *
  * A receiver that leads its input can switch while its input still moves,
  * and its held levels then do not find its trip. So when OUT switched at the
  * end next to the trip within 200 ns of the end of its move, that level is
  * held once more after a move four times as slow, and OUT must switch again.
  if $rising
    set switch_time = $high_time
    set switch_level = $high
  else
    set switch_time = $low_time
    set switch_level = $low
  end
  let soon = $switch_time lt ($trial_settle + $trial_move + 200n)
  if soon
    let volts = $switch_level * 1e-5
    set volts = "$&volts"
    let slow_move = 4 * $trial_move
    let slow_end = $trial_end + 3 * $trial_move
    set slow_move = "$&slow_move"
    set slow_end = "$&slow_end"
    alter @vstep[pulse] = [ $from $volts $trial_settle $slow_move 1n 1 2 ]
    delete all
    destroy all
    tran 1n $slow_end 0 100n
    let final = length(time) - 1
    let again = (v(out)[final] gt $half_vdd) eq $rising
    let next = $trials + 1
    set trials = "$&next"
    echo "trip: $direction trial $trials at $volts V after a slow move ends with OUT switched: $&again"
    if again eq 0
      echo "Error: trip: OUT switched at $volts V after the fast move and not after the slow one, so the receiver leads its input"
      quit
    end
  end
  let found = ($low + $high) * 0.5e-5
  if $rising
    set vih = "$&found"
  else
    set vil = "$&found"
  end
end
echo "trip: $trials trials in all"

* A rising trip below the falling one by more than the 40 uV of the
* bisection is no hysteresis but a measurement that the input's approach has
* upset. Within it, a receiver without hysteresis reads near zero.
let hysteresis = ($vih - $vil) * 1000
if hysteresis lt -0.04
  echo "Error: trip: the rising trip $vih V lies below the falling trip $vil V"
  quit
end
set hysteresis = "$&hysteresis"

* Measure the noise margins
*
* A 1 V pulse with 1 ns edges and a 1 ns top is added once to each held
* level of the noise bench, upward at the low level and downward at the high
* one. Each margin is the distance from the filtered input's peak to the
* trip on its side, in mV. The peak comes at the end of the pulse, 5 ns into
* the run. Steps of 0.25 ns keep it within 5 uV of the exact RC response,
* where steps of 1 ns with gear were 70 uV out on the falling side.
foreach rising 1 0
  if $rising
    set level = $&noise_low
    set height = 1
  else
    set level = $&noise_high
    set height = -1
  end
  alter @vstep[pulse] = [ $level $level 0 1n 1n 1 2 ]
  alter @vpulse[pulse] = [ 0 $height 2n 1n 1n 1n 1 1 ]
  delete all
  destroy all
  tran 0.05n 10n 0 0.25n
  if $rising
    meas tran filtered_peak max v(xdut.f) from=2n to=10n
    let margin = ($vih - filtered_peak) * 1000
    set noise_margin_low = "$&margin"
  else
    meas tran filtered_dip min v(xdut.f) from=2n to=10n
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
