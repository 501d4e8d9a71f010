Crossing corners
================

The signed-off corners move process, temperature, supply and the passives
together. The short benches of the primitive cells and every bench of the
receiver are also run once, outside CI, at the crossings that the ranges
allow, where these move against each other. You run them with ``make
crossings`` after ``make test``, because the decks use the cells that signoff
extracted. ``make crossings`` keeps two ngspice runs going at once, each on one
thread. The script fails a run that prints no figure, an error line or a
``NAME = VALUE`` line whose value is no number.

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

Receiver
--------

The receiver has no layout yet, so its four benches run on the schematic
netlist that signoff writes for each bench. The script reads it from the
first tt folder of the bench,
``build/signoff/receiver/spec/BENCH/tt_temp_-40_vdd_2.0/cells.spice``, and
every folder of a bench holds the same netlist.

Each of the processes ss, ff, sf and fs is run with the resistors high and the
capacitors low, and with the resistors low and the capacitors high, at -40 C
and 85 C and at 2.0 V and 5.5 V. These 32 crossings take in slow and cold and
fast and hot at low supply, and both splits of the input filter, which
signoff's corners never combine. A 33rd run repeats signoff's ss_rhigh point
(ss, -40 C, 2.0 V, both passives high) as a cross-check. Every receiver figure is
held to the limit of its binding row in ``signoff/receiver.limits.toml``. The
script prints a miss for each figure past its limit, names the crossing
closest to each limit, and exits 1 after a miss or a failed run.

The figures below were printed by ``make crossings``, which runs ``tclsh
analysis/crossings.tcl -j 2 receiver trip iq delay noise``, on 2026-12-25 at
commit 230b6bd. It ran on the netlists of the whole ``signoff run -j 4
signoff/receiver.toml`` made just before it at commit ac26650, which ended in
``SIGNOFF OPEN`` with every schematic item passed. The receiver, its parts
and its benches are the same at both commits.

Every figure stays inside its limit, and no crossing misses. The closest
crossing to each limit is given below.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - closest crossing
     - value
     - margin
   * - vih
     - at most 1.07 V
     - fs, -40 C, 5.5 V, res low, cap high
     - 1.0220 V
     - 48.0 mV
   * - vil
     - at least 0.68 V
     - sf, 85 C, 2.0 V, res high, cap low
     - 0.7264 V
     - 46.4 mV
   * - hysteresis
     - at least 20 mV
     - fs, -40 C, 2.0 V, res high, cap low
     - 24.19 mV
     - 4.19 mV
   * - iq
     - at most 500 nA
     - fs, 85 C, 5.5 V, res high, cap low
     - 0.390 nA
     - 499.6 nA
   * - rise
     - at most 1000 ns
     - fs, -40 C, 5.5 V, res low, cap high
     - 212.6 ns
     - 787.4 ns
   * - fall
     - at most 1000 ns
     - sf, 85 C, 2.0 V, res high, cap low
     - 397.6 ns
     - 602.4 ns
   * - extra_edges
     - at most 0
     - every crossing
     - 0
     - 0
   * - noise_margin_low
     - at least 0 mV (stretch)
     - sf, 85 C, 2.0 V, res high, cap low
     - 57.45 mV
     - 57.45 mV
   * - noise_margin_high
     - at least 0 mV (stretch)
     - fs, -40 C, 5.5 V, res low, cap high
     - 47.30 mV
     - 47.30 mV

The script judges the seven figures of the binding rows. The two noise
margins of the trip bench are printed and not judged by the script, and the
last two lines of the table were read from its output.
The crossings find no point worse than signoff's corners. The trip points
and the quiescent current do not depend on the filter capacitor, so each of
their extremes is the figure of signoff's corner with the same resistors, to
within the 20 uV steps of the trip search. The hysteresis comes closest to
its limit, with 24.19 mV at fs, -40 C, 2.0 V and high resistors, where
signoff's fs_rhigh corner gave 24.2 mV. The delays of a split lie between those
of signoff's corners with both passives high and both low, because the input
filter's time constant is longest with both high. The longest rising delay,
212.6 ns at fs, -40 C, 5.5 V with res low and cap high, is below the 237.4 ns of
signoff's fs_rhigh corner at that point, and the longest falling delay,
397.6 ns at sf, 85 C, 2.0 V with res high and cap low, is below the 433.1 ns of
its sf_rhigh corner.

