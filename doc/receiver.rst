Input receiver
==============

``olitrip_receiver`` is a fixed-threshold input for a slow control pin. Its
rising trip stays at or below 1.07 V and its falling trip at or above 0.68 V
while its supply moves from 2.0 V to 5.5 V, over -40 C to 85 C and the kit's
process corners. It is the resistor-biased input buffer of the input buffer
thesis, Section 3.2, built from the olitrip generators on the thick-oxide
devices of SKY130.

This release has the schematic only. The layout follows in a later step of
release 0.2, so every figure below is a schematic figure.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IN
     - input
     - control input, 0 V to VDD
   * - OUT
     - output
     - non-inverted logic level, 0 V to VDD
   * - VDD
     - supply
     - 2.0 V to 5.5 V
   * - VSS
     - ground
     - shared with the core

Circuit
-------

IN passes a series resistor RF and a MIM capacitor CF to VSS, a low-pass
filter at about 2 MHz. The filtered input F drives the gate of the first-stage
NMOS M0, whose drain is node A. Node A is pulled up by R0 in series with R1,
and the PMOS M2 shorts R1 while OUT is low. The second stage is an inverter on
node A whose NMOS M5 has the source resistor R2. The third stage is an
inverter skewed high, and the strong fourth stage drives OUT and the gate of
M2.

With IN low, M0 is off, node A sits at VDD and OUT is low, so the receiver
draws only leakage. As IN rises, M0 sinks the current of R0 alone, because M2
still shorts R1, and OUT rises once node A falls to the second stage's
threshold. OUT then turns M2 off, the pull-up becomes R0 + R1, and node A
falls further. On the way down, M0 must shed the smaller current of R0 + R1
before node A climbs back, so the falling trip lies below the rising one. The
ratio (R0 + R1) / R0 sets the hysteresis.

The second stage makes the trips follow VDD. Its threshold on node A is set
where the PMOS M3 sources the current that R2 sinks through M5. M3 is wide and
short, so at that current it runs near weak inversion, and its source-gate
voltage moves little as VDD and so node A's threshold move. The voltage across
R0 at the trip, and with it the current that M0 must sink, then stays nearly
constant over VDD, and so does the gate voltage of M0.

M0's gate voltage at its trip current falls by about 150 mV from -40 C to
85 C, which is the largest term of the window. M0's gate is kept small, one
finger of 4 um by 4 um, because the kit model gives part of M0's channel
charge to its drain as the channel forms. Node A, which only R0 holds up,
takes that charge when the pin rises and climbs above VDD until M0's current
pulls it down, and the charge grows with M0's gate area. The short gate costs
some process spread, since the kit shifts the threshold of a short device
further at each corner, and about 2 mV of threshold mismatch. ngspice drops
the temperature coefficient that the kit's model card gives res_xhigh_po,
because the kit writes its value as an expression, so R0, R1 and R2 are flat
over temperature in every figure of this datasheet, while the card has them
fall as the temperature rises. The hysteresis grows with temperature, because
M0's gate voltage per e-fold of current does.

Devices
-------

Every part is a generator cell. ``receiver/partlist.tcl`` lists them, and
``receiver/parts.tcl`` writes their subcircuits to ``receiver/parts.spice``
with the generators' own netlist procedures. The hand-written
``receiver/olitrip_receiver.spice`` joins them. The layout will place the same
cells, so it can match the schematic in LVS. Resistances are from the kit
model at tt, 25 C.

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Kit device
     - Size
   * - RF
     - ``olitrip_receiver_rf``
     - res_high_po_0p35
     - one segment of 42 um, 42.7 kOhm
   * - CF
     - ``olitrip_receiver_cf``
     - cap_mim_m3_1
     - 30 um by 30 um
   * - M0
     - ``olitrip_receiver_m0``
     - nfet_g5v0d10v5
     - W 4 um, L 4 um
   * - R0
     - ``olitrip_receiver_r0c``, ``olitrip_receiver_r0f``
     - res_xhigh_po_0p35
     - a coarse segment of 136 um and six fine segments of 12 um, three of
       them strapped, 1268 kOhm in all. The first array holds the coarse
       segment and the first fine one, the second the other five.
   * - R1
     - ``olitrip_receiver_r1``
     - res_xhigh_po_0p35
     - one segment of 100 um, 737 kOhm
   * - M2
     - ``olitrip_receiver_m2``
     - pfet_g5v0d10v5
     - W 1 um, L 0.5 um
   * - M3
     - ``olitrip_receiver_m3``
     - pfet_g5v0d10v5
     - 2 fingers of W 1 um, L 0.5 um
   * - M5
     - ``olitrip_receiver_m5``
     - nfet_g5v0d10v5
     - W 1 um, L 1 um
   * - R2
     - ``olitrip_receiver_r2``
     - res_xhigh_po_0p35
     - three segments of 60 um, 1327 kOhm
   * - stage 3
     - ``olitrip_receiver_s3``
     - inverter, ringed
     - NMOS W 0.42 um, L 2 um, PMOS 2 fingers of W 4 um, L 0.5 um
   * - stage 4
     - ``olitrip_receiver_s4``
     - inverter, ringed
     - NMOS 4 fingers of W 2 um, PMOS 4 fingers of W 6 um, L 0.5 um

