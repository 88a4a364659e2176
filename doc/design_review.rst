=====================================
gmr_amp and gmcells: design review
=====================================

1. Findings of the first review
===============================

The plan of the Gm-R amplifier and its layout primitives was read against the
specification by three reviewers, whose findings R1 to R10 are given in the
plan's design review ("Design review of the first architecture plan"). The
table below restates each finding, the change it caused and the run or test
that covers it. A row whose cover is marked "not built yet" names the step
that will cover it, and the item stays on ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gating the shunt sources with CLK drops the PMOS legs into triode, and
       each rising edge puts charge on the bias line PB, which recovers in
       several nanoseconds and spoils settling.
     - high
     - The follower current is steered into a replica branch while CLK is
       low and is never interrupted.
     - Not built yet. The settling bench on the schematic and after
       extraction, with the excursion of PB printed.
   * - R2
     - The constant-gm bias raises the current at hot, low-resistance
       corners well past the 600 uA budget set at tt and 27 C.
     - high
     - Followers at a quarter of the squarer's width and current, and the
       budget set at ss_rbcs, 100 C and 1.32 V with the steered current.
     - The sizing study (``make sizing``, ``doc/sizing.rst`` section 2)
       predicts 743 uA for its best candidate at ss_rbcs, 100 C and 1.32 V,
       so the budget fails. ``tests/test_sizing_study.py`` checks the branch
       sum and the steered half-cycle by hand. The supply bench is not built
       yet.
   * - R3
     - At 1.08 V the loaded side leaves about 0.14 V for the shunt device,
       and a fixed 0.80 V input common mode rails the follower loop.
     - high
     - Headroom and the VCM window become pass/fail outputs of the sizing
       study at every corner, with fallbacks named.
     - The sizing study runs an operating point at vd = +100 mV and 1.08 V at
       every corner and at -20, 27 and 100 C, and prints each device's
       VDS - VDSsat. For its best candidate the squarer device, the shunt
       device and the rising-side follower fail at 100 C, and the VCM window
       that the margins leave is empty (``doc/sizing.rst`` sections 1 and 2). ``test_headroom_drop_against_square_law``
       compares the loaded side's drop with the square law at one point.
   * - R4
     - Short-channel terms and the overdrive swing over temperature break the
       first-order cancellation of drift and raise the linearity error.
     - high
     - Drift and linearity predicted with the kit's devices at both ends, and
       the overdrive set at the cold, high-resistance corner.
     - The sizing study simulates the core, its mirrors, the trim legs and
       the squarer together. Its best candidate drifts from -11.0 to +9.4 %
       and deviates 0.76 % from its best-fit line (``doc/sizing.rst``
       sections 2 and 3). The gain_drift and linearity rows on the schematic
       are not built yet.
   * - R5
     - A CI script that looks only for a failing verdict passes when signoff
       is missing or crashes, and the kit's run_lvs.py exits 0 on a mismatch.
     - high
     - ``.ci/run`` runs with pipefail and accepts a signoff run only on exit 0
       with SIGNOFF PASS or SIGNOFF OPEN as its last line. The KLayout LVS
       test accepts only a log whose verdict reads that the netlists match.
     - ``tests/test_klayout_lvs.py`` (a CDL with one width changed, an empty
       CDL argument and an empty CDL file must fail) and ``.ci/run``.
   * - R6
     - The planned 7 um2 squarer and follower devices give a 3-sigma offset
       near 9.4 mV, and small sample sets exceed 10 mV.
     - medium
     - A 7 mV 3-sigma budget from the Pelgrom sum of every matched pair.
     - The sizing study measures the pair coefficients by seeded Monte Carlo
       (5.56 mV um NMOS, 3.32 mV um PMOS, 2.73 % um rppd, 100 seeds). The
       kit's 3.9 and 2.2 mV um are per device, so a pair is about 1.4 times
       worse. The sum gives 6.3 mV at L = 1 um and 32 mV at 0.13 um
       (``doc/sizing.rst``). ``tests/test_sizing_mismatch.py`` and
       ``test_pelgrom_sum_against_hand_value`` hold the coefficients and the
       sum to hand values. The 300-sample offset bench is not built yet.
   * - R7
     - Stepping every trim code in every run does not fit the CI time.
     - medium
     - A four-step binary trim search, bounded transient steps, and every
       bench timed once.
     - Not built yet. A whole timed signoff run of gmr_amp.
   * - R8
     - Moving one finger of a packed row by a pitch shorts it to its
       neighbour, so the fault would be caught by LVS and not by the
       centroid check.
     - medium
     - The off_centroid patch swaps an A unit with its B neighbour (ABBA to
       BABA), and a declared group with no device fails with its own message.
     - The off_centroid fault in ``signoff/gmcells.toml`` and
       ``tests/test_off_centroid.py``. The test builds a patched copy, runs
       ``signoff run signoff/gmcells.toml --only drc,lvs`` on it, which must
       pass for the cell, runs the kit's KLayout LVS deck, which must match,
       and requires the centroid check to fail with a centroid message.
   * - R9
     - Shortening the rppd load lowers the gain, because the gain follows
       RL/RB, so the fault is caught below 3.8 V/V and not above 4.2 V/V.
     - medium
     - The patch halves only the load array's units.
     - Not built yet. The short_load fault on gain_after_trim.
   * - R10
     - A self-drawn tap without the kit's marker extracts no tap, and a ring
       of four bars extracts as one device of another perimeter.
     - medium
     - One marker, one label and one tap device per ring, written with the
       ring's own area and perimeter.
     - ``tests/test_klayout_lvs.py`` runs the kit's KLayout LVS deck on the
       four ring test cells (p+ and n+ rings at two sizes) and on every pair,
       mirror, resistor and capacitor test cell in its ring, and each matches
       its CDL view with one tap of the ring's area and perimeter. The same
       test writes the large p+ ring as four bars and requires the deck to
       report a mismatch.
       ``tests/test_ring.py`` compares each CDL tap with the area and
       perimeter of the ring's merged Activ in the written GDS.

