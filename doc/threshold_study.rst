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
editing them. The plot, the table and the figures below are from the study
step of the ``make test`` run of 2026-12-26 at commit 8092a3e, unless another
run is named.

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
because VA follows VDD. VDD - VA is set by the source-gate voltage of M3 at
a current of 0.83 uA to 3.4 uA (by the hand equation), which moves little
with VDD, so the current through R0 and the gate voltage of M0 move little
too.

The device figures come from ``analysis/fit.sp``, run through signoff at tt,
25 C, 3.7 V on the receiver's parts. The square law of M0 is fitted through its
currents at 0.4 uA and 1 uA, which bracket its trip currents, and the EKV form
over 10 nA to 20 uA. ``build/study/fit.txt`` lists the fitted values.

Where the square law stops holding
----------------------------------

M0 runs near weak inversion at its trip current, which is 0.45 uA to 0.80 uA
by the hand equations and 0.41 uA to 0.77 uA at the node-A trips of the sweep.
The square law fitted there stays within 10% of the kit model only from
256 nA to 2.63 uA, and that of M3 from 655 nA to 71 uA. The hand equation puts
M3 at 0.83 uA at 2.0 V, close to the lower end of its range. Away from the
trip current, only the EKV form follows the model, within 3.7 mV rms and
12.6 mV at worst over 10 nA to 20 uA.

Comparison with ngspice
-----------------------

The ngspice trips come from DC sweeps of the schematic with its feedback held
open, in ``analysis/dc_open.sp``: the gate of M2 is broken out, held at 0 V
for the rising trip and at VDD for the falling trip, so OUT follows IN one to
one and a sweep cannot jump branches. The trip bench ran at 2.0, 3.7 and
5.5 V as well and lies on the sweep within 0.1 mV.

.. include:: threshold_table.rst

The study fails when a hand trip, in either form, lies 10 mV or more from the
sweep. Doubling KN moves the hand trips by 35 mV to 51 mV, and swapping the
rising and falling trips of the sweep moves each by the hysteresis of 30.5 mV
to 32.0 mV, so either fault fails the comparison at every trip.
``tests/study.test`` checks both faults on the fit and sweep of 2026-12-25
that it keeps. Both forms land within 6.3 mV, because the square law was
fitted at the trip current. The EKV form is the closer one at every trip and
follows the falling trips within 2.6 mV.

Two effects are left out of the equations. M5 is not negligible. At the
node-A trip it drops 0.91 V at 2.0 V, 1.34 V at 3.7 V and 1.67 V at 5.5 V, so
R2 carries only 22%, 52% and 63% of VA / R2. M3 runs near weak inversion, so
the node-A trip of ``analysis/fit.sp`` lies only 48 mV to 81 mV above the hand
VA, and the hand trips would drop by 3 mV to 7 mV if they used it, most at
2.0 V. The drain voltage of M0 also moves with VDD, from 1.18 V at 2.0 V to
4.53 V at 5.5 V, while the fit holds it at 2.78 V. Over that range the gate
voltage of M0 at 0.45 uA to 0.80 uA falls by 4.3 mV to 4.8 mV. This outweighs
the M5 effect, so from 2.0 V to 5.5 V the sweep rises 0.9 mV to 1.9 mV less
than the hand trips. The M5 drops and the drain effect come from a scratch
ngspice check of the open second stage and of M0 on the parts of 8092a3e at
tt, 25 C (2026-12-26), which is not part of ``make study``.