The filter's time constant, from the middle of a 10 ns step of IN between
0.68 V and 1.07 V to 63% of the step at F, was 79.4 ns rising and 80.6 ns
falling at tt, 25 C, 3.7 V, with the gate of M0 included (run of 2026-12-26 on
the schematic of commit 8092a3e, with a copy of ``benches/delay.sp`` that
timed F).

Trim straps
-----------

R0 is an option chain. ``receiver/straps.tcl`` gives the strap of each of its
segments, open or shorted, and ``receiver/partlist.tcl`` builds the bypass
lists of the two R0 arrays from it, so a strap move is one line of that file.
The coarse segment is 79% of R0 and each of the six fine segments 7%. Three fine
segments are shorted. A step opens or shorts one more fine strap. Three steps
down can be written, but only two steps up, because ``receiver/parts.tcl``
refuses the third step up, where the last five fine segments are all shorted.
Only the committed straps are signed off: at the moved positions the strap
study below runs the trip bench alone, at the three points where the trips
come nearest their limits, and no other row. The straps are on metal2 in the
layout.

``tclsh analysis/strap_study.tcl`` runs the trip bench at every strap position
where the trips come nearest their limits and writes ``doc/strap_study.rst``.
Its run of 2026-12-26 on the schematic of commit 8092a3e gave the steps below.
Each shorted strap raises both trips.

.. list-table::
   :header-rows: 1

   * - Trip
     - Point
     - Fine steps
     - One fine strap fewer, more
     - Coarse strap shorted
   * - rising
     - fs_rlow, -40 C, 5.5 V
     - 3.6 mV to 5.7 mV
     - -4.2 mV, +4.6 mV
     - +137.2 mV
   * - falling
     - sf_rhigh, 85 C, 2.0 V
     - 2.9 mV to 3.8 mV
     - -3.2 mV, +3.4 mV
     - +55.7 mV
   * - falling
     - sf_rhigh, 85 C, 5.5 V
     - 3.0 mV to 3.9 mV
     - -3.3 mV, +3.4 mV
     - +57.5 mV