2. Cases of the second review
=============================

A second reading of the plan raised the two cases below. Neither part is drawn
yet, so no simulation was run for them. Each case is kept on
``signoff/pending`` with the rule that its part must follow.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - No.
     - Case
     - Rule for the part
     - State
   * - S1
     - The startup row times the follower current until it stays within 1 %
       of its own final value. A bias core that never starts leaves only a
       constant leakage, which passes at once, and a bench that holds CLK low
       passes the same way.
     - The startup bench holds CLK high, and fails unless the settled
       follower current agrees within 1 % with IB of the running operating
       point at the same code, temperature and supply, and that IB lies near
       its design value.
     - Holds for the plan by reading. Not built yet, on the pending row
       ``gmr_amp:spec:startup``.
   * - S2
     - The headroom condition leaves out the follower's own saturation. MF's
       drain sits at the shunt device's VGS, which at full scale on the
       lightly loaded side can fall below X + VOV0 and put MF in triode.
     - The sizing study adds the condition VGS(MS) at IB plus the weak
       squarer current >= highest X + VOV0, checked at ff and ss_rbcs,
       100 C, and a level shift from MF's drain to MS's gate joins the
       fallbacks.
     - The study holds the follower's VDS - VDSsat on both sides at full
       scale as a condition. The rising side fails (-84 mV at ff_rwcs, 100 C,
       1.08 V, best candidate). The study also tries an rppd level shift of
       4 or 8 units from MF's drain to MS's gate, fed by a copy of the core.
       It helps, but it takes headroom from the follower source. The item
       stays on ``release:study:sizing``.

3. Cases of the review of the bias-core change
==============================================

The bias-core change was read against short runs with an ideal mirror
(findings B1 to B5 of the review). The sizing study repeated each with its own
circuit, which has a real PMOS mirror, trim legs and a start-up branch. The
table gives each case, what the study shows, and what is left. Drift figures
are from ``make sizing`` (``doc/sizing.rst`` section 3), at tt and 1.2 V
unless named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
   * - B1
     - A beta multiplier at the squarer's length leaves drift that the trim
       at 27 C cannot remove.
     - high
     - The study judges core and squarer together at every corner,
       temperature and supply, and sweeps K and the core's length apart from
       the squarer's.
     - Holds. With both at 0.5 um the best candidate drifts +3.3 % at -20 C
       and -4.3 % at 100 C. The review's residue near 1 % at 0.13 um is not
       found: the study's circuit drifts +3.3 % and -6.1 % there. K = 4 and
       8 are both searched, and K = 8 is best only at 0.3 um.
   * - B2
     - A PMOS core holds gm x RB of the PMOS, so the NMOS squarer follows a
       mobility ratio.
     - medium
     - Fallback 4 stands only with a PMOS length that tracks at every corner.
     - Not built yet. The study circuit has no PMOS core, and the reason is
       given in ``doc/sizing.rst`` section 7.
   * - B3
     - A VT/R share rises too slowly to cancel a large residue.
     - medium
     - Fallback 5 is a fixed share sized from the residue.
     - Not built yet. The study circuit has no PTAT branch, and the reason is
       given in ``doc/sizing.rst`` section 7.
   * - B4
     - One trim code read at 27 C cannot set both gain and drift.
     - medium
     - The trim legs copy the whole bias current, so the code scales every
       part of it by one ratio.
     - Holds without a level shift:
       ``test_code_nine_scales_the_whole_follower_current`` moves the code
       from 8 to 9 at tt and finds 41/40 within 1 %. The study's level
       shift breaks it, because its sink is a fixed copy of the core that
       the legs feed, and code 9 moves the follower current by 1.050.
   * - B5
     - The core's drain on RB and the mirror pass VDD into IB.
     - high
     - Self-cascodes (upper device 8 times wider) on the core and the
       follower sources. A core with separately biased cascodes was
       simulated and settled with M1 in triode, so it was not kept.
     - Holds. At 27 C the supply term of the best candidate falls from -6.0
       and +5.3 % to -3.2 and +2.8 % at 1.08 and 1.32 V, which is still the
       whole drift budget. The follower source keeps 213 mV above its
       saturation voltage at ss, -20 C, 1.08 V.
