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

The receiver has no layout yet, so the crossings run its trip, iq, delay and
noise benches on the schematic netlist that signoff writes for each bench. Its
stress bench is not part of ``make crossings`` (see the end of this section). The script reads the netlist
from the first tt folder of the bench,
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

The figures below were printed by the receiver command of ``make crossings``,
``tclsh analysis/crossings.tcl -j 2 receiver trip iq delay noise``, which was
run on its own on 2026-12-26 at commit 8092a3e. It read the netlists of the
whole ``signoff run signoff/receiver.toml`` that ``make test`` made at the
same commit, which ended in ``SIGNOFF OPEN`` with every schematic item passed.
These netlists hold M0 as one finger of W 4 um and L 4 um and RF as one 42 um
segment. The primitive command of ``make crossings`` was not run again, so the
sections above keep their figures of 2026-12-25.

All 132 runs finished with their figures, no crossing misses a limit, and the
script exited 0. The closest crossing to each limit is given below.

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
     - 1.02537 V
     - 44.63 mV
   * - vil
     - at least 0.68 V
     - sf, 85 C, 2.0 V, res high, cap low
     - 0.72186 V
     - 41.86 mV
   * - hysteresis
     - at least 20 mV
     - fs, -40 C, 2.0 V, res high, cap low
     - 23.73 mV
     - 3.73 mV
   * - iq
     - at most 500 nA
     - fs, 85 C, 5.5 V, res high, cap low
     - 0.372 nA
     - 499.6 nA
   * - rise
     - at most 1000 ns
     - fs, -40 C, 5.5 V, res low, cap high
     - 210.1 ns
     - 789.9 ns
   * - fall
     - at most 1000 ns
     - sf, 85 C, 2.0 V, res high, cap low
     - 265.3 ns
     - 734.7 ns
   * - extra_edges
     - at most 0
     - every crossing
     - 0
     - 0
   * - noise_margin_low
     - at least 0 mV (stretch)
     - sf, 85 C, 2.0 V, res high, cap low
     - 52.96 mV
     - 52.96 mV
   * - noise_margin_high
     - at least 0 mV (stretch)
     - fs, -40 C, 5.5 V, res low, cap high
     - 44.87 mV
     - 44.87 mV

The script judges the seven figures of the binding rows. The two noise
margins of the trip bench are printed and not judged by the script, and the
last two lines of the table were read from its output.
For the seven judged figures, the crossings find no point worse than
signoff's corners. The trip points and the quiescent current do not depend on
the filter capacitor, so at every crossing they repeat the figures of
signoff's corner with the same process, resistors, temperature and supply.
The quiescent current matches to every printed digit and the trip points to
within 30 uV, inside the 40 uV to which the trip search closes. The
hysteresis comes closest to its limit, with 23.73 mV at fs, -40 C, 2.0 V and
high resistors, where signoff's fs_rhigh corner gave 23.67 mV. The delays of
every split lie between those of signoff's corners with both passives high
and both low, because the input filter's time constant is longest with both
high. The longest rising delay, 210.1 ns at fs, -40 C, 5.5 V with res low and
cap high, is below the 233.8 ns of signoff's fs_rhigh corner at that point,
and the longest falling delay, 265.3 ns at sf, 85 C, 2.0 V with res high and
cap low, is below the 319.7 ns of its sf_rhigh corner.

The noise margin on 0.68 V is the one figure whose least value is lower at a
split than at any of signoff's corners. With the resistors high and the
capacitor low, the rising trip is as low as at sf_rhigh while the filter
passes a larger pulse, and the margin falls to 52.96 mV against 57.88 mV at
sf_rhigh, 85 C, 2.0 V. Each split with high resistors and low capacitors
loses 4.7 mV to 5.4 mV of both margins against signoff's rhigh corner at its
point, and each split with low resistors and high capacitors gains 6.2 mV to
7.1 mV against the rlow corner. No noise run of the crossings gave an extra
edge. On 1.07 V the split is better than signoff's fs_rlow corner at -40 C
and 5.5 V (44.87 mV against 38.06 mV), because the low resistors that raise
the falling trip come with the larger capacitor there. Signoff's least margin
on 1.07 V, 37.97 mV at fs_rlow, -40 C, 3.7 V, lies at a supply that the
crossings do not run.

