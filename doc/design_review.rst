Design review
=============

Rows 1 to 8 are the findings of the design review that is recorded with the
plan, made before any design work. According to that record, three reviewers
who had only the requirements and the plan each looked for one kind of
failure (ordinary operation, limits and mode changes, and budgets). They worked
by reading, hand calculation and small ngspice probes of single devices and of
a first-stage model, and each finding comes with a failing case. The plan was
fixed after it. The record also lists, as sound, the static states and loop
polarity, the second stage at 2.0 V (ss, -40 C), device ratings at 5.5 V,
thick-oxide inverters at 2.0 V, quiescent leakage, mismatch of the first-stage
device, the filtered noise pulse and the adc_bridge defaults at VCCD 1.6 V.

Rows 9 and 10 come from a second set of cases on the plan and the
specification, filed as an issue. They were found by reading alone, and nothing
was simulated for them. Their fixes are recorded here for the benches and rows
of release 0.2.

Rows 11 to 16 come from the review of the built release 0.1 primitives that is
recorded with the plan. According to that record, every GDS was rendered and
read, a held-out random draw of 56 parameter sets was run through ``make`` and
signoff, and the generators were tried as a new user would. Rows 17 to 21 come
from the check of the changes that this review brought, made by one reviewer
by reading and with a first-stage ngspice model of its own.

Row 22 comes from the review of the receiver's schematic that is recorded with
the plan. That review ran a clean-clone CI on two cores and drew and extracted
the receiver's parts. Its other findings belong to work of release 0.2 that is
not done yet, and they are not listed here. Row 23 comes from an issue that
drove the pin over its whole range, and row 24 from an issue that read the
receiver's datasheet.