Shorting the coarse strap takes the rising trip to 1.163 V, so the move is
about three times the rising margin of 44.6 mV and must fail vih. It moves the
falling trip away from its limit. The fine steps follow n Vt ln(R / R') within
0.4 mV, with n Vt taken from the fine positions of the same run (63.8 mV at
-40 C and 74.4 mV at 85 C, 2.0 V). The coarse move on the rising trip is 37%
larger than that estimate (99.8 mV), because the estimate holds only near the
fine positions.

The first R0 array holds the coarse segment and the first fine one, so a
shorted coarse strap joins node A to a node inside that array, which
``receiver/parts.tcl`` can write. The strap_moved fault of
``signoff/receiver.toml`` shorts it, and the row ``vih_strap_point`` at
fs_rlow, -40 C, 5.5 V must then fail. The parts cannot be written with all
six fine straps shorted, because the second array's two taps would then share
a net, which resarray refuses, so the study joins those taps in its
schematic copy for that position.

Measuring the trips
-------------------

``benches/trip.sp`` ramps IN from 0.5 V to 1.2 V and back in 7 us each way,
with OUT loaded by 100 fF. OUT must switch exactly once each way, or the run is
voided. The ramp's two crossings bracket both trips, and each trip is then
found by bisection of held input levels. A trial starts settled 20 mV beyond
the ramp's crossing of the other trip, where the receiver has one state only,
moves to its level in 0.5 us, holds it for 5 us, and counts as above the trip
when OUT ends high. The bisection stops at 40 uV and prints the middle of its
last bracket. vih and vil are printed in V and the hysteresis in mV.

The bench's options are two ``.options`` lines, gear with a reltol of 1e-4 and
every operating point by source stepping alone. They hold in the ramp, in
every trial and in the noise runs, because the trials set the input with
``alter`` on a pulse source and never reload the circuit with ``reset``. The
ramp's own source is flattened once it has run, since trials set by altering a
``pwl`` source integrated differently from fresh runs of the same trials, and
trials set by the pulse source did not. The control script reads the options
back and voids the run when they are not what the lines say, because ngspice
passes over a misspelt option name and takes an unknown method for trapezoidal
with no error.

Trials take steps of at most 100 ns. A source that nothing reads puts
breakpoints from the end of each move to 500 ns after it, so the steps are
short there. A step of 30 ns or more just after the move can land on the
switched branch of a level just short of the trip, which then reads as above
it. The ramp takes steps of at most 40 ns, 4 mV of input.

Because the circuit is not reloaded, each trial starts from an operating point
that the earlier runs have moved within the Newton tolerance, about 0.1 mV on
node A, and so takes a slightly different step sequence. In one sign-off run
such sequences held OUT high at three levels 0.3 mV to 0.45 mV past a falling
trip, twice with 100 ns steps and once in a 5 ns repeat of a false state. So
once a bracket has closed, its end that did not switch is held once more with
steps of at most 50 ns. If it switches then, that end moves out and the
bisection goes on, and after three such moves the run is voided. A trial that
reaches a false state, node A or S2 above 1.2 times VDD, is repeated with 5 ns
steps after a ``reset``, which gives the repeat a fresh operating point, and a
false state that repeats voids the run. The ramp is watched in the same way.

In the 561 trip runs of the sign-off run at commit 8092a3e, on the schematic,
the ramp lagged each trip by 10.6 mV to 24.9 mV, and the falling lag was 0.84
to 1.29 times the rising one. The rising trip is first sought from 35 mV below
its crossing to 5 mV above it, and the falling trip from 0.8 to 1.8 times the
rising lag above its crossing, never above the rising trip. An end that no
trial has held yet is tested once three trials in a row have moved the other
end towards it, or once the bracket has closed on it. An end that fails moves
out in growing steps, up to 5 mV beyond the other crossing, and a trip beyond
that voids the run. When the level next to a trip switched OUT within 200 ns of
the end of its move, it is held once more after a move four times as slow. A
receiver that then does not switch leads its input, and the run is voided. A
rising trip below the falling one by more than 40 uV voids the run too. The
bench's own cases are in ``tests/trip.test``, with stand-in receivers in
``tests/cases/trip``.

The hold was checked with half and twice its length at fs_rhigh and ss_rhigh,
-40 C, where the hysteresis is smallest and the trips slowest, on the
schematic and on the extracted parts. ``make hold-study`` runs it and writes
``doc/trip_hold.rst``. In its run at commit 8092a3e, half the hold moved
trips on the extracted parts by up to 0.14 mV, and doubling it moved no trip
by 0.05 mV or more.

After the trips, the bench adds one noise pulse of the noise bench (1 V, 1 ns
edges, 1 ns top) to 0.68 V and, downward, to 1.07 V, each from the settled
level. ``noise_margin_low`` is vih less the filtered peak at F, and
``noise_margin_high`` the filtered dip less vil, both in mV. Each shows how
close the noise bench is to an extra edge before one appears. These runs take
steps of 0.25 ns, since 1 ns steps with gear put the falling dip 70 uV out.
The bench's stand-in cases check both margins against an RC filter integrated
apart from ngspice.

``benches/iq.sp`` holds IN at 0 V and prints the current into VDD in nA at the
operating point. It finds its operating point by source stepping alone, which
brings the supply up as a power-up does, because the plain Newton start and
gmin stepping can stop on a false state of this circuit. The trip bench does
the same for every operating point it needs.

Cost of the trip bench
----------------------

The trip bench holds most of the receiver's sign-off time, and once the
layout exists every row is judged on the extraction. The table gives the user
CPU seconds of one run at 29 points. These are each of the nine corners at
one point (tt at 25 C and 3.7 V, ss_rhigh and fs_rhigh at -40 C and 2.0 V,
ss_rlow and fs_rlow at -40 C and 5.5 V, ff_rhigh and sf_rlow at 85 C and
5.5 V, ff_rlow and sf_rhigh at 85 C and 2.0 V), and ten mismatch samples at
each of fs_rlow, -40 C, 5.5 V and sf_rhigh, 85 C, 2.0 V. Each run folder of a
whole ``signoff run signoff/receiver.toml`` was run again with
``/usr/bin/time``, two at a time on two otherwise idle cores, once as it was
and once with its ``cells.spice`` replaced by the extracted parts of ``make
parts-extracted``. The earlier bench's folders came from a run at commit
2842848 and this bench's from a run at commit 641f4f4. The script that did
the timing ran outside the project's build and is not committed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic, mean
     - Schematic, largest
     - Extracted parts, mean
     - Extracted parts, largest
   * - earlier bench, commit 2842848
     - 3.88 s
     - 4.50 s
     - 6.14 s
     - 7.73 s
   * - this bench, commit 641f4f4
     - 2.24 s
     - 2.68 s
     - 3.84 s
     - 4.97 s

The review that asked for this work had timed the earlier bench at 5.08 s and
8.14 s over 29 points of the same kind, and the difference to the timing above
was not traced. On this machine the saving is 42% on the schematic and 37% on
the extracted parts, which is less than a half, while both means are within
the 2.5 s and 4 s that the review set. The plan's budget of 3 CPU s a run on
the extracted netlist is not met, and ``make bench-time`` keeps it as a listed
miss.

In the whole sign-off run at commit 641f4f4, every vih and vil lay within
0.04 mV of the earlier bench's run at commit 2842848, at all 561 trip runs.
A second run of the same commit with its trials started 0.2 us after their
operating point, which changes every step sequence, agreed with the first
within 0.03 mV. On the 29 points of the extracted parts the two benches
agreed within 0.04 mV. In the run at commit 641f4f4, two runs held an end
again and moved it, one repeated a false state, and three repeated the ramp
with 10 ns steps.

Three designs were timed on the schematic on the way, in runs made outside
the project's build with other runs on the machine:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Mean CPU s
     - Outcome
   * - deck options, and the earlier bisection without its fine re-holds,
       with a ``reset`` for every trial
     - 3.0
     - every trip within 0.03 mV at the 19 of the points that were timed, too
       slow
   * - the ramp's ``pwl`` source altered for each trial, without a reset
     - 2.2
     - rejected, because an altered ``pwl`` source keeps its breakpoints, and
       trips moved by up to 0.9 mV with the history of earlier trials
   * - a pulse source for the trials, started 20 mV beyond the other
       crossing, and breakpoints after each move
     - 1.7 to 2.1
     - kept, with the end held again and the slow-move check added later

Other changes were tried and dropped. Trial steps of at most 100 ns or 200 ns,
without the breakpoints after each move and from a start at 0.5 V or 1.2 V,
moved trips by up to 0.9 mV and 1.8 mV. Gear with a reltol of 1e-3 moved trips
by up to 1.96 mV. A hold of 4 us would be too short on the extracted parts,
where half of the 5 us hold moved trips by 0.21 mV. KLU was slower than the
default solver, a plain Newton start printed resistor voltage-coefficient
errors, and fixed source steps took 60% more iterations. Shorter holds for the
first trials of a bisection, with a 1 mV allowance on their verdicts, needed
two more trials and saved nothing.

Measuring the delay and the noise
---------------------------------

``benches/delay.sp`` starts settled at 0.68 V, steps IN to 1.07 V with a 10 ns
edge, holds it for 2 us and steps back. Each delay runs from the 50% point of
the input edge to OUT at half the supply, with OUT loaded by 100 fF. OUT must
make no edge before the first step and exactly one after each, or the run is
voided, so a delay longer than the 2 us hold voids the run rather than
passing.

``benches/noise.sp`` holds IN at 0.68 V, steps it to 1.07 V at 2.25 us and
holds it. On each settled level a 1 V pulse with 1 ns edges and a 1 ns top is
added every 250 ns, positive and negative in turn, four of each. The step
window runs from the step to the first pulse on the high level, 1.25 us later.
The bench counts every OUT crossing of half the supply over the whole run and
subtracts the one expected rising edge. A run without a rising edge in the
step window is voided, so ``extra_edges`` is never negative. Beside the count
it prints node A's lowest level under the pulses on 0.68 V and its highest
under those on 1.07 V, which differ from one mismatch sample to the next while
the count stays 0.

The pulses come nearest a trip on 1.07 V against the highest falling trip
(fs_rlow, -40 C) and on 0.68 V against the lowest rising trip (sf_rhigh,
85 C). The filter passes the largest pulse with low resistors and capacitors,
which is also where the falling trip is highest. The two noise mismatch rows
sit at these points, and ``checks/worstpoint.tcl`` checks that each still
samples the least noise margin of its side.

The cases of both benches are in ``tests/delay.test`` and ``tests/noise.test``.

Measuring the device voltages
-----------------------------

``benches/stress.sp`` drives IN through 50 Ohm from 0 V to VDD and back with
1 ns, 100 ns and 1 us edges, and then from 0 V to 1.8 V and back with 10 ns
edges, as a 1.8 V logic output would. Each level is held for 0.5 us, over
four filter time constants at the slowest corner, and OUT is loaded by
100 fF. The bench saves the receiver's nets, and ``benches/stress.tcl`` then
finds every nfet_g5v0d10v5 and pfet_g5v0d10v5 in
the netlist of the run and reads the voltage from its gate to its drain,
source and body, and from its drain to its source. It prints the largest
gate-oxide voltage, the longest time that one gate-oxide voltage stays above
5.75 V and above 6.0 V, and the largest drain-source voltage, each beside the
device and the time where it was found.

The kit rates these devices at 5.5 V across the gate oxide in operation. The
rows take the limits that the kit's model parameters give its other devices on
the same 5 V gate oxide, and the drain-source rating of 10.5 V:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - stress_gate_max
     - ``gate_max``
     - at most 6.5 V
   * - stress_gate_over_6v0
     - ``gate_over_6v0_ns``
     - at most 20 ns
   * - stress_gate_over_5v75
     - ``gate_over_5v75_ns``
     - at most 100 ns
   * - stress_ds_max
     - ``ds_max``
     - at most 10.5 V

Steps are at most 5 ns, and a crossing of a level is placed by linear
interpolation between two steps. Runs of the same deck with steps of at most
1 ns, at the two worst points of ``signoff sim signoff/receiver.toml stress``
at commit 9fd97f3 (fs_rlow, -40 C, 5.5 V and fs_rhigh, 25 C, 5.5 V), read
the largest gate-oxide voltage 10 mV and 22 mV higher and the time above
5.75 V 0.03 ns and 0.49 ns longer, which is small against the margins to the
limits.

The bench is over the plan's 3 CPU s a run on the extracted netlist. In the
timing of ``make bench-time`` of the sign-off runs at commit 8e1f19d, on a
slower machine and with its post script, its largest sampled run took
3.17 CPU s on the schematic and 7.14 s on the extracted parts. That timing fails
``benchtime-recorded-8e1f19d`` in ``tests/benchtime.test``, which stands as a
listed miss on ``signoff/pending``. One run at fs_rlow, -40 C, 5.5 V,
on an idle machine, took the ngspice CPU seconds below, on the schematic and
on the extracted parts of ``make parts-extracted`` (the post script adds about
0.1 s). Each variant ran at all 81 points with ``signoff sim`` on the
schematic and was compared with the first row.

.. list-table::
   :header-rows: 1

   * - Variant
     - Schematic
     - Extracted parts
     - Figures at the 81 points
   * - hold 1 us, steps of at most 5 ns
     - 5.0 s
     - 7.3 s
     - the reference
   * - hold 0.5 us, steps of at most 5 ns
     - 3.7 s
     - 5.5 s
     - the same, kept
   * - hold 0.5 us, steps of at most 20 ns
     - 2.6 s
     - 4.8 s
     - gate_max up to 22 mV lower, times up to 0.4 ns off
   * - hold 0.5 us, steps of at most 5 ns, reltol 1e-3
     - not timed
     - 4.4 s
     - false states with nodes near 1e5 V
   * - hold 0.5 us, steps of at most 20 ns, reltol 1e-3
     - not timed
     - 1.7 s
     - false states with nodes near 1e5 V

Node A sets the worst figures. When F rises through M0's threshold, part of
M0's channel charge leaves through its drain, and node A, held up by R0 alone,
rises above VDD until M0's current pulls it down. At 5.5 V the gate of M5 then
sees node A against its body and drain at VSS. The post script voids the run
when a device terminal lies on a net that the deck does not save. Its cases
are in ``tests/stress.test``, where a stand-in device that sees the pin itself
gives the hand figures of the 1 us edges at 6.2 V, which the test holds within
0.5 ns.

Results
-------

Every figure below comes from the whole ``signoff run signoff/receiver.toml``
of ``make test`` on 2026-12-26 at commit 8092a3e, on the schematic. The
corner rows ran at nine corners, -40, 25 and 85 C and 2.0, 3.7 and 5.5 V, and
the mismatch rows with 40 fixed-seed samples at their points. Each item was
met on the schematic. The rows are open on ``signoff/pending`` only for the
layout, which is not drawn yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - vih
     - at most 1.07 V
     - 1.0254 V
     - fs_rlow, -40 C, 5.5 V
   * - vil
     - at least 0.68 V
     - 0.72186 V
     - sf_rhigh, 85 C, 2.0 V
   * - hysteresis
     - at least 20 mV
     - 23.67 mV
     - fs_rhigh, -40 C, 2.0 V
   * - iq
     - at most 500 nA
     - 0.37 nA
     - fs_rhigh, 85 C, 5.5 V
   * - delay_rise
     - at most 1000 ns
     - 233.8 ns
     - fs_rhigh, -40 C, 5.5 V
   * - delay_fall
     - at most 1000 ns
     - 319.7 ns
     - sf_rhigh, 85 C, 2.0 V
   * - noise_edges
     - at most 0
     - 0
     - every point
   * - stress_gate_max
     - at most 6.5 V
     - 5.970 V
     - fs_rlow, -40 C, 5.5 V
   * - stress_gate_over_6v0
     - at most 20 ns
     - 0 ns
     - every point
   * - stress_gate_over_5v75
     - at most 100 ns
     - 7.29 ns
     - fs_rhigh, 25 C, 5.5 V
   * - stress_ds_max
     - at most 10.5 V
     - 5.970 V
     - fs_rlow, -40 C, 5.5 V
   * - vih_mismatch
     - at most 1.07 V
     - 0.97628 V
     - tt, -40 C, 5.5 V, sample 5
   * - vil_mismatch
     - at least 0.68 V
     - 0.76797 V
     - tt, 85 C, 2.0 V, sample 28
   * - hysteresis_mismatch
     - at least 20 mV
     - 24.93 mV
     - tt, -40 C, 2.0 V, sample 36
   * - iq_mismatch
     - at most 500 nA
     - 0.23 nA
     - tt, 85 C, 5.5 V, sample 27
   * - delay_rise_mismatch
     - at most 1000 ns
     - 149.8 ns
     - tt, -40 C, 5.5 V, sample 33
   * - delay_fall_mismatch
     - at most 1000 ns
     - 186.0 ns
     - tt, 85 C, 2.0 V, sample 28
   * - noise_edges_mismatch
     - at most 0
     - 0
     - every sample
   * - vih_mismatch_fs_rlow
     - at most 1.07 V
     - 1.0310 V
     - fs_rlow, -40 C, 5.5 V, sample 5
   * - vih_mismatch_ss_rlow
     - at most 1.07 V
     - 1.0153 V
     - ss_rlow, -40 C, 5.5 V, sample 5
   * - vil_mismatch_sf_rhigh
     - at least 0.68 V
     - 0.71616 V
     - sf_rhigh, 85 C, 2.0 V, sample 28
   * - hysteresis_mismatch_fs_rhigh
     - at least 20 mV
     - 23.29 mV
     - fs_rhigh, -40 C, 2.0 V, sample 36
   * - delay_fall_mismatch_sf_rhigh
     - at most 1000 ns
     - 335.5 ns
     - sf_rhigh, 85 C, 2.0 V, sample 28
   * - noise_edges_mismatch_sf_rhigh
     - at most 0
     - 0
     - every sample at sf_rhigh, 85 C
   * - noise_edges_mismatch_fs_rlow
     - at most 0
     - 0
     - every sample at fs_rlow, -40 C
   * - noise_margin_low (stretch)
     - at least 0 mV
     - 57.88 mV
     - sf_rhigh, 85 C, 2.0 V
   * - noise_margin_high (stretch)
     - at least 0 mV
     - 37.97 mV
     - fs_rlow, -40 C, 3.7 V
   * - noise_margin_low_mismatch_sf_rhigh (stretch)
     - at least 0 mV
     - 52.06 mV
     - sf_rhigh, 85 C, 2.0 V, sample 28
   * - noise_margin_high_mismatch_fs_rlow (stretch)
     - at least 0 mV
     - 32.39 mV
     - fs_rlow, -40 C, 5.5 V, sample 5
   * - vih_sigma (stretch)
     - at most 5 mV
     - 2.49 mV
     - tt, 85 C, 5.5 V
   * - vil_sigma (stretch)
     - at most 5 mV
     - 2.43 mV
     - tt, 85 C, 5.5 V

At each corner and temperature, the rising trip spreads by 4.9 mV to 12.9 mV
over the three supplies (largest less smallest), and the falling trip by 4.2 mV
to 11.2 mV. Both spreads are least at ff_rhigh, -40 C and largest at fs_rlow,
85 C. Over temperature the rising trip moves by 144 mV to 161 mV at 3.7 V, and
the hysteresis grows from 23.7 mV at the coldest point to 39.4 mV at the
hottest. These two temperature figures hold for R0, R1 and R2 flat over
temperature, as ngspice runs them (section Circuit), and not for resistors that
follow the kit's model card.

The falling delay is longest at sf_rhigh, 85 C, 2.0 V, where the falling trip
lies nearest 0.68 V and the filter's RC is largest, and it stays under 350 ns
there with mismatch. The rising delay is longest at fs_rhigh, -40 C, 5.5 V,
where a high rising trip meets the larger filter RC. No run gave an extra OUT
edge. The smallest noise margin, 32.4 mV with mismatch, is on 1.07 V at
fs_rlow, -40 C, 5.5 V, where the filtered pulse is largest (33.4 mV) and the
falling trip highest.

The stress rows above come from the bench of commit 8092a3e, which held each
level for 1 us. ``signoff sim signoff/receiver.toml stress`` at commit 9fd97f3,
with the 0.5 us hold, gave the same four figures at all 81 points. The largest
gate-oxide voltage is always M5's, from its gate on node A to its body, and it
comes on the 1 ns edges, where node A peaks 0.47 V above VDD at fs_rlow, -40 C,
5.5 V. No gate-oxide voltage passes 6.0 V, and the longest time above 5.75 V is
7.29 ns. Read from the waveforms of the run at commit 9fd97f3, node A's highest
peak for each drive is 5.97 V on the 1 ns edges, 5.76 V on the 100 ns edges,
5.57 V on the 1 us edges and 5.70 V from the 1.8 V driver, each at 5.5 V. The
extracted parts of ``make parts-extracted`` at commit 8092a3e carry 3.2 fF of
wiring on node A inside the parts, beside the 20 fF routing stand-in. The deck
and post script of commit 9fd97f3, run on them outside signoff at the same 81
points, gave at most 5.659 V from a gate to its body or drain and across a
drain and source (ss_rlow, -40 C, 5.5 V), and no gate-oxide voltage above
5.75 V.

The worst-corner mismatch rows sit where the corner run puts each row's worst
value, and ``checks/worstpoint.tcl`` found all six rows that it checks (vih,
vil, hysteresis, the falling delay and the two noise rows) at their worst
points in the same run. The least noise margin at 1.07 V falls at fs_rlow,
-40 C, 3.7 V, 0.09 mV below the 5.5 V point that the noise row samples, which
the check's 1 mV tolerance covers. Note that the thick-oxide NMOS is slowest at
fs, so the highest rising trip falls at fs_rlow and not at ss_rlow, 16 mV
higher at -40 C and 5.5 V. ``vih_mismatch_ss_rlow`` is kept beside the fs_rlow
row. The lowest hysteresis falls at fs_rhigh, where the row now samples it.
ff_rhigh, -40 C, 2.0 V comes within 0.4 mV of it.

Faults
------

Four faults in ``signoff/receiver.toml`` show that the rows can tell a broken
receiver from a good one. Each patch under ``tests/faults/`` breaks a copy of
the schematic, and signoff checks that the named row then fails. Each row
holds the limit of its corner row at the one point where the fault must show,
so a fault costs one run of its bench. The figures of the first three are
from the same run as the results above. The broken figure of m0_long is from
its fault run in ``signoff run signoff/receiver.toml --only faults`` at commit
d0e75ce, and its good figure from the stress run at commit 9fd97f3.

.. list-table::
   :header-rows: 1

   * - Fault
     - What the patch does
     - Row and point
     - Good
     - Broken
   * - strap_moved
     - shorts the coarse strap of R0
     - vih_strap_point, fs_rlow, -40 C, 5.5 V
     - 1.0254 V
     - 1.1626 V
   * - r2_shorted
     - ties both ends of R2 to VSS
     - vih_r2_point, fs_rlow, -40 C, 5.5 V
     - 1.0254 V
     - 1.1025 V
   * - bypass_drain_open
     - leaves the drain of M2 on a net of its own
     - hysteresis_bypass_point, fs_rhigh, -40 C, 2.0 V
     - 23.7 mV
     - 0.02 mV
   * - m0_long
     - puts M0 back to four fingers of 4 um by 16 um
     - stress_gate_max_point, fs_rlow, -40 C, 5.5 V
     - 5.970 V
     - 11.30 V

With R2 shorted the second stage's threshold no longer follows VDD, so node A
must fall further and the rising trip climbs with the supply. With the drain
of M2 open the first stage has the same pull-up in both directions, and both
trips meet. With the long M0 its channel charge lifts node A far above VDD
on the 1 ns edges. The layout will extend the R2, bypass and long M0 patches
to the drawn cells.

Margins to the window
---------------------

The design target is 45 mV of margin on each side of the window at the worst
corner, mismatch included, so that about 15 mV are left for the layout's
parasitics. The same run gives:

.. list-table::
   :header-rows: 1

   * - Edge
     - Corner run
     - With mismatch
     - Set by
   * - rising, to 1.07 V
     - 44.6 mV
     - 39.0 mV
     - fs_rlow, -40 C, 5.5 V
   * - falling, to 0.68 V
     - 41.9 mV
     - 36.2 mV
     - sf_rhigh, 85 C, 2.0 V

Both edges miss the target with mismatch, the rising one by 6.0 mV and the
falling one by 8.8 mV, because the short M0 spreads both trips further over
process and mismatch. One more fine strap shorted raised the rising trip by
4.6 mV and the falling trip by 3.4 mV at these points in the strap study. That
would give the falling edge about 39.6 mV but leave the rising edge at about
34.4 mV, so the straps are kept as they are. The remaining terms are M0's
temperature drift and the kit's process spread, which resizing the stages does
not remove.

Falling delay against the hand estimate
---------------------------------------

The falling delay is the long one, and it is longest where the falling trip
lies nearest 0.68 V. ``make delay-hand`` (``analysis/delay_hand.tcl``) compares
the delay bench's ``fall`` at ff_rhigh, 85 C, 5.5 V with the hand estimate of
the delay budget, and fails when the fall lies outside 0.7 to 1.4 times the
estimate, which catches an error of a factor of 2 either way. It also fails
when a run voids or a figure is missing or does not parse. The target is not
part of ``make test``. Its cases are in ``tests/delayhand.test``.

The estimate has three parts:

- Filter. After the input step, F falls from 1.07 V towards 0.68 V as
  0.68 V + 390 mV exp(-t / RC), so it reaches the falling trip vil after
  RC ln(390 mV / (vil - 0.68 V)). C is CF together with the gate of M0 at
  vil.
- Node A. M0 is taken to hold node A at its low level VA_low until F reaches
  vil, and to sink nothing after that. OUT is still high, so M2 is off and node
  A charges through R0 + R1 as VDD - (VDD - VA_low) exp(-t / ((R0 + R1) CA)).
  It reaches the second stage's threshold VA_trip after
  (R0 + R1) CA ln((VDD - VA_low) / (VDD - VA_trip)).
- Stages 2 to 4, from node A at VA_trip to OUT at half the supply. These are
  simulated, with node A driven along the climb of the estimate.

vil comes from the trip bench at the same point. Every other input comes from
a second simulation, ``analysis/delay_parts.sp``, run by the script at the same
point:

- RF and CF from an AC run of the filter parts alone, with IN grounded.
- M0's gate capacitance from an AC run of its gate current with the gate held
  at vil.
- R0 + R1 from an operating point of the chain with 1 V across it.
- VA_low from an operating point with M0's gate at 1.07 V and the loop held
  open with OUT high.
- VA_trip from a sweep of node A into the second and third stages, taken
  where the third stage's output crosses half the supply, as in
  ``analysis/fit.sp``.
- CA from an AC run of node A's impedance at 10 kHz, with M0's gate held where
  node A sits halfway up its climb. M0 is then in saturation and the second
  stage off, as over most of the climb.

The same deck also runs the delay bench's falling step on the whole receiver
and splits it where F crosses vil and where node A crosses VA_trip. The split
is printed beside the estimate and is not judged.

The run below is the ``make delay-hand`` of ``make test`` on 2026-12-26 at
commit 8092a3e, on the schematic.

.. list-table::
   :header-rows: 1

   * - Part
     - Inputs
     - Hand estimate
     - Split of the simulated step
   * - filter
     - 52.011 kOhm x (2.0408 pF + 0.0473 pF) x ln(390 mV / 61.09 mV), with
       vil = 0.74109 V
     - 201.3 ns
     - 203.2 ns
   * - node A
     - 2305.5 kOhm x 9.521 fF x ln((5.5 V - 0.0878 V) / (5.5 V - 4.6988 V))
     - 41.9 ns
     - 31.4 ns
   * - stages 2 to 4
     - simulated, node A driven
     - 11.7 ns
     - 20.2 ns
   * - total
     -
     - 254.9 ns
     - 254.7 ns
   * - delay bench, ``fall``
     -
     - 254.7 ns
     -
   * - ratio of the fall to the estimate
     - band 0.7 to 1.4
     - 0.999
     -

The fall is 0.999 times the estimate, inside the band.

The filter part is the largest, and it is the one that the budget must get
right. Its RC is 108.6 ns at this corner, near the "about 104 ns" of the
architecture's delay budget, and M0's gate adds only 2.3% to CF. The estimate
and the split of the filter agree within 2 ns.

The node-A part is short. In the simulated step node A has already risen to
4.50 V when F crosses vil, while M0 still sinks most of its trip current and
slows the rest of the climb. The estimate starts node A from 0.09 V and lets
M0 stop at vil, and these two errors partly cancel (41.9 ns against 31.4 ns).
Stages 2 to 4 take 20.2 ns in the whole receiver against 11.7 ns with the
estimate's climb, because node A crosses the threshold more slowly there.

Note that node A's capacitance at the trip bias itself is 29.8 fF. The second
stage sits at its threshold there, and its Miller gain multiplies the
gate-drain capacitance of M3 and M5, which holds only over the last tens of
millivolts of the climb. With that value the node-A part would be about 131 ns,
four times its split, so the estimate takes CA halfway up the climb instead. The
layout will add the extracted capacitance of the R0 and R1 arrays to node A,
so the comparison must be repeated on the RC extraction.
