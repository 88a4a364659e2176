==========================
gmr_amp: attempt record
==========================

The sizing study found no sizes of gmr_amp that meet every row of the
specification (``doc/sizing.rst``), so the block is built in three recorded
attempts on the schematic, each chosen against the largest miss left by the
one before (architecture plan, sections 3.0 and 8). Each section below gives
one attempt's circuit and sizes, every row's worst figure with its point and
the run that made it, what limits each unmet row, and what the next attempt
must change.

1. First attempt: the gated squarer with the open-loop bias
===========================================================

1.1 Circuit
-----------

The schematic is ``blocks/gmr_amp/gmr_amp.sch``. The transconductor is the
class-AB squarer of two flipped voltage followers (architecture plan, section
3.1). Each input drives a follower MF whose source X is held by a shunt
device MS, and the squarer devices MA and MB cross the sides, with MA's gate on
INP and its source on XN. Each squarer drain (DN, DP) reaches its rppd load
RL to VDD through an NMOS drain switch MW that closes while CLK is high, so
the squarer draws no current while CLK is low and the outputs rest at VDD.

Each drain switch has a bootstrapped gate (SWN, SWP). While CLK is low, a
16 um by 16 um cap_cmim is charged to VDD and the switch gate is pulled to VSS
through a two-device stack whose upper gate sits at VDD. While CLK is high,
the capacitor's bottom plate is connected to the squarer drain and its top
plate to the switch gate, so the gate rides about one VDD above the switch's
source. The PMOS devices on the top plate have their wells on that plate.

The follower current comes from PMOS legs on the bias line PB: a base leg of
32 units and trim legs of 1, 2, 4 and 8 units, switched by TRIM0 to TRIM3
through inverters, over one PMOS cascode a side on PC. A level shift of four
rppd units runs from the follower drain F to the shunt gate G, with a sink
of two core-diode units. A 3 um by 3 um cap_cmim from CLK to each shunt gate
feeds the gate step at turn-on forward (design review C2).

The bias is the constant-gm beta multiplier of section 3.2 with RB of 12 rppd
units, self-cascoded NMOS devices (upper device 8 times wider), a PMOS
mirror of 10 units a branch, and a start-up branch of three devices. PC is set
by a PMOS diode of six units at four times the unit's length, fed by a copy
of the core's diode.

1.2 Sizes
---------

``make sizing`` (``doc/sizing.rst``, run at commit b853b4a) picks a
candidate without the core's self-cascode and with an 8-unit level shift. In
the study itself that candidate's follower source and its cascode fail their
headroom, and it drifts by +34.85 % at ff_rwcs, -20 C, 1.32 V
(``doc/sizing.rst``, section 1), and its trim search runs to code 0 at
ff_rwcs (section 3 there). It was not drawn. The search calibrates every
candidate for VOV0 = 0.20 V at ff_rwcs, -20 C (design review C4), which
raises the overdrive at ss_rbcs, 100 C past the room that 1.08 V leaves, and
its self-cascoded candidates then drift by -50 to +60 % (``doc/sizing.rst``,
section 3).

The schematic therefore keeps the self-cascoded core and the 4-unit shift of
the study's third candidate before the gated conditions were added (L 1 um,
core L 1 um, K 4, VOV0 0.2 V, MS/MA 1, self-cascode x8, shift 4 units, from
``make sizing`` at commit 4780d0e), whose calibration set VOV0 = 0.20 V at
tt, 27 C. Its squarer, follower and shunt devices are 1.17 times wider. The
trim search keeps code 6 or 7 at every corner (section 1.3). The schematic
gives up the squarer-on condition (section 1.6) to keep headroom at the hot
end. The study is held to this schematic in section 1.5 (architecture plan,
section 5.1).

