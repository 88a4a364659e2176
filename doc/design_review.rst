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
     - Not built yet. The sizing study, then the supply bench at that corner.
   * - R3
     - At 1.08 V the loaded side leaves about 0.14 V for the shunt device,
       and a fixed 0.80 V input common mode rails the follower loop.
     - high
     - Headroom and the VCM window become pass/fail outputs of the sizing
       study at every corner, with fallbacks named.
     - Not built yet. The feasibility report and an operating-point run at
       vd = +100 mV and 1.08 V at every corner.
   * - R4
     - Short-channel terms and the overdrive swing over temperature break the
       first-order cancellation of drift and raise the linearity error.
     - high
     - Drift and linearity predicted with the kit's devices at both ends, and
       the overdrive set at the cold, high-resistance corner.
     - Not built yet. The feasibility report, then the gain_drift and
       linearity rows on the schematic.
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
     - Not built yet. The sizing study against a 300-sample run of the
       offset bench.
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
     - The pair cells' ptap1 and ntap1 PCells match under the kit's KLayout
       LVS. The guard rings are not built yet.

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
     - Not built yet, on the pending row ``release:study:sizing``.
