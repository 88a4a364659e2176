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
     - The follower current and the bias run in both phases, and only the
       squarer's drains are gated (architecture plan, section 3.4). The
       legs are cascoded and the shunt gate's step is fed forward (C2).
     - The settling bench prints PB's largest excursion after any edge. On
       the schematic of the first attempt it is 0.65 mV at most at ff_rwcs,
       -20 C and 4.56 mV at most at every point (``signoff run
       signoff/gmr_amp.toml`` at commit 79cbb48, ``doc/attempts.rst``
       section 1.4). The row after extraction waits for the layout.
   * - R2
     - The constant-gm bias raises the current at hot, low-resistance
       corners well past the 600 uA budget set at tt and 27 C.
     - high
     - Followers at a quarter of the squarer's width and current, and the
       budget set at ss_rbcs, 100 C and 1.32 V with the squarer gated.
     - The sizing study (``make sizing`` at commit b853b4a,
       ``doc/sizing.rst`` section 1) predicts 1274 uA for its pick at ff,
       100 C and 1.32 V, so the budget fails. ``tests/test_sizing_study.py`` checks the branch
       sum and the gated half-cycle by hand. On the schematic of the first
       attempt the supply bench gives 745.9 uA at ss_rbcs, 100 C, 1.32 V
       (``signoff run signoff/gmr_amp.toml`` at commit 2d665df,
       ``doc/attempts.rst`` section 1.3), so the row stays open.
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
       that the margins leave is empty (``make sizing`` at commit 4780d0e,
       ``doc/sizing.rst`` sections 1 and 2, and again at commit b853b4a). ``test_headroom_drop_against_square_law``
       compares the loaded side's drop with the square law at one point.
       On the schematic the headroom bench finds the rising-side follower
       up to 114 mV out of saturation at 100 C and 1.08 V
       (``doc/attempts.rst`` section 1.6).
   * - R4
     - Short-channel terms and the overdrive swing over temperature break the
       first-order cancellation of drift and raise the linearity error.
     - high
     - Drift and linearity predicted with the kit's devices at both ends, and
       the overdrive set at the cold, high-resistance corner.
     - The sizing study simulates the core, its mirrors, the trim legs and
       the squarer together. Its best candidate drifts from -11.0 to +9.4 %
       and deviates 0.76 % from its best-fit line (``make sizing`` at
       commit 4780d0e, ``doc/sizing.rst`` sections 2 and 3). On the schematic of the first attempt the drift
       is -11.43 to +8.72 % and the deviation 0.833 % at worst
       (``signoff run signoff/gmr_amp.toml`` at commit e576087,
       ``doc/attempts.rst`` section 1.3).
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
       (``make sizing`` at commit 4780d0e). ``tests/test_sizing_mismatch.py`` and
       ``test_pelgrom_sum_against_hand_value`` hold the coefficients and the
       sum to hand values. On the schematic of the first attempt the offset
       bench gives a sigma of 1.56 mV over 40 samples, a 3-sigma band of
       -4.79 to +4.56 mV, against a Pelgrom sum of 1.94 mV for the drawn
       sizes (``doc/attempts.rst`` section 1.4).
   * - R7
     - Stepping every trim code in every run does not fit the CI time.
     - medium
     - A four-step binary trim search, bounded transient steps, and every
       bench timed once.
     - The trim bench's search, and each bench timed once at tt in
       ``.ci/run``. The whole run of the schematic rows, 270 runs, took
       523 s on 8 cores at commit e576087 (``doc/attempts.rst`` section
       1.9). The search on the schematic keeps the same code as all 16
       codes stepped in one run (``tests/test_gmr_amp_trim.py``).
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
     - The start-up bench follows the rule. On the schematic of the first
       attempt the core starts within 204 ns at every point and settles
       within 0.52 % of the running IB, and a copy of the netlist without the
       start-up device fails (``tests/test_gmr_amp_startup.py``,
       ``doc/attempts.rst`` section 1.4).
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
       1.08 V, best candidate of ``make sizing`` at commit 4780d0e), and on
       the schematic of the first attempt by 114 mV at the same point
       (``doc/attempts.rst`` section 1.6). The study also tries an rppd level shift of
       4 or 8 units from MF's drain to MS's gate, fed by a copy of the core.
       It helps, but it takes headroom from the follower source. The item
       stays on ``release:study:sizing``.

