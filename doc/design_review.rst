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

Row 17 comes from the check of the plan's release 0.1 changes that is
recorded with the plan, made by one reviewer by reading and with a
first-stage ngspice model. The other rows of that record are not in this
table yet.

Release 0.1 is under way. All seven generators (mos, resarray, stack, mimcap,
inverter, schmitt and guardring), the ringed block and the ring check are
built. Release 0.1 is not cut yet, because the lone guard-ring cells have no
LVS in signoff (a ``tool:`` row of ``signoff/pending``) and the inverter and
Schmitt stages cannot be ringed yet. No part of the receiver is built, so many
of the tests and runs in the last column do not exist yet. Each of those
entries names the part and the release that brings it.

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
       metal2 alone. Not built yet: the strap sweep of the threshold study at
       ss_rlow, -40 C and sf_rhigh, 85 C beside the hand estimate, and the
       strap_moved fault, release 0.2.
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
     - Not built yet: the delay bench on the RC extraction at ff_rhigh,
       sf_rhigh and fs_rhigh, 85 C, 5.5 V, compared once with the hand
       estimate, release 0.2.
   * - 3
     - A missing step edge would make the noise bench print -1, which a limit
       of at most 0 accepts. A missing step edge together with one glitch
       would print 0.
     - serious
     - extra_edges counts errors and is never negative. Every OUT edge outside
       the step window counts one, and a missing step edge counts one more.
       Row 9 widens this count.
     - Not built yet: the noise bench and its own cases (OUT stuck low, and a
       missing step edge with one glitch), each of which must give at least 1,
       release 0.2.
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
     - Each trip is extrapolated to zero ramp rate as 2 V(r/2) - V(r), or the
       ramp is slow enough to keep the summed lag below 0.2 mV.
     - Not built yet: the trip bench at r, r/2 and r/4 at ss_rhigh and
       fs_rhigh, -40 C, where the hysteresis must agree within 0.2 mV,
       release 0.2.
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
     - Not built yet: ``make bench-time`` and the receiver benches that it
       projects, with a timed ``.ci/run`` on two cores beside the projection,
       release 0.2.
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
       void the run. Not built yet: the receiver noise bench, release 0.2.
       Listed on ``signoff/pending``.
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
     - The four rows are written in ``signoff/receiver.toml``
       (``vih_mismatch_ss_rlow``, ``vil_mismatch_sf_rhigh``,
       ``delay_fall_mismatch_sf_rhigh`` and ``hysteresis_mismatch_ss_rhigh``),
       each with 40 samples. Not built yet: the receiver and its trip and delay
       benches that they run, release 0.2. The rows are listed on
       ``signoff/pending``.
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
       block is clean. The ring-deletion faults of
       ``signoff/primitives.toml`` were not run through signoff after this
       change. Not built yet: the ringed inverter and Schmitt sets in the
       Makefile's ``RINGED`` list, which come with the ring option of their
       generators.
