Crossing corners
================

The signed-off corners move process, temperature, supply and the passives
together. Each block's shortest bench is also run once, outside CI, at the
crossings that the ranges allow, where these move against each other. You run
them with ``make crossings`` after ``make test``, because the decks use the
cells that signoff extracted. The script fails a run that prints no figure or
an error line.

Primitive cells
---------------

The figures below were printed by ``make crossings``, which runs ``tclsh
analysis/crossings.tcl primitives mos resarray stack mimcap inverter
schmitt``, on 2026-12-25. It ran on the extracted cells of the whole
``signoff run signoff/primitives.toml`` made just before it at commit
e34f3af. The last column of the first two tables repeats the ss corner of
``signoff/primitives.toml`` (2.0 V, -40 C, res high), and it matches the
values that signoff printed for that corner.

Gate voltages are in V.

.. list-table::
   :header-rows: 1

   * - figure
     - window
     - ss, -40 C, 5.5 V, res low
     - ff, 85 C, 2.0 V, res high
     - sf, -40 C, 2.0 V, res low
     - fs, 85 C, 5.5 V, res high
     - ss, -40 C, 2.0 V, res high
   * - nmos_min_vgs
     - 0.55 to 1.1
     - 0.9173
     - 0.6392
     - 0.6985
     - 0.8627
     - 0.9173
   * - nmos_w5_l1_vgs
     - 0.55 to 1.1
     - 0.9756
     - 0.7415
     - 0.8445
     - 0.8743
     - 0.9756
   * - pmos_w12_vsg
     - 0.75 to 1.4
     - 1.164
     - 0.8409
     - 1.208
     - 0.797
     - 1.164
   * - pmos_l4_vsg
     - 0.75 to 1.4
     - 1.261
     - 0.9976
     - 1.301
     - 0.9578
     - 1.261
   * - nmos_core_vgs
     - 0.5 to 0.95
     - 0.8373
     - 0.6148
     - 0.6556
     - 0.7848
     - 0.8373
   * - pmos_core_vsg
     - 0.45 to 1.05
     - 0.9472
     - 0.5586
     - 0.9734
     - 0.5459
     - 0.9472

Every gate voltage stays inside its window. The PMOS gate voltages are closest
to their limits at the mixed corners, because a slow PMOS meets the cold
temperature at sf and a fast PMOS meets the hot one at fs. The 12 um PMOS keeps
47 mV above 0.75 V at fs, 85 C, which is less than the 85 mV that the window
leaves at the three signed-off corners. The run also printed the same figures
at ss, -40 C, 2.0 V with res low and at ff, 85 C, 5.5 V with res high. They
equal the columns beside them, since the gate-voltage deck does not depend on
the supply.

Every ratio that the rows hold printed 1 at all seven crossings, to the six
digits that the decks print. These are the drive ratios of the six mos cells
and the four stacks against the kit devices of their sizes (window 0.98 to
1.02) and the resistance ratios of the seven tap pairs of the arrays against
their kit chains (window 0.99 to 1.01). Both sides of each ratio use one
model, so no corner moves it.

The tap-pair resistances below, in kOhm, are printed beside the ratios and
gate nothing.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, -40 C, 5.5 V, res low
     - ff, 85 C, 2.0 V, res high
     - sf, -40 C, 2.0 V, res low
     - fs, 85 C, 5.5 V, res high
     - ss, -40 C, 2.0 V, res high
   * - xhigh_eight_am_kohm
     - 149.9
     - 202.8
     - 149.9
     - 202.8
     - 202.8
   * - xhigh_eight_mb_kohm
     - 149.9
     - 202.8
     - 149.9
     - 202.8
     - 202.8
   * - xhigh_eight_ab_kohm
     - 299.9
     - 405.5
     - 299.9
     - 405.5
     - 405.6
   * - high_0p69_ab_kohm
     - 9.470
     - 13.69
     - 9.617
     - 13.47
     - 12.58
   * - coarse_fine_ac_kohm
     - 100.1
     - 135.4
     - 100.1
     - 135.4
     - 135.5
   * - coarse_fine_cb_kohm
     - 49.43
     - 66.78
     - 49.43
     - 66.78
     - 66.83
   * - coarse_fine_ab_kohm
     - 149.6
     - 202.2
     - 149.6
     - 202.2
     - 202.3

The res_xhigh_po pairs follow the resistor corner alone. The res_high_po_0p69
pair also moves with the process corner, from 9.470 kOhm at ss to 9.617 kOhm
at sf (both -40 C, res low), because its model widens the body by
``sw_polycd``, which the kit sets in each process's FET parameter file.