3. Cases of the review of the bias-core change
==============================================

The bias-core change was read against short runs with an ideal mirror
(findings B1 to B5 of the review). The sizing study repeated each with its own
circuit, which has a real PMOS mirror, trim legs and a start-up branch. The
table gives each case, what the study shows, and what is left. Drift figures
are from ``make sizing`` at commit 4780d0e (``doc/sizing.rst`` section 3), at
tt and 1.2 V unless named. That run was made before the gated conditions
were added, and the regenerated report no longer holds these tables.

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

4. Cases of the review of the architecture change after the studies
===================================================================

The change that gates the squarer's drains, plans the gain-locked replica and
records the alternatives studied was read against the plan by one reviewer
(findings C1 to C5 of the plan's review, "Review of the architecture change
after the studies"). The table gives each case, the fix and the run that
covers it. Figures are from ``signoff run signoff/gmr_amp.toml`` at commit
2d665df on the schematic of the first attempt, and from the headroom runs
named in ``doc/attempts.rst`` section 1.6.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - State
   * - C1
     - A drain switch whose gate sits at VDD works as a cascode, drops about
       0.2 V at ss, -20 C, 1.08 V and closes the headroom window.
     - high
     - Each switch gate is bootstrapped from a 16 um by 16 um cap_cmim,
       precharged to VDD while CLK is low, so that it rides about one VDD
       above the squarer drain. The switch's capacitance is counted in CL.
     - The linearity bench prints the drop of the loaded side's switch at
       +100 mV at every corner, temperature and supply. It is 33.5 mV at
       most (ss_rbcs, 100 C, 1.08 V) and 21.5 mV at ss, -20 C, 1.08 V. The
       headroom table of ``doc/attempts.rst`` section 1.6 gives the margins
       behind it.
   * - C2
     - Every rising edge steps the shunt gates, which kicks PB through the
       legs and must be slewed by IB alone.
     - high
     - The follower legs are cascoded on PC, and a 3 um by 3 um cap_cmim
       from CLK to each shunt gate feeds the step forward.
     - The settling bench prints the excursions of PB and of X after every
       edge. At ff_rwcs, -20 C PB moves 0.56 to 0.65 mV and X 105 to 136 mV,
       and the single edges take 5.69 to 6.09 ns against 2.5 ns
       (``signoff run signoff/gmr_amp.toml`` at commit 79cbb48). The step is
       kept off PB, but the turn-on is not inside its budget.
   * - C3
     - A continuous quarter-scale replica breaks the current budget, and its
       offset exceeds the trim range.
     - high
     - The replica runs one phase in eight, and the trim is widened with it.
     - Not part of the first attempt, which keeps the open-loop bias. The
       supply, trim and drift benches of an attempt with a replica cover it.
   * - C4
     - The squarer-on condition was stated at tt, 27 C, but VOV0 is smallest
       at ff_rwcs, -20 C.
     - medium
     - The condition is held at ff_rwcs, -20 C, and the study prints VOV0 at
       both ends.
     - ``doc/sizing.rst`` section 1 gives 156.7 mV at ff_rwcs, -20 C against
       347.6 mV at ss_rbcs, 100 C for its pick (``make sizing`` at commit
       b853b4a). On the schematic VOV0 is 136 mV at ff_rwcs, -20 C, 1.08 V
       and 264 mV at ss_rbcs, 100 C, 1.08 V (headroom runs), and the
       linearity bench gives 0.04 to 0.12 % at ff_rwcs, -20 C
       (``signoff run signoff/gmr_amp.toml`` at commit e576087).
   * - C5
     - The plan counted the sizing study as one of the three attempts.
     - medium
     - Three attempts on the schematic, recorded one section each.
     - ``doc/attempts.rst`` section 1 records the first attempt with every
       measured row's worst figure and its point.