The sizes are listed below. Widths and lengths are in um, and every MOS
device is an lv device with fingers of 5 um or less.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Part
     - Size
   * - MA, MB (squarer)
     - W 43.56, L 1, 9 fingers
   * - MF (follower)
     - W 10.89, L 1, 3 fingers
   * - MS (shunt)
     - W 43.56, L 0.13, 9 fingers
   * - MW (drain switch)
     - W 20, L 0.13, 4 fingers
   * - Bootstrap capacitor
     - cap_cmim 16 by 16 um
   * - RL
     - 2 rppd units of W 2, L 4 in series
   * - M1, M2 (core)
     - W 1.578, L 1 under W 12.62, L 1; M2 is 4 of these
   * - RB
     - 12 rppd units in series
   * - PMOS mirror unit
     - W 2, L 1, 10 units a core branch
   * - Trim legs
     - base 32 units, legs 1, 2, 4 and 8 units, switches W 4, L 0.13 a unit
   * - Leg cascode
     - W 4, L 0.5, 12 devices a side
   * - PC diode
     - W 2, L 4, 6 devices
   * - Level shift
     - 4 rppd units, sink of 2 core-diode units
   * - Feed-forward capacitor
     - cap_cmim 3 by 3 um a side
   * - VCM
     - 0.717 V, from ``make sizing`` at commit 4780d0e

1.3 Figures on the schematic
----------------------------

Every figure below is from ``signoff run signoff/gmr_amp.toml`` at commit
e576087, which holds each row on the schematic at the five corners and at
every temperature and supply of the row, and the offset row over 40 seeded
mismatch samples at tt. The schematic is that of commit 2d665df. The trim
search kept code 6 at tt, ff and ff_rwcs and code 7 at ss and ss_rbcs. Model
tracking waits for the Verilog-A model.

.. list-table::
   :header-rows: 1
   :widths: 20 18 18 30 14

   * - Row
     - Limit
     - Worst figure
     - Point
     - State
   * - gain_after_trim
     - 3.8 to 4.2 V/V
     - 3.963 V/V
     - tt, 27 C, 1.2 V (greatest 4.015 at ss)
     - met
   * - gain_drift
     - -4 to +4 %
     - -11.43 %
     - ff_rwcs, 100 C, 1.08 V (greatest +8.72 % at ff_rwcs, -20 C, 1.32 V)
     - missed at 24 of 75 points
   * - linearity
     - 0.4 %
     - 0.833 %
     - ff, 100 C, 1.08 V (least 0.024 % at ss, 27 C, 1.08 V)
     - missed at 2 of 30 points
   * - supply_current
     - 600 uA
     - 745.9 uA
     - ss_rbcs, 100 C, 1.32 V (least 334.2 uA at ss, -20 C, 1.08 V)
     - missed at 5 of 30 points
   * - settling
     - 2.5 ns
     - 8.42 ns
     - ff_rwcs, 100 C, 1.32 V, single edge (least 4.27 ns at ss_rbcs, 27 C, 1.32 V)
     - missed at every point and edge
   * - offset
     - -10 to +10 mV
     - -4.79 mV (mean - 3 sigma)
     - tt, 27 C, 1.2 V, 40 samples (mean + 3 sigma +4.56 mV)
     - met
   * - startup
     - 1000 ns
     - 204 ns
     - ss, -20 C, 1.32 V
     - met at every point
   * - gain_drift_wide (stretch)
     - -3 to +3 %
     - -14.85 %
     - ff_rwcs, 125 C, 1.08 V
     - missed at 59 of 105 points

The drift splits into a supply term and a temperature term, given below at
tt and at ff_rwcs from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - 27 C, 1.08 V
     - 27 C, 1.32 V
     - -20 C, 1.2 V
     - 100 C, 1.2 V
     - 100 C, 1.08 V
   * - tt
     - -3.7 %
     - +3.2 %
     - +2.4 %
     - -3.2 %
     - -7.3 %
   * - ff_rwcs
     - -4.2 %
     - +3.6 %
     - +4.8 %
     - -6.8 %
     - -11.4 %

The drain switch's drop at +100 mV, printed by the linearity bench of the
same run, is 33.5 mV at most (ss_rbcs, 100 C, 1.08 V) and 21.5 mV at ss,
-20 C, 1.08 V, the point of design review C1.

1.4 Settling, offset and start-up
---------------------------------

The settling bench measures two single edges after 50 ns of CLK low, at +100
and -100 mV, and the ten edges of a 100 MHz burst with the input alternating.
The single edges settle in 4.27 to 8.42 ns. No edge of the burst enters the
0.4 % band of the single edges' settled values before CLK falls, so each
reads 4.99 ns, the whole CLK-high phase. In a 100 MHz clock the output
therefore starts each phase from rest and ends it before it has settled.

