Threshold study
===============

The receiver holds its input trips nearly flat over VDD, while the trip of its
second stage on node A follows VDD. This is the result of the input buffer
thesis, Section 3.2, Figure 15, and the study below repeats it for
``olitrip_receiver`` with the hand equations of both stages and with ngspice.

.. image:: threshold_study.svg
   :alt: Input trips and node-A trip of the receiver over VDD

The plot is written by ``make study`` (``analysis/threshold_study.tcl`` with
``analysis/threshold_plot.gp``), and so is the table in
``threshold_table.rst``. Both are generated, so rerun the study rather than
editing them.

Hand equations
--------------

The second stage switches where its PMOS M3 sources the current that R2
sinks. With M5 neglected, and M3 in the square law,

    KP/2 (W/L)3 (VDD - VA - VTP)^2 = VA / R2,

which gives the node-A trip VA(VDD) in closed form. The first stage then
switches where M0 sinks the current that the pull-up brings to node A at
that trip,

    I = (VDD - VA) / R,

with R = R0 for the rising trip, since M2 shorts R1 while OUT is low, and
R = R0 + R1 for the falling trip. The input trip VI is the gate voltage at
which M0 carries I. In the square law

    VI = VTN + sqrt(2 I / (KN (W/L)0)),

and in the EKV form, which holds from weak to strong inversion,

    I = 2 n KN (W/L)0 Vt^2 ln^2(1 + exp((VI - VT0) / (2 n Vt))),

solved for VI. ``analysis/hand.tcl`` codes both forms. VI is nearly flat
because VA follows VDD: VDD - VA is set by M3's source-gate voltage at a
current of a few microamperes, which moves little with VDD, so the current
through R0 and the gate voltage of M0 move little too.

The device figures come from ``analysis/fit.sp``, run through signoff at tt,
25 C on the receiver's own parts. The square law of M0 is fitted through its
currents at 0.4 uA and 1 uA, which bracket its trip currents, and the EKV form
over 10 nA to 20 uA. ``build/study/fit.txt`` lists the fitted values.

Where the square law stops holding
----------------------------------

M0 runs near weak inversion at its trip current of 0.4 uA to 0.8 uA. The
square law fitted there stays within 10% of the kit model only from 255 nA to
2.65 uA, and M3's from 655 nA to 71 uA, so M3 sits close to the lower end of
its range at 2.0 V. Away from the trip current, only the EKV form follows the
model, within 3.3 mV rms and 11.5 mV at worst over 10 nA to 20 uA (fit run of
2026-12-25).

Comparison with ngspice
-----------------------

The ngspice trips come from DC sweeps of the schematic with its feedback held
open, in ``analysis/dc_open.sp``: the gate of M2 is broken out, held at 0 V
for the rising trip and at VDD for the falling trip, so OUT follows IN one to
one and a sweep cannot jump branches. The trip bench ran at 2.0, 3.7 and
5.5 V as well and lies on the sweep within 0.15 mV.

.. include:: threshold_table.rst

The study fails when a hand trip, in either form, lies 10 mV or more from the
sweep. Doubling KN moves the hand trips by 45 mV to 52 mV and swapping the
rising and falling trips by about 32 mV, so either fails the comparison, which
``tests/study.test`` shows. Both forms land within 6 mV, because the square
law was fitted at the trip current. The EKV form follows the falling trips
more closely, within 2 mV.

Two effects are left out of the equations. M5 is not negligible: at 3.7 V it
drops about 1.3 V, so R2 carries only about half of VA / R2, but M3 runs near
weak inversion and VA moves by only 50 mV to 80 mV for it, and VI by a few
millivolts. The drain voltage of M0 also moves with VDD, while the fit holds
it at one value, which is part of why the hand trips rise a little less with
VDD than the sweep.