The noise margin on 0.68 V is the one figure that a split makes worse than
signoff's corners. With the resistors high and the capacitor low, the rising
trip is as low as at sf_rhigh while the filter passes a larger pulse, and the
margin falls to 57.45 mV against 61.67 mV at sf_rhigh, 85 C, 2.0 V. No noise
run of the crossings gave an extra edge. On 1.07 V the split is better than
signoff's fs_rlow corner (47.30 mV against 41.58 mV), because the low
resistors that raise the falling trip come with the larger capacitor there.

The ss run gave signoff's values for its ss_rhigh point, -40 C and 2.0 V, to
every printed digit.

.. list-table::
   :header-rows: 1

   * - figure
     - crossing run
     - signoff
   * - vih
     - 0.9807 V
     - 0.9807 V
   * - vil
     - 0.955375 V
     - 0.955375 V
   * - hysteresis
     - 25.325 mV
     - 25.325 mV
   * - iq
     - 0.0221101 nA
     - 0.0221101 nA
   * - rise
     - 192.177 ns
     - 192.177 ns
   * - fall
     - 254.339 ns
     - 254.339 ns
   * - extra_edges
     - 0
     - 0

The trip bench gives the rising and falling trip points in V and the
hysteresis in mV.

=======  ========  =======  ====  ====  =======  =======  ===============
process  temp (C)  VDD (V)  res   cap   vih (V)  vil (V)  hysteresis (mV)
=======  ========  =======  ====  ====  =======  =======  ===============
ss       -40       2.0      high  low   0.9807   0.9554   25.32
ss       -40       5.5      high  low   0.9888   0.9621   26.62
ss       85        2.0      high  low   0.8216   0.7863   35.21
ss       85        5.5      high  low   0.8349   0.7980   37.00
ss       -40       2.0      low   high  1.0000   0.9725   27.52
ss       -40       5.5      low   high  1.0100   0.9807   29.36
ss       85        2.0      low   high  0.8489   0.8112   37.72
ss       85        5.5      low   high  0.8651   0.8248   40.26
ff       -40       2.0      high  low   0.9336   0.9091   24.53
ff       -40       5.5      high  low   0.9402   0.9147   25.49
ff       85        2.0      high  low   0.7677   0.7336   34.08
ff       85        5.5      high  low   0.7800   0.7448   35.16
ff       -40       2.0      low   high  0.9524   0.9259   26.58
ff       -40       5.5      low   high  0.9605   0.9326   27.94
ff       85        2.0      low   high  0.7944   0.7581   36.30
ff       85        5.5      low   high  0.8089   0.7709   38.02
sf       -40       2.0      high  low   0.9199   0.8942   25.64
sf       -40       5.5      high  low   0.9268   0.9000   26.84
sf       85        2.0      high  low   0.7620   0.7264   35.62
sf       85        5.5      high  low   0.7738   0.7366   37.23
sf       -40       2.0      low   high  0.9396   0.9116   27.95
sf       -40       5.5      low   high  0.9482   0.9186   29.62
sf       85        2.0      low   high  0.7898   0.7515   38.26
sf       85        5.5      low   high  0.8041   0.7635   40.56
fs       -40       2.0      high  low   0.9942   0.9700   24.19
fs       -40       5.5      high  low   1.0018   0.9765   25.28
fs       85        2.0      high  low   0.8262   0.7926   33.65
fs       85        5.5      high  low   0.8403   0.8053   34.99
fs       -40       2.0      low   high  1.0127   0.9865   26.14
fs       -40       5.5      low   high  1.0220   0.9943   27.64
fs       85        2.0      low   high  0.8525   0.8168   35.73
fs       85        5.5      low   high  0.8692   0.8314   37.75
=======  ========  =======  ====  ====  =======  =======  ===============

The iq bench gives the supply current in nA with the input held at 0 V.