The arrays ``olitrip_res_high_notch`` and ``olitrip_res_xhigh_notch`` were
signed off later, at commit 5d633ec. For them, ``tclsh analysis/crossings.tcl
primitives resarray`` was run on 2026-12-25 on the extracted cells of the
whole ``signoff run signoff/primitives.toml`` of that commit. Each of their
four ratios came to one within 3e-6 at all seven crossings, and the seven
older pairs printed the figures of the table above again. The new pairs read
as follows, in kOhm.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, -40 C, 5.5 V, res low
     - ff, 85 C, 2.0 V, res high
     - sf, -40 C, 2.0 V, res low
     - fs, 85 C, 5.5 V, res high
     - ss, -40 C, 2.0 V, res high
   * - high_notch_t1x_1_kohm
     - 3.529
     - 5.125
     - 3.584
     - 5.045
     - 4.696
   * - high_notch_x_1b_kohm
     - 6.609
     - 9.645
     - 6.714
     - 9.492
     - 8.810
   * - high_notch_t1b_kohm
     - 10.14
     - 14.77
     - 10.30
     - 14.54
     - 13.51
   * - xhigh_notch_ab_kohm
     - 87.23
     - 117.9
     - 87.23
     - 117.9
     - 118.0

Stages and the MIM capacitor
----------------------------

The same run gave the figures below. Thresholds are in V, shares in % of VDD
and the shift and hysteresis in mV. Each column runs at one supply, so an
inverter figure is judged against the window of that supply.

.. list-table::
   :header-rows: 1

   * - figure
     - window
     - ss, -40 C, 5.5 V, res low
     - ff, 85 C, 2.0 V, res high
     - sf, -40 C, 2.0 V, res low
     - fs, 85 C, 5.5 V, res high
   * - balanced_pct
     - 38 to 50 at 2.0 V, 50 to 58 at 5.5 V
     - 52.22
     - 47.92
     - 40.35
     - 55.19
   * - skew_high_pct
     - 44 to 63 at 2.0 V, 70 to 81 at 5.5 V
     - 72.69
     - 60.18
     - 46.03
     - 78.77
   * - strong_pct
     - 38 to 50 at 2.0 V, 50 to 58 at 5.5 V
     - 52.58
     - 47.81
     - 40.37
     - 55.73
   * - skew_high_shift
     - 35 to 350 at 2.0 V, 900 to 1600 at 5.5 V
     - 1126
     - 245.2
     - 113.5
     - 1296
   * - schmitt_small rising / falling
     - 1.0 to 4.95 / 0.2 to 2.75
     - 3.328 / 2.151
     - 1.275 / 0.7429
     - 1.195 / 0.5817
     - 3.389 / 2.348
   * - schmitt_small_hysteresis
     - 400 to 1650
     - 1177
     - 532.1
     - 612.8
     - 1041
   * - schmitt_wide rising / falling
     - 1.0 to 4.95 / 0.2 to 2.75
     - 3.931 / 1.529
     - 1.344 / 0.5958
     - 1.319 / 0.4973
     - 3.903 / 1.683
   * - schmitt_wide_hysteresis
     - 600 to 2750
     - 2402
     - 748.4
     - 821.9
     - 2219
   * - schmitt_narrow rising / falling
     - 1.0 to 4.95 / 0.2 to 2.75
     - 2.645 / 2.47
     - 1.053 / 0.9007
     - 1.023 / 0.7002
     - 2.778 / 2.663
   * - schmitt_narrow_hysteresis
     - 100 to 400
     - 175
     - 152.2
     - 322.4
     - 114.5

Every figure stays inside its window. The sf corner at -40 C and 2.0 V brings
the balanced and strong inverters to 40.4% of VDD, 2.4 points above the lower
bound, and the fs corner at 85 C and 5.5 V brings the strong inverter to
55.7%, 2.3 points below the upper bound. The skewed stage's shift is least at
ss, -40 C and 2.0 V, where it was 70 mV (the same as at the signed-off ss
corner), twice the lower bound of 35 mV. The narrow Schmitt set keeps 114.5 mV
of hysteresis at fs, 85 C, 5.5 V and 322.4 mV at sf, -40 C, 2.0 V, so it has
its least hysteresis at the hot corner with a fast NMOS.

The ringed stages were run at the same crossings on 2026-12-25, with
``tclsh analysis/crossings.tcl primitives inverter schmitt`` after a whole
``signoff run signoff/primitives.toml``. The three ringed inverters gave the
figures of their plain twins to the printed digits at every crossing. The
ringed Schmitt triggers moved their thresholds by up to 6 mV and their
hysteresis by up to 10 mV, from the extra wiring of the rings. The closest to
a bound is the ringed narrow set, with 389.2 mV of hysteresis at ss, -40 C,
2.0 V against the upper bound of 400 mV (382.4 mV plain) and 112.8 mV at fs,
85 C, 5.5 V against the lower bound of 100 mV. Every ringed figure stays
inside its window.

The MIM capacitance follows the cap corner alone. The three plates gave
7.936 fF, 923.9 fF and 283.8 fF with cap low and 11.66 fF, 1166 fF and
367.1 fF with cap high, the same as at the signed-off ff and ss corners.

The receiver's crossings are not run yet, since the receiver is not built
(release 0.2).