The primitives of release 0.1 are complete. All seven generators, the ringed
block, the ringed devices, the ringed stages and the ring check are built, and
``signoff run signoff/primitives.toml`` ends in ``SIGNOFF PASS`` with no pending
row. Of the receiver of release 0.2, the schematic with its trip, iq, delay,
noise and stress benches and its four electrical faults is built and met on
the schematic. Its layout and its bounce bench are not built yet, so some of the
tests and runs in the last column do not exist yet. Each of those entries
names the part and the release that brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The strap fault cannot leave the window when R0 is made of equal
       segments. At -40 C M0 needs about 51 mV more gate voltage per e-fold of
       current, so removing one of ten segments moves the rising trip by about
       5 mV against a 28 mV margin, and the fault passes. Two segments give a
       35 mV step, which is too coarse to centre the window.
     - serious
     - resarray draws segments of whole unit lengths. The R0 option chain has
       fine segments of about 4 mV each and one coarse segment of at least half
       of R0. The strap fault moves the coarse strap.
     - The generator part is built. ``olitrip_res_coarse_fine`` (one 16 um
       segment beside four 2 um ones) passes DRC, LVS, extraction and its
       length-ratio row in ``signoff/primitives.toml``, and the test
       ``resarray-trim-metal2-only`` shows that a new bypass pattern changes
       metal2 alone. The receiver's R0 is a coarse segment of 79% of R0 and
       six fine segments of 7% each, three of them strapped, with the straps
       in ``receiver/straps.tcl`` (``doc/receiver.rst``). The strap study
       (``doc/strap_study.rst``, run of 2026-12-25 at commit 32f4b03) gives
       fine steps of 3.7 mV to 5.9 mV at
       fs_rlow, -40 C, 5.5 V and 3.0 mV to 4.0 mV at sf_rhigh, 85 C, and
       shorting the coarse strap moved the rising trip by 141 mV against a
       48 mV margin. The strap_moved fault shorts the coarse strap in
       ``receiver/straps.tcl`` and is caught by the row ``vih_strap_point``
       at fs_rlow, -40 C, 5.5 V in ``signoff run signoff/receiver.toml``.
   * - 2
     - The falling delay misses 1 us when the falling trip is close to 0.68 V.
       At ff_rhigh, 85 C, 5.5 V the filter alone needs
       104 ns × ln(390 mV / 14 mV) = 346 ns. Node A must then climb through
       R0 + R1 (about 3.6 MOhm), which takes 0.9 us to 1.5 us with 60 fF on
       node A.
     - serious
     - A delay budget of 400 ns for the filter, 400 ns for node A and 100 ns
       for stages 2 to 4, with a trip margin of 30 mV and at most 35 fF on
       node A after extraction. M0 width and both resistors are scaled
       together, and the MIM capacitor is kept off R0 and R1.
     - ``benches/delay.sp`` over every corner and mismatch sample of the
       schematic, with ``delay_fall_mismatch_sf_rhigh`` at the longest fall,
       and ``make delay-hand``, which compares the fall at ff_rhigh, 85 C,
       5.5 V with the hand estimate (see ``doc/receiver.rst``). Not built yet:
       the same on the RC extraction, with the layout of release 0.2.
   * - 3
     - A missing step edge would make the noise bench print -1, which a limit
       of at most 0 accepts. A missing step edge together with one glitch
       would print 0.
     - serious
     - extra_edges counts errors and is never negative. Every OUT edge outside
       the step window counts one, and a missing step edge counts one more.
       Row 9 widens this count.
     - ``benches/noise.sp`` voids its run when the step edge is missing, so
       extra_edges is never negative. Its own cases in ``tests/noise.test``:
       OUT stuck low and a missing step edge with one glitch each void the
       run, and a glitch inside the step window with no step edge counts 1.
   * - 4
     - The down-level PMOS of release 0.3 needs its n-well on VCCD. A 2/0.5
       device at ss, -40 C carries 26.5 uA with its well on 1.6 V and only
       8.8 nA with its well on 5.5 V. The ring rule required every thick-oxide
       PMOS well to be ringed to VDD, so the working layout would fail the
       check.
     - serious
     - Each n-well ring is tied to the net of the well that it guards, read
       from the labels, and pfet_01v8 wells are checked as well. The down-level
       PMOS has its own VCCD well and ring in the core domain.
     - The ring-check cases ``vccd_well`` (a PMOS whose well is labelled
       VCCD, in a VCCD ring, is clean) and ``vccd_well_deleted`` (the same
       with the ring deleted gives a missing n-well ring) in
       ``tests/ringcheck.test``. Not built yet: the co-simulation at ss,
       -40 C, VCCD 1.6 V, VDD 5.5 V, release 0.3.
   * - 5
     - ``make test`` ran the ring check on every built layout. Each bare mos
       cell and each empty guardring cell would then fail CI on a correct tree.
     - serious
     - The ring check runs only on blocks that must be ringed and on the cases
       in ``tests/cases/``. A bare primitive enters only as a case that must
       report a missing ring.
     - ``make test`` runs the check only on
       ``build/flat/olitrip_ringed_block.mag`` (clean) and on the cases in
       ``tests/ringcheck.test``, where ``bare_nmos`` must give exactly one
       missing p+ ring and ``ringed`` must be clean.
   * - 6
     - Nested rings hide a deleted ring. With a domain ring around every group
       ring, an NMOS whose group ring is deleted is still enclosed by a p+
       ring, and the check passes.
     - moderate
     - Every device must have its own ring no more than 5 um away on every
       side. In a block, the domain ring must enclose every thick-oxide
       device, at any distance (see row 17 for which layouts are blocks).
     - The case ``domain_nested_deleted`` (an NMOS left only in a domain ring
       more than 5 um away gives a missing p+ ring) and the fault
       ``ring_deleted_group`` of ``signoff/primitives.toml``, which removes
       the NMOS pair's ring from ``olitrip_ringed_block``. Not built yet: one
       ring-deletion fault for every ring of the receiver, release 0.2.
   * - 7
     - Ramp lag adds the lag of both trips to the hysteresis figure, most at
       ss_rhigh, -40 C where hysteresis is held near 20 mV. A receiver with
       18.5 mV of true hysteresis can read 20.3 mV and pass.
     - moderate
     - Each trip is found at zero ramp rate by bisection of held input
       levels (row 15 replaced the extrapolation).
     - ``benches/trip.sp`` bisects each trip to 20 uV. The hold study of
       ``doc/trip_hold.rst`` (run of 2026-12-25) held each level for half and
       twice its 5 us at fs_rhigh and ss_rhigh, -40 C, and doubling the hold
       moved no trip by more than 0.015 mV, so the hysteresis figure carries
       no ramp lag.
   * - 8
     - CI could not finish within 60 minutes on two cores if every run paid the
       4 s model load of a plain ngspice start, and a bounce run over a full
       slow ramp costs about 38 CPU seconds. signoff was found not to pay the
       load per run (160 operating points took 42 CPU seconds in all), but the
       bounce cost and the whole-row fault runs remain.
     - moderate
     - Bounce is measured in a narrow window around each quiet trip point.
       Each electrical fault names a project row at its one point.
       ``make bench-time`` projects the whole CI run.
     - ``make bench-time`` (``analysis/bench_time.tcl``) counts the runs of
       each bench in the last sign-off runs, times a sample of them and
       projects the bench time on two cores, and ``README.md`` records its
       table beside a timed ``.ci/run``. It times the receiver's sample again
       on the parts that ``make parts-extracted`` draws and extracts, adds
       estimates for DRC, LVS, extraction, the fault copies' rebuilds and the
       bounce and start-up benches, and fails when the receiver's CI on the
       extracted parts is over 45 minutes. The trip bench is over its per-run
       budget on the extracted parts, which ``tests/benchtime.test`` keeps as
       a listed miss. Not built yet: the bounce bench, release 0.2.
   * - 9
     - The noise bench counts only OUT edges outside the step window. If the
       rising OUT edge couples through M2 and the feedback wire back into
       node A (the glitch of the input buffer thesis, Section 3.4.1), OUT can
       go high, low and high again inside the step window while the bench
       still prints 0.
     - serious
     - Recorded for the bench. Every OUT edge over the whole run is counted,
       and only the one expected rising edge is subtracted. A missing expected
       edge is reported as an error. The trip bench must also see exactly one
       OUT edge on each ramp.
     - The trip bench's own cases in ``tests/trip.test``: OUT never
       switching, switching twice on a ramp, and switching and returning each
       void the run, as do a bracket that does not hold a trip and a rising
       trip below the falling one. The noise bench's own cases in
       ``tests/noise.test``: OUT going high, low and high again inside the
       step window counts 2, and a receiver that follows every pulse counts
       each of its edges.
   * - 10
     - Mismatch is sampled only at tt, where the trip rows have tens of
       millivolts of margin. A receiver whose rising trip is 1.065 V at
       ss_rlow, -40 C passes vih and its mismatch twin, yet with a sigma of
       5 mV about 16% of parts at that corner trip above 1.07 V. The falling
       trip at sf_rhigh, 85 C has the same gap.
     - serious
     - Recorded for the receiver rows. Project rows with 40 mismatch samples
       are made binding at the worst corners. These are vih at ss_rlow,
       -40 C, vil and the falling delay at sf_rhigh, 85 C, and hysteresis at
       the corner where it is lowest.
     - The rows are in ``signoff/receiver.toml`` with 40 samples each, moved
       to the worst points that the corner run found (rows 16 and 19):
       ``vih_mismatch_fs_rlow``, ``vil_mismatch_sf_rhigh`` and
       ``hysteresis_mismatch_fs_rhigh``, with ``vih_mismatch_ss_rlow`` kept
       beside them, and ``delay_fall_mismatch_sf_rhigh`` at the longest fall.
       Each was met on the schematic in the run of 2026-12-25 at commit
       ac26650 (``doc/receiver.rst``), the worst being 1.0237 V, 0.72305 V,
       23.74 mV and 439.0 ns. Not built yet: every row on the layout.
   * - 11
     - The inverter and Schmitt cells cannot be ringed. In
       ``olitrip_inv_strong`` the NMOS and PMOS diffusions are 1.27 um apart
       with the gate bars between them, and the ring check reports 3 findings
       on the flat cell (7 on ``olitrip_schmitt_small``), so stages 3 and 4
       would sit at 5.5 V with no guard beside a bouncing ground.
     - serious
     - inverter and schmitt take a ``rings`` list that draws a p+ ring on VSS
       round the NMOS and an n-well ring on VDD round the PMOS. The PMOS row
       moves up to make room, every body tap is strapped to its ring, and
       the input and output cross the rings on metal2. A ringed Schmitt row
       also has a tap bar between every two slots, because one ring round a
       wide row leaves its outer devices more than 5 um from the far side.
     - Three ringed sets of each stage, with the sizes of the plain sets,
       pass DRC, LVS and their bench rows in ``signoff run
       signoff/primitives.toml`` at commit 50204c4, and are in the Makefile's
       ``RINGED`` list, where ``make ringcheck-blocks`` finds each of them
       clean once the domain rule applies only to listed blocks (row 17).
       ``tests/inverter.test`` and ``tests/schmitt.test``
       flatten every ring option and check that exactly the rings left out
       are reported. The plain sets are drawn as before.
   * - 12
     - signoff refuses LVS of a cell whose schematic holds no device, so the
       six lone ring sets stood on a ``tool:`` row of ``signoff/pending``, and
       a pending row blocks the release.
     - serious
     - Each ring set is a ringed device (``cells/ringed_device.tcl``): a mos
       cell in the middle of the ring with its tap strapped to the ring, so
       LVS compares the ring's tie to the body. A box too small for the
       device grows from its lower left corner to the smallest that keeps
       0.40 um clear of it. The sets keep their widths, pitches and boxes,
       and the lone rings stay as Magic DRC cases.
     - The six ringed devices pass DRC and LVS in ``signoff run
       signoff/primitives.toml``, the ``tool:`` row is gone, and the tests
       ``guardring-ringed-*`` check the box growth, the centring, the well of
       an n-well ring on VCCD and the refusals. A probe of lone p+ rings
       through signoff's DRC found that a ring narrower than 0.23 um gets an HVI
       marker under hvi.1 where no device joins it (0.17 um round an 8 um
       box fails, 0.23 um passes), so 0.23 um became the p+ default. A narrow
       ring far from every device is not refused, and the README says so.
   * - 13
     - A resistor chain with a met2 landing at every segment end loads node
       A: 3.5 MOhm of res_xhigh_po_0p35 extracts about 15 fF to VSS on top of
       about 18 fF of body capacitance, the whole 35 fF budget.
     - serious
     - Only segment ends that a strap can reach get a met2 landing, and the
       fixed part of a chain is linked on met1.
     - Not built yet: the extracted node-A capacitance of the receiver's
       arrays, held to the budget in the layout of release 0.2. Note that
       the fix of row 14 lengthens the top heads of short segments in an
       array with one long segment (``olitrip_res_coarse_fine`` went from
       7.3 fF to 15.8 fF of extracted wiring), so the coarse R0 segment of
       the receiver is best kept in an array of its own.
   * - 14
     - resarray drew an implant narrower than 1.27 um (rpm.1a, urpm.1a,
       KLayout only) where a segment is longer than both neighbours and
       their ends differ by about 2 um, for example ``{device
       res_high_po_0p69 unit 2.675 segments {3 6 4}}``.
     - moderate
     - Every top head of an array runs up to the top of its tallest column,
       so the implant that Magic grows from bodies and heads is one
       rectangle. The bodies, and so the netlist, do not change.
     - ``olitrip_res_high_notch`` and ``olitrip_res_xhigh_notch`` (the first
       set and the res_xhigh_po_0p35 set of the draw) pass DRC, LVS and
       their tap rows in ``signoff/primitives.toml``. ``tests/resarray.test``
       draws the other failing sets and checks that Magic's CIF implant of
       each is one rectangle.
   * - 15
     - Ramp lag near the fold of a hysteretic stage grows as the rate to the
       2/3 power, so the planned 2 V(r/2) - V(r) misses the zero-rate trip.
       The linear form overstated the cold hysteresis by 0.6 mV to 1.7 mV.
     - serious
     - Each trip is found by bisection of held input levels after one ramp
       that checks the single edge and brackets the trip.
     - ``benches/trip.sp`` and the hold study in ``doc/trip_hold.rst``, written
       by ``make hold-study`` (run of 2026-12-25): with half the 5 us hold the
       trips moved by up to 0.045 mV, and with twice the hold by up to
       0.015 mV, at fs_rhigh and ss_rhigh, -40 C.
   * - 16
     - The worst-corner mismatch row for vih samples ss_rlow, but the
       thick-oxide NMOS is slowest at fs (vth0 45 mV up against 20 mV at ss),
       so the highest rising trip is at fs_rlow, -40 C, about 14 mV above
       ss_rlow.
     - serious
     - Each worst-corner mismatch row is held where the corner run puts that
       row's worst value.
     - ``vih_mismatch_fs_rlow`` at fs_rlow, -40 C. In the run of 2026-12-25
       the highest rising trip was 1.0220 V at fs_rlow, -40 C, 5.5 V, 12 mV
       above ss_rlow at the same point, and the row's worst sample was
       1.0237 V.
   * - 17
     - A ringed inverter has a p+ ring round its NMOS and an n-well ring round
       its PMOS, but no p+ ring round the PMOS. The domain rule would then
       report a missing domain ring on a correct ringed stage, and
       ``make test`` would fail.
     - serious
     - The domain rule applies only to the blocks named in
       ``checks/domain_blocks.txt`` (``olitrip_ringed_block`` and
       ``olitrip_receiver``), and the device rules apply to every layout. The
       check takes the cell name from the file name, and ``-blocks`` gives it
       another list. A list that is missing, unreadable, empty or garbled
       stops the check with exit 2.
     - The case ``ringed_stage`` of ``tests/ringcheck.test`` (an NMOS in a p+
       ring on VSS below a PMOS in an n-well ring on VDD) is clean when it is
       not listed and gives exactly the missing domain ring when a list names
       it. The flat ringed block with the p+ tap of its domain ring removed
       gives one domain finding, and the flat ``olitrip_inv_strong`` gives its
       missing p+ and n-well rings. The earlier cases are named in the tests'
       own list, ``tests/cases/ringcheck/domain_blocks.txt``, and keep the
       domain rule. All of them pass in ``make ringcheck``, where the ringed
       block and the six ringed stage sets are clean, and the three
       ring-deletion faults pass in ``signoff run signoff/primitives.toml``.
   * - 18
     - With one ring option per stage, a fault can only drop both rings of a
       stage or the same ring in every stage. Stage 4 sits at the domain
       edge, within 5 um of the domain ring, so a dropped NMOS ring there is
       hidden, and the combined patch still passes on the n-well ring alone.
     - moderate
     - The ring option is a list of ``nmos`` and ``pmos``, so a fault can drop
       one ring of one instance.
     - The list and its refusals (an unknown name, a name given twice, a
       value that is not a list) and the ring check of ``rings nmos`` and
       ``rings pmos`` alone, which report exactly the ring left out, in
       ``tests/inverter.test`` and ``tests/schmitt.test``. Not built yet: one
       ring-deletion fault for every ring of the receiver, release 0.2.
   * - 19
     - Worst-corner mismatch rows are placed once by hand. noise_edges is 0
       at every corner point, so no corner run names its worst point, and a
       later change of R2 can move the highest vih to another supply while
       its mismatch row keeps passing where it is.
     - moderate
     - Noise mismatch rows at 1.07 V against the highest vil and 0.68 V
       against the lowest vih. A project check reads signoff's values and
       fails when a row's worst point leaves its mismatch row.
     - ``checks/worstpoint.tcl`` with its cases in ``tests/worstpoint.test``
       runs in ``make test`` after signoff. Its list holds the vih, vil,
       hysteresis and falling delay rows and the two noise rows, each noise
       row placed by the least noise margin of its side, which the trip bench
       prints at every corner point.
   * - 20
     - The strap study swept at ss_rlow, -40 C, but the highest vih is at
       fs_rlow, about 14 mV higher, so straps centred from the study leave
       about 16 mV of the 30 mV budget.
     - moderate
     - The study sweeps at fs_rlow, -40 C, 5.5 V and at sf_rhigh, 85 C.
     - The strap table of ``doc/strap_study.rst``, written by
       ``analysis/strap_study.tcl``.
   * - 21
     - The bounce bench ramps through a narrow window round a bisected quiet
       trip, so its shift includes ramp lag (2.9 mV and 4.2 mV at 10 mV/us in
       the reviewer's model), a fifth of the 20 mV limit.
     - minor
     - The shift is the difference between two identical narrow ramps, one
       quiet and one with the aggressor.
     - Not built yet: the bounce bench, release 0.2.
   * - 22
     - The trip bench cost 5.1 CPU s a run on the schematic and 8.1 s on the
       receiver's extracted parts. With the 1,524 bench runs of the last
       sign-off, the receiver's CI on two cores projected to 54 to 63 minutes
       once every row is judged on the extraction, over the 60-minute limit.
     - serious
     - The trip bench was made cheaper before the layout. Its options are
       deck options, its ramp takes 7 us each way, and its trials set the
       input with a pulse source, without a reset, from 20 mV beyond the
       ramp's other crossing. A bracket end is tested only when the
       bisection needs it, and the end that did not switch is held once more.
       ``make bench-time`` times the receiver's runs on its extracted parts
       too and projects its CI with the layout's estimates against 45 minutes.
     - The timing of 29 points and the comparison of every trip with the
       earlier bench, in the trip bench section of ``doc/receiver.rst``.
       ``make bench-time`` and a timed ``.ci/run`` on two cores, recorded in
       ``README.md``. The trip bench's stand-in cases in ``tests/trip.test``.
   * - 23
     - Driving the pin 0 V to 5.5 V, M0's channel charge lifted node A
       6.7 V above VDD, 12.2 V across M5's gate oxide (commit 86e9584).
     - serious
     - M0 is one finger of 4/4.
     - ``benches/stress.sp``, its four rows and the m0_long fault.
   * - 24
     - The datasheet called R0 to R2 flat over temperature from a probe, where
       ngspice drops the card's coefficient, and offered three strap steps up,
       where two can be written.
     - minor
     - Both statements corrected.
     - ``doc/receiver.rst``.