The ss run gave signoff's values for its ss_rhigh point, -40 C and 2.0 V, to
every printed digit, as ``build/signoff/receiver/spec/values.csv`` of the
signoff run holds them. Its two noise margins, 282.157 mV and 91.27 mV, match
as well.

.. list-table::
   :header-rows: 1

   * - figure
     - crossing run
     - signoff
   * - vih
     - 0.98291 V
     - 0.98291 V
   * - vil
     - 0.95808 V
     - 0.95808 V
   * - hysteresis
     - 24.83 mV
     - 24.83 mV
   * - iq
     - 0.0160798 nA
     - 0.0160798 nA
   * - rise
     - 181.831 ns
     - 181.831 ns
   * - fall
     - 110.442 ns
     - 110.442 ns
   * - extra_edges
     - 0
     - 0

The trip bench gives the rising and falling trip points in V and the
hysteresis in mV.

=======  ========  =======  ====  ====  =======  =======  ===============
process  temp (C)  VDD (V)  res   cap   vih (V)  vil (V)  hysteresis (mV)
=======  ========  =======  ====  ====  =======  =======  ===============
ss       -40       2.0      high  low   0.9829   0.9581   24.81
ss       -40       5.5      high  low   0.9891   0.9631   25.91
ss       85        2.0      high  low   0.8265   0.7920   34.52
ss       85        5.5      high  low   0.8368   0.8008   36.02
ss       -40       2.0      low   high  1.0018   0.9749   26.94
ss       -40       5.5      low   high  1.0098   0.9812   28.55
ss       85        2.0      low   high  0.8534   0.8164   36.92
ss       85        5.5      low   high  0.8662   0.8270   39.13
ff       -40       2.0      high  low   0.9296   0.9056   23.99
ff       -40       5.5      high  low   0.9341   0.9093   24.79
ff       85        2.0      high  low   0.7665   0.7331   33.45
ff       85        5.5      high  low   0.7753   0.7411   34.22
ff       -40       2.0      low   high  0.9480   0.9220   26.01
ff       -40       5.5      low   high  0.9539   0.9268   27.13
ff       85        2.0      low   high  0.7926   0.7571   35.53
ff       85        5.5      low   high  0.8035   0.7666   36.89
sf       -40       2.0      high  low   0.9120   0.8869   25.10
sf       -40       5.5      high  low   0.9171   0.8910   26.12
sf       85        2.0      high  low   0.7568   0.7219   34.89
sf       85        5.5      high  low   0.7656   0.7294   36.23
sf       -40       2.0      low   high  0.9313   0.9039   27.38
sf       -40       5.5      low   high  0.9379   0.9091   28.81
sf       85        2.0      low   high  0.7839   0.7465   37.40
sf       85        5.5      low   high  0.7950   0.7557   39.37
fs       -40       2.0      high  low   1.0003   0.9766   23.73
fs       -40       5.5      high  low   1.0057   0.9812   24.57
fs       85        2.0      high  low   0.8352   0.8022   33.05
fs       85        5.5      high  low   0.8457   0.8116   34.10
fs       -40       2.0      low   high  1.0184   0.9928   25.59
fs       -40       5.5      low   high  1.0254   0.9985   26.84
fs       85        2.0      low   high  0.8610   0.8260   35.02
fs       85        5.5      low   high  0.8739   0.8372   36.66
=======  ========  =======  ====  ====  =======  =======  ===============

The iq bench gives the supply current in nA with the input held at 0 V.