A single pole of RL x CL would settle to 0.4 % in ln(250) = 5.52 time
constants. The study's operating point of the drawn sizes at tt, 27 C, 1.2 V
gives RL = 1104 ohm and 8.9 fF at each output besides the 200 fF load, so
the output pole alone settles in 1.27 ns. The single edges at the same point
take 5.10 and 5.13 ns, four times as long (``tests/test_gmr_amp_study.py``,
which holds the settling to no less than the pole and lists the factor as a
miss), so the output pole is not what limits settling. At each edge X moves
by 100 to 150 mV against its value at the end of the phase, while PB moves
by 0.56 to 0.65 mV at ff_rwcs, -20 C and by 4.56 mV at most (ff, 100 C,
1.32 V). The cascoded legs keep the step off PB (design review C2), but the
follower loop must return X after the squarer takes up its current, and its
recovery is read here as the slow part of the edge. That reading rests on
the excursions, not on a run that separates the loop's pole.

The offset over 40 samples has a mean of -0.11 mV and a sigma of 1.56 mV, so
its 3-sigma band is -4.79 to +4.56 mV. The study's Pelgrom sum for the drawn
sizes is 1.94 mV (squarer pair 0.84, follower pair 1.68, legs 0.34 and loads
0.31 mV), which ``tests/test_gmr_amp_offset.py`` holds within a factor of 2
of the sigma of 12 seeded samples. The trim codes of the 40 samples are 5 to
7.

The core starts in every run of the start-up bench, within 204 ns of the end
of the ramp, and the current it settles to agrees with IB of the running
point within 0.52 %. IB runs from 25.6 uA (ss, -20 C, 1.08 V) to 70.7 uA
(ff, 100 C, 1.32 V), 0.65 to 1.79 times its 39.5 uA at tt, 27 C, 1.2 V.
``tests/test_gmr_amp_startup.py`` removes the start-up device from a copy of
the netlist, and the bench then fails, because the ramp leaves the core off
while the operating point finds it running.

1.5 The study held to the schematic
-----------------------------------

``tests/test_gmr_amp_study.py`` runs the study's circuit (``gmcells.sizing``)
and the schematic at the drawn sizes, at tt, 1.2 V, code 8, at -20, 27 and
100 C, and compares the gain at 27 C and the changes from -20 to 100 C given
below. The figures are from that test at commit e576087. gm is taken at the
27 C current by the square law.

.. list-table::
   :header-rows: 1

   * - Figure
     - Study
     - Schematic
     - Agreement
   * - Gain at 27 C, code 8
     - 4.579 V/V
     - 4.167 V/V
     - 9.9 %, against the limit of 10 %
   * - gm at constant current
     - -25.9 %
     - -25.4 %
     - 1.7 %
   * - RL
     - +1.31 %
     - +1.32 %
     - 0.5 %
   * - Bias current IB
     - +75.5 %
     - +89.6 %
     - 16 %, missed
   * - Gain, trim held
     - -6.89 %
     - -5.61 %
     - 1.28 points against the 2.45 allowed (10 % of the uncompensated -24.5 %)

The study's bias current rises less over temperature than the schematic's.
Its legs have a cascode a unit and an ideal gate drive for the switches, and
the schematic shares one cascode a side and drives the switches from the
bootstrap, so the legs' output resistance and the follower drain differ. The
case is kept as a listed miss in the test and on ``signoff/pending``.

1.6 Headroom
------------

The headroom bench prints VDS - VDSsat of the signal path at +100 mV, after
the trim search, and the squarer's overdrive VOV0 = 2 ID / gm at 0 mV. The
table gives the devices with the least margin. The follower source and its
cascode are those of the falling side, whose shunt gate sits highest. Each
row is one run of ``signoff sim signoff/gmr_amp.toml headroom --schematic``
at commit e576087, whose schematic is that of commit 2d665df, at the corner,
temperature and supply named.

