Input receiver
==============

``olitrip_receiver`` is a fixed-threshold input for a slow control pin. Its
rising trip stays at or below 1.07 V and its falling trip at or above 0.68 V
while its supply moves from 2.0 V to 5.5 V, over -40 C to 85 C and the kit's
process corners. It is the resistor-biased input buffer of the input buffer
thesis, Section 3.2, built from the olitrip generators on the thick-oxide
devices of SKY130.

This release has the schematic only. The layout, the delay and noise benches
and the hand equations follow in later steps of release 0.2, so every figure
below is a schematic figure.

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
constant over VDD, and so does the gate voltage of M0. Over 2.0 V to 5.5 V the
rising trip moves by about 10 mV at each corner, against about 35 mV with a
narrow M3 of 2 um by 4 um that was tried first.

M0's gate voltage at its trip current falls by about 130 mV from -40 C to
85 C, which is the largest term of the window. A long M0 (16 um) holds the
process spread lower than a short one, and the poly resistors, whose model
has no temperature coefficient for res_xhigh_po, leave the trip current flat
over temperature. The hysteresis grows with temperature, from 24 mV at
-40 C to 41 mV at 85 C, because M0's gate voltage per e-fold of current does.

Devices
-------

Every part is a generator cell. ``receiver/parts.tcl`` lists them and writes
their subcircuits to ``receiver/parts.spice`` with the generators' own netlist
procedures, and the hand-written ``receiver/olitrip_receiver.spice`` joins
them. The layout will place the same cells, so it can match the schematic in
LVS. Resistances are from the kit model at tt, 25 C.

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Kit device
     - Size
   * - RF
     - ``olitrip_receiver_rf``
     - res_high_po_0p35
     - one segment of 32 um, 32.8 kOhm
   * - CF
     - ``olitrip_receiver_cf``
     - cap_mim_m3_1
     - 30 um by 30 um
   * - M0
     - ``olitrip_receiver_m0``
     - nfet_g5v0d10v5
     - 4 fingers of W 4 um, L 16 um
   * - R0
     - ``olitrip_receiver_r0c``, ``olitrip_receiver_r0f``
     - res_xhigh_po_0p35
     - a coarse segment of 136 um and six fine segments of 12 um, three of
       them strapped, 1268 kOhm in all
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

The filter's time constant, from a step of IN between 0.68 V and 1.07 V to 63%
at F, was 78 ns rising and 88 ns falling at tt, 25 C, 3.7 V, with the gate of
M0 included (run of 2026-12-25 on the schematic of commit b064aeb).

Trim straps
-----------

R0 is an option chain. ``receiver/straps.tcl`` gives the strap of each of its
segments, open or shorted, and ``receiver/parts.tcl`` builds the bypass lists
of the two R0 arrays from it, so a strap move is one line of that file. The
coarse segment is 79% of R0, so shorting it moves the rising trip by about
80 mV at -40 C. Each fine segment is 7% of R0 and moves the trips by about
3.5 mV at -40 C and 5 mV at 85 C. Three fine segments are shorted, which
leaves three steps each way to centre the window. The straps are on metal2
in the layout.

Measuring the trips
-------------------

``benches/trip.sp`` ramps IN from 0.5 V to 1.2 V and back in 14 us each way,
with OUT loaded by 100 fF. OUT must switch exactly once each way, or the run is
voided. The ramp's two crossings bracket both trips, and each trip is then
found by bisection of held input levels: a trial starts settled on the side
away from the trip, moves to its level in 1 us, holds it for 5 us, and counts
as above the trip when OUT ends high. The bisection stops at 20 uV, and its
two final ends are held once more with finer time steps. A bracket that does
not hold its trip, a rising trip below the falling one, or a false simulator
state that repeats with finer steps voids the run. vih and vil are printed in
V and the hysteresis in mV. The bench's own cases are in ``tests/trip.test``.

The hold was checked once with half and twice its length at fs_rhigh and
ss_rhigh, -40 C, where the hysteresis is smallest and the trips slowest.
``tclsh analysis/hold_study.tcl`` runs it and writes
``doc/trip_hold.rst``. Doubling the hold moved no trip by 0.05 mV or more.

``benches/iq.sp`` holds IN at 0 V and prints the current into VDD in nA at the
operating point. Both benches find their operating points by source stepping
alone, which brings the supply up as a power-up does, because the plain
Newton start and gmin stepping can stop on a false state of this circuit.

Results
-------

RESULTS

Margins to the window
---------------------

MARGINS