=======  ========  =======  ====  ====  =======
process  temp (C)  VDD (V)  res   cap   iq (nA)
=======  ========  =======  ====  ====  =======
ss       -40       2.0      high  low   0.0161
ss       -40       5.5      high  low   0.1633
ss       85        2.0      high  low   0.0185
ss       85        5.5      high  low   0.1712
ss       -40       2.0      low   high  0.0161
ss       -40       5.5      low   high  0.1633
ss       85        2.0      low   high  0.0185
ss       85        5.5      low   high  0.1712
ff       -40       2.0      high  low   0.0161
ff       -40       5.5      high  low   0.2462
ff       85        2.0      high  low   0.0363
ff       85        5.5      high  low   0.3445
ff       -40       2.0      low   high  0.0161
ff       -40       5.5      low   high  0.2462
ff       85        2.0      low   high  0.0363
ff       85        5.5      low   high  0.3445
sf       -40       2.0      high  low   0.0161
sf       -40       5.5      high  low   0.1968
sf       85        2.0      high  low   0.0243
sf       85        5.5      high  low   0.2099
sf       -40       2.0      low   high  0.0161
sf       -40       5.5      low   high  0.1968
sf       85        2.0      low   high  0.0243
sf       85        5.5      low   high  0.2099
fs       -40       2.0      high  low   0.0161
fs       -40       5.5      high  low   0.1968
fs       85        2.0      high  low   0.0522
fs       85        5.5      high  low   0.3724
fs       -40       2.0      low   high  0.0161
fs       -40       5.5      low   high  0.1968
fs       85        2.0      low   high  0.0522
fs       85        5.5      low   high  0.3724
=======  ========  =======  ====  ====  =======

The delay bench gives the delays in ns from the middle of each input edge to
OUT at half VDD.

=======  ========  =======  ====  ====  =========  =========
process  temp (C)  VDD (V)  res   cap   rise (ns)  fall (ns)
=======  ========  =======  ====  ====  =========  =========
ss       -40       2.0      high  low   148.0      99.5
ss       -40       5.5      high  low   162.7      63.5
ss       85        2.0      high  low   69.2       172.4
ss       85        5.5      high  low   78.0       137.1
ss       -40       2.0      low   high  160.1      79.3
ss       -40       5.5      low   high  176.3      48.5
ss       85        2.0      low   high  74.5       137.7
ss       85        5.5      low   high  83.4       108.9
ff       -40       2.0      high  low   111.0      112.8
ff       -40       5.5      high  low   122.1      84.6
ff       85        2.0      high  low   50.4       243.8
ff       85        5.5      high  low   58.9       208.1
ff       -40       2.0      low   high  116.1      91.4
ff       -40       5.5      low   high  127.0      68.5
ff       85        2.0      low   high  54.7       188.1
ff       85        5.5      low   high  63.0       160.2
sf       -40       2.0      high  low   97.2       121.7
sf       -40       5.5      high  low   106.4      88.7
sf       85        2.0      high  low   45.5       265.3
sf       85        5.5      high  low   52.9       220.7
sf       -40       2.0      low   high  102.0      99.1
sf       -40       5.5      low   high  111.2      72.2
sf       85        2.0      low   high  50.2       200.1
sf       85        5.5      low   high  57.5       166.5
fs       -40       2.0      high  low   173.4      92.8
fs       -40       5.5      high  low   191.9      58.4
fs       85        2.0      high  low   75.2       164.2
fs       85        5.5      high  low   85.6       134.2
fs       -40       2.0      low   high  189.6      73.3
fs       -40       5.5      low   high  210.1      44.0
fs       85        2.0      low   high  80.1       131.7
fs       85        5.5      low   high  90.4       106.9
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

The stress bench was run once at the same 33 crossings, outside ``make
crossings``, on 2026-12-26 with the deck of commit 9fd97f3 on the schematic
netlist of the same sign-off run. ``tclsh analysis/crossings.tcl -j 8 receiver
stress`` wrote and ran the folders, and reported each run as failed because
the deck prints no figure of its own. ``benches/stress.tcl`` was then run in
each folder. The largest gate-oxide voltage was 5.959 V (fs, -40 C, 5.5 V,
res high, cap low), no gate-oxide voltage passed 6.0 V, and the longest time
above 5.75 V was 7.35 ns (fs, 85 C, 5.5 V, res high, cap low), against 6.5 V
and 100 ns. Signoff's corners gave 5.970 V and 7.29 ns.