=======  ========  =======  ====  ====  =======
process  temp (C)  VDD (V)  res   cap   iq (nA)
=======  ========  =======  ====  ====  =======
ss       -40       2.0      high  low   0.0221
ss       -40       5.5      high  low   0.1811
ss       85        2.0      high  low   0.0244
ss       85        5.5      high  low   0.1889
ss       -40       2.0      low   high  0.0221
ss       -40       5.5      low   high  0.1811
ss       85        2.0      low   high  0.0244
ss       85        5.5      low   high  0.1889
ff       -40       2.0      high  low   0.0221
ff       -40       5.5      high  low   0.2641
ff       85        2.0      high  low   0.0419
ff       85        5.5      high  low   0.3619
ff       -40       2.0      low   high  0.0221
ff       -40       5.5      low   high  0.2641
ff       85        2.0      low   high  0.0419
ff       85        5.5      low   high  0.3619
sf       -40       2.0      high  low   0.0221
sf       -40       5.5      high  low   0.2147
sf       85        2.0      high  low   0.0295
sf       85        5.5      high  low   0.2266
sf       -40       2.0      low   high  0.0221
sf       -40       5.5      low   high  0.2147
sf       85        2.0      low   high  0.0295
sf       85        5.5      low   high  0.2266
fs       -40       2.0      high  low   0.0221
fs       -40       5.5      high  low   0.2147
fs       85        2.0      high  low   0.0582
fs       85        5.5      high  low   0.3902
fs       -40       2.0      low   high  0.0221
fs       -40       5.5      low   high  0.2147
fs       85        2.0      low   high  0.0582
fs       85        5.5      low   high  0.3902
=======  ========  =======  ====  ====  =======

The delay bench gives the delays in ns from the middle of each input edge to
OUT at half VDD.

=======  ========  =======  ====  ====  =========  =========
process  temp (C)  VDD (V)  res   cap   rise (ns)  fall (ns)
=======  ========  =======  ====  ====  =========  =========
ss       -40       2.0      high  low   166.2      245.9
ss       -40       5.5      high  low   180.1      115.2
ss       85        2.0      high  low   89.1       311.4
ss       85        5.5      high  low   95.9       206.2
ss       -40       2.0      low   high  168.6      188.3
ss       -40       5.5      low   high  185.1      85.8
ss       85        2.0      low   high  89.0       238.2
ss       85        5.5      low   high  96.4       154.4
ff       -40       2.0      high  low   133.2      252.2
ff       -40       5.5      high  low   143.5      152.4
ff       85        2.0      high  low   72.3       377.2
ff       85        5.5      high  low   79.2       275.7
ff       -40       2.0      low   high  130.8      194.8
ff       -40       5.5      low   high  141.7      110.4
ff       85        2.0      low   high  72.2       280.1
ff       85        5.5      low   high  79.2       202.6
sf       -40       2.0      high  low   120.1      255.1
sf       -40       5.5      high  low   128.1      150.1
sf       85        2.0      high  low   67.2       397.6
sf       85        5.5      high  low   72.9       278.0
sf       -40       2.0      low   high  118.4      197.7
sf       -40       5.5      low   high  127.0      113.2
sf       85        2.0      low   high  67.9       290.9
sf       85        5.5      low   high  73.8       201.8
fs       -40       2.0      high  low   187.4      242.9
fs       -40       5.5      high  low   205.7      121.1
fs       85        2.0      high  low   95.1       305.4
fs       85        5.5      high  low   103.5      210.5
fs       -40       2.0      low   high  191.0      183.5
fs       -40       5.5      low   high  212.6      90.6
fs       85        2.0      low   high  94.1       234.5
fs       85        5.5      low   high  102.9      157.2
=======  ========  =======  ====  ====  =========  =========

The noise bench counted no extra OUT edge at any crossing.

=======  ========  =======  ====  ====  ===========
process  temp (C)  VDD (V)  res   cap   extra_edges
=======  ========  =======  ====  ====  ===========
ss       -40       2.0      high  low   0
ss       -40       5.5      high  low   0
ss       85        2.0      high  low   0
ss       85        5.5      high  low   0
ss       -40       2.0      low   high  0
ss       -40       5.5      low   high  0
ss       85        2.0      low   high  0
ss       85        5.5      low   high  0
ff       -40       2.0      high  low   0
ff       -40       5.5      high  low   0
ff       85        2.0      high  low   0
ff       85        5.5      high  low   0
ff       -40       2.0      low   high  0
ff       -40       5.5      low   high  0
ff       85        2.0      low   high  0
ff       85        5.5      low   high  0
sf       -40       2.0      high  low   0
sf       -40       5.5      high  low   0
sf       85        2.0      high  low   0
sf       85        5.5      high  low   0
sf       -40       2.0      low   high  0
sf       -40       5.5      low   high  0
sf       85        2.0      low   high  0
sf       85        5.5      low   high  0
fs       -40       2.0      high  low   0
fs       -40       5.5      high  low   0
fs       85        2.0      high  low   0
fs       85        5.5      high  low   0
fs       -40       2.0      low   high  0
fs       -40       5.5      low   high  0
fs       85        2.0      low   high  0
fs       85        5.5      low   high  0
=======  ========  =======  ====  ====  ===========