.. list-table::
   :header-rows: 1

   * - Point
     - Squarer, loaded side
     - Shunt, loaded side
     - Follower, rising side
     - Follower source
     - Its cascode
     - VOV0
   * - tt, 27 C, 1.2 V
     - 240 mV
     - 97 mV
     - 18 mV
     - 49 mV
     - 173 mV
     - 182 mV
   * - ff_rwcs, -20 C, 1.08 V
     - 131 mV
     - 162 mV
     - -68 mV
     - 27 mV
     - 213 mV
     - 136 mV
   * - ss, -20 C, 1.08 V
     - 217 mV
     - 91 mV
     - 120 mV
     - 24 mV
     - 103 mV
     - 139 mV
   * - ff, 100 C, 1.08 V
     - -8 mV
     - 74 mV
     - -73 mV
     - 49 mV
     - -22 mV
     - 262 mV
   * - ff_rwcs, 100 C, 1.08 V
     - 2 mV
     - 114 mV
     - -114 mV
     - 54 mV
     - 53 mV
     - 235 mV
   * - ss_rbcs, 100 C, 1.08 V
     - 76 mV
     - 5 mV
     - 118 mV
     - -4 mV
     - -104 mV
     - 264 mV
   * - ss_rbcs, 100 C, 1.32 V
     - 269 mV
     - -11 mV
     - 141 mV
     - 78 mV
     - 34 mV
     - 278 mV

VOV0 is 136 mV at ff_rwcs, -20 C and 264 to 278 mV at ss_rbcs, 100 C, so the
squarer-on condition of 0.20 V at the cold end (design review C4) fails, and
raising it would double the overdrive at the hot end, where the squarer and
the rising-side follower already have no room at 1.08 V.

1.7 What limits the unmet rows
------------------------------

Drift. The supply term alone is -3.7 to -4.2 % at 1.08 V and +3.1 to +3.6 %
at 1.32 V, which uses the whole budget at 27 C. The core's drain on RB and
the PMOS mirror pass VDD into IB through their output resistance in spite of
the self-cascodes (design review B5). The temperature term adds +1.9 to
+4.8 % at -20 C and -2.9 to -6.8 % at 100 C at 1.2 V, the residue of the
open-loop cancellation of gm x RL (B1). At 100 C and 1.08 V the rising-side
follower and the falling side's leg cascode leave saturation, and the gain
falls further.

Linearity. The row is missed only at the fast corners at 100 C and 1.08 V
(0.833 % at ff and 0.563 % at ff_rwcs), where the rising-side follower is 73
to 114 mV out of saturation and the squarer has no margin, so the follower
loop no longer holds X. VOV0 is below 0.20 V at the cold end, but the row is
met there, with 0.04 to 0.12 % at ff_rwcs, -20 C.

Supply current. The constant-gm bias raises the current at hot and low sheet
resistance (design review R2), to 745.9 uA at ss_rbcs, 100 C, 1.32 V, with
the squarer gated half of each period.

Settling. The single edges take 4.27 to 8.42 ns, against 1.27 ns for the
output pole alone at tt, 27 C, and the slow part follows X's return after each edge
(section 1.4). The worst points are at 100 C, where the follower and its
legs have the least headroom (section 1.6).

1.8 The next attempt
--------------------

Against its limit, settling is the largest miss (3.4 times its limit), then
drift (2.9 times), linearity (2.1 times) and supply current (1.24 times).
Offset and start-up are met. Settling comes from the follower loop that the
squarer's turn-on disturbs, and drift and linearity from the column from VDD
to ground at 1.08 V and 100 C and from the open-loop bias, which a different
bias of the squarer cannot remove (architecture plan, section 3.0). The
second attempt is therefore the complementary stage of section 3.9, as
planned. It has no follower loop, its gain is locked by a replica loop, and
in simulation with ideal loops it gave 0.135 % of linearity and 84 to 162 uA
of core current. Its settling of 2.41 ns with ideal phases leaves the least
margin of its rows (design review D3), so it must show its settling through
the block's own phase generator first, together with its supply current with
the VR driver counted (D5).

1.9 Bench times
---------------

One run of each bench at tt, 27 C, 1.2 V on the schematic, timed with
``signoff sim signoff/gmr_amp.toml BENCH --schematic --corner tt --at temp=27
--at vdd=1.2 --samples 0`` at commit e576087, one bench after another on an
otherwise idle machine of 8 cores, took the times below. With
``--samples 0`` the offset bench runs once. CI prints the same times in its
log.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time
   * - trim
     - 13.1 s
   * - drift
     - 13.2 s
   * - linearity
     - 15.5 s
   * - supply
     - 18.4 s
   * - settling
     - 19.4 s
   * - offset
     - 14.0 s
   * - startup
     - 6.0 s

The whole ``signoff run signoff/gmr_amp.toml`` of 270 runs took 523 s on
the same machine at commit e576087, and 491 s at commit 60fd41d, before the
staircase's first level was lengthened.
