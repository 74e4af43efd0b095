Design review
=============

The plan of the amplifier was reviewed before any design work, by reading
it against the specification and working concrete cases by hand. A second
reading of the plan added cases 9 and 10. The table keeps each finding, its
fix and the testbench or run that now covers it. Cases 11 to 19 come from a
review of release 0.1 as built, with its own testbenches run at corners and
output levels that CI did not cover, and they are in the second table. Runs
are named by command. "CI" is ``signoff run signoff/bitshuntamp.toml``, and
"crossings" is ``make crossings``, which runs every testbench through
``signoff sim tools/crossings.toml`` outside CI. The figures of the first
two tables come from the schematic. Those of cases 1 to 10 are of the
release 0.1 circuit, and the section on release 0.2 gives later ones. The
review of release 0.3 has a section of its own at the end, whose rows keep
that review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff_3v6_125 with the inputs at -0.1 V, T1 in moderate inversion
       needs its drain below about 0.28 V while the sinks as first planned
       needed 0.37 V, so one of them leaves saturation and Gm1 falls below
       Gm2 (2.3 % gain error at the fast MOS, slow rppd crossing).
     - serious
     - Headroom rebuilt from each device's inversion level. T1 at IC about 3,
       1 kOhm per pair, sinks at low inversion with a small degeneration
       drop, XA and XB set by a replica. The replica is now a triode
       self-cascode (see the failure notes), so XA tracks the sinks and not
       the rppd corner.
     - headroom testbench in CI (t1_margin and sink_margin rows, at least
       30 mV), gain_error and function at ff_3v6_125, and the crossings
       ff_rwcs_3v6_125, ss_3v0_125, ff_3v0_125 and ss_rbcs_3v0_m40.
   * - 2
     - REF at 0 V and OUT at 50 mV put the class-A driver in triode, where
       the loop gain falls about 35 dB and the incremental gain drops to
       about 42. An overdriven swing test reads the clamped output and
       passes.
     - serious
     - The swing testbench reports vlin_mv, the lowest OUT with incremental
       gain within 2 % of 50, and the gain sweep is +-10 mV so that OUT stays
       between 0.5 and 1.5 V.
     - swing testbench (vol row, vlin stretch row) and the gain testbench in
       CI.
   * - 3
     - With VDD at 3.6 V, REF at 0 V and OUT at 3.3 V, the load and divider
       need 66 uA from a 60 uA PMOS load, so OUT stops near 3.0 V and the
       driver starves at the top of the range.
     - serious
     - Output-stage load at 110 uA. The loop testbench takes the worst phase
       margin of OUT at 0.25 V, at REF and at VDD - 0.3 V, and the swing
       testbench measures VOH with REF at 0 V.
     - loop testbench (phase_margin row) and swing testbench (voh_drop row)
       in CI. At gain 20 the loop_g20 and swing_g20 testbenches
       (phase_margin_g20 and voh_drop_g20 rows) cover the same levels.
   * - 4
     - gm_core had no VSS port, so the rppd bodies and substrate ties of the
       drawn core had no net for LVS.
     - minor
     - VSS is a port of gm_core.
     - LVS of the drawn core, not built yet.
   * - 5
     - The planned swing input asked for an OUT of 3.0 V, which is not beyond
       VDD - 0.3 V, so a clipping stage could not be told from a good one.
     - minor
     - 100 mV of overdrive, REF at 0 V for VOH and 1.5 V for VOL.
     - swing testbench in CI.
   * - 6
     - The sinks' flicker noise tracks their offset share. A 0.45 mV share
       alone took the whole flicker allowance.
     - minor
     - Sinks of about 6000 um2 each, holding their share near 0.3 mV.
     - noise row at ff_3v6_125 in CI. The per-block noise of the model is not
       built yet.
   * - 7
     - A 2 um wide, 1 kOhm rppd unit has a sigma near 0.43 %, and the worst of
       30 samples of gain error then reaches about 2 %.
     - minor
     - Every ratio-setting rppd is 4 um wide or wider.
     - gain_error, 30 samples at three corners, in CI.
   * - 8
     - With T2's FBP drain on the mirror's output side the loop is positive
       and latches.
     - minor
     - XA (output side) takes T1's INP and T2's REF drains. XB (diode side)
       takes T1's INN and T2's FBP drains.
     - function_tt in CI.
   * - 9
     - The gain was measured at one common mode and one REF. The tails are
       single PMOS devices, so with the inputs at 1.5 V and REF at 0 V, or
       the inputs at -0.1 V and REF at 1.5 V, the two tails see different
       voltages and Gm1/Gm2 moves away from one.
     - serious
     - The gain testbench sweeps all three cases and error_pct is the worst.
       Each case is also a row of its own. Long tails (L = 4 um) keep the
       difference small.
     - gain_error_cm_low, gain_error_cm_high and gain_error_ref_high rows,
       30 samples at three corners, in CI.
   * - 10
     - The start-up figure measures settling to OUT's own final value, so an
       amplifier stuck at a rail settles in no time and passes.
     - serious
     - The start-up measurement fails, with no settle_us, unless the final OUT
       is within 50 mV of REF + 0.5 V, and prints that error as a row.
     - startup and startup_state rows in CI. The measurement's test
       ``test_startup_stuck_at_rail_fails`` feeds it a record stuck at 3.3 V.

Runs for the serious findings of the plan
-----------------------------------------

These runs were made on the release 0.1 circuit.

Finding 1, headroom testbench at the lowest gate voltage (INN at -0.11 V).
The gain error is the worst of 30 samples and all three input cases.

.. list-table::
   :header-rows: 1

   * - Corner
     - t1_margin_mv
     - sink_margin_mv
     - function gain
     - worst gain error (%)
   * - tt (CI)
     - 280.8
     - 54.6
     - 49.94
     - 0.60
   * - ss_3v0_m40 (CI)
     - 437.7
     - 52.3
     - 49.96
     - 0.56
   * - ff_3v6_125 (CI)
     - 46.4
     - 62.8
     - 49.65
     - 1.17
   * - ff_rwcs_3v6_125 (crossings)
     - 49.6
     - 48.5
     - 49.67
     - 1.13
   * - ss_3v0_125 (crossings)
     - 145.7
     - 58.4
     - 49.89
     - 0.68
   * - ff_3v0_125 (crossings)
     - 50.0
     - 62.5
     - 49.67
     - 1.12
   * - ss_rbcs_3v0_m40 (crossings)
     - 434.2
     - 66.6
     - 49.96
     - 0.55

Finding 2, swing and gain testbenches in CI. vol_mv was 4.6, 3.8 and 5.9 at
tt, ss_3v0_m40 and ff_3v6_125, inside its 50 mV row. vlin_mv was 59.4, 62.1
and 82.8, so the stretch row of 50 mV is missed at every corner. Below about
60 mV the driver is in triode and the incremental gain drops more than 2 %
below 50. The gain sweep keeps OUT between 0.5 and 1.5 V, where it is not in
triode.

Finding 3, loop testbench in CI, phase margin at the three output levels
(degrees), and the swing testbench's VDD - VOH with REF at 0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - OUT 0.25 V
     - OUT at REF
     - OUT at VDD - 0.3 V
     - voh_drop_mv
   * - tt
     - 85.4
     - 85.0
     - 84.0
     - 73.9
   * - ss_3v0_m40
     - 85.7
     - 85.4
     - 84.7
     - 55.0
   * - ff_3v6_125
     - 85.2
     - 84.7
     - 83.1
     - 103.3

Cases 9 and 10, gain testbench in CI, worst of 30 samples in percent. At
tt the three cases gave 0.60 (inputs at -0.1 V, REF 1.0 V), 0.48 (inputs at
1.5 V, REF 0 V) and 0.57 (inputs at -0.1 V, REF 1.5 V). At ff_3v6_125 they
gave 1.17, 0.37 and 1.16, and at ss_3v0_m40 0.56, 0.56 and 0.50. The case
with the tails furthest apart is not the worst here, because the 4 um tails
move little with their voltage. The start-up testbench ended 11.9, 8.8 and
24.8 mV from REF + 0.5 V at tt, ss_3v0_m40 and ff_3v6_125 and settled before
the end of the supply ramp at every corner.

Review of release 0.1 on the schematic
--------------------------------------

"Before" figures are from the release 0.1 circuit, "after" figures from
``signoff run signoff/bitshuntamp.toml`` on the current one, at the four
corners tt, ss_3v0_m40, ss_3v0_125 and ff_3v6_125, with 30 samples where a
row names samples.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Noise at 10 kHz was 30.1 nV/rtHz at ss_3v0_125 and 28.5 at
       ff_3v6_125, against 30. The sinks with their 500 Ohm resistors made
       about half the power at the hot corners, T1/T2 a third.
     - serious
     - Core and sink currents doubled (240 uA tails, 270 uA sinks), every
       degeneration resistor halved, T1/T2 at 2400u/6u. The trials are in
       the failure notes.
     - noise row at four corners in CI: 20.7 nV/rtHz at ss_3v0_125, 19.5
       at ff_3v6_125. The drawn core must stay under 24.
   * - 12
     - Noise at 100 Hz (stretch) was 199 nV/rtHz at ss_3v0_125, nearly all
       flicker of T1/T2 (two thirds) and the sinks (a quarter).
     - minor
     - T1/T2 gate area 14400 um2 each (18x), sinks 24192 um2 each (4x),
       mirror top devices 1440 um2 each (4x).
     - noise_100hz stretch row in CI: 75.4 nV/rtHz at ss_3v0_125, met.
   * - 13
     - With REF at 1.0 V and OUT at 61 mV the bandwidth was 71 kHz (tt), and
       92 kHz at 86 mV (ff_3v6_125). The ac testbench measured only at
       1.0 V and the loop testbench no lower than 0.25 V.
     - serious
     - A 2560u driver near weak inversion behind an NMOS follower. The ac
       and loop testbenches servo OUT to 50 and 100 mV as well, and fail if
       OUT is more than 3 mV off.
     - bandwidth, phase_margin and vlin rows in CI: 235 kHz (OUT 50 mV,
       ss_3v0_125), 68.0 deg (OUT at VDD - 0.3 V, ff_3v6_125), vlin
       28.5 mV (ff_3v6_125).
   * - 14
     - XMN2 and XMN3 sat 7 to 15 mV inside triode at every corner, and the
       output stage ran at 105 uA instead of 110 uA.
     - minor
     - Their cascodes at 8x the VBNC diode width.
     - bias_margin row in CI: 52.2 mV at ss_3v0_m40.
   * - 15
     - CMRR was measured at typical only. At ff_3v6_125 it was 80.7 dB worst
       of 30 samples, under the 85 dB stretch row, because T1 nears triode
       between -0.1 and 0.1 V.
     - minor
     - cmrr_corners (70 dB) and cmrr_85_corners (85 dB, stretch) rows with
       30 samples at four corners. T1 at L = 6 um keeps more margin at the
       same drain voltage.
     - cmrr_corners in CI: 92.9 dB at ff_3v6_125, sample 3. The stretch
       row is met at every corner.
   * - 16
     - Nothing told a user how far below -0.1 V the inputs may go. At
       ff_3v6_125 the gain was already 2.1 % low at -0.15 V.
     - minor
     - The cmdepth testbench sweeps the common mode down from 0 V and prints
       the depth at which the gain leaves 50 +- 2 %.
     - cm_depth stretch row (150 mV) in CI: 164.0 mV at ff_3v6_125, 147.8
       before.
   * - 17
     - The gain error at ff_3v6_125 was 0.75 % on average over 30 samples,
       against 0.2 % at tt.
     - minor
     - ``make xa-sweep`` moves XA and XB with a current into VBNC. With the
       release 0.1 core the error fell from 0.70 % at XA = 277 mV (T1
       margin 67 mV at -0.1 V) to 0.38 % at 205 mV and rose to 2.75 % at
       337 mV, so its cause is T1's drain close to its saturation voltage
       while T2's is far from it. The L = 6 um T1 gives 0.22 % at the same
       XA.
     - gain_error rows in CI: mean 0.27 % and worst 0.55 % at ff_3v6_125.
   * - 18
     - The loop testbench's top level took INN to -0.13 V and the gain
       testbench's cm_high case took INP to 1.515 V, outside the input pins'
       range.
     - minor
     - The input pin range is -0.11 to 1.5 V. Each loop and ac level puts
       the lower input at -0.1 V, and cm_high sits at 1.485 V.
     - loop, ac and gain testbenches in CI. The start-up ramp briefly pulls
       INN to -0.116 V through the 1 kOhm source. The gain-20 gain testbench
       needs +-25 mV for the same output span and centres each case so that
       both pins stay inside -0.11 to 1.5 V at every point.
   * - 19
     - ``make crossings`` ran only the headroom, function and gain
       testbenches, so the noise miss at slow, hot MOS went unseen.
     - serious
     - It runs every testbench once at each crossing. ss_3v0_125 is a
       locked corner now.
     - ``make crossings``, in the table below.

Crossings of release 0.2
------------------------

``make crossings`` on the release 0.2 circuit, one run of every testbench
without mismatch, with the core from its schematic. Release 0.3 added the
gain-20 Miller capacitors and a second cascode on the mirror's diode side,
and has not been through ``make crossings`` as a whole. Eight testbenches
(headroom, psrr, swing, loop, ac, function, cmdepth and startup) were run at
the three crossings on the schematic after the cascode, before the gain-20
capacitors were merged, and missed no row. No binding or stretch row is missed at a crossing. With
the release 0.1 circuit the same run missed noise_100hz (186 nV/rtHz at
ff_rwcs_3v6_125) and vlin (81.2 mV), and printed 29.0 nV/rtHz at 10 kHz and
a CMRR of 83.8 dB there.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_rwcs_3v6_125
     - ff_3v0_125
     - ss_rbcs_3v0_m40
   * - function gain
     - 49.90
     - 49.91
     - 50.00
   * - gain error, worst case (%)
     - 0.19
     - 0.18
     - 0.11
   * - offset (mV)
     - 0.25
     - 0.12
     - 0.04
   * - CMRR (dB)
     - 96.0
     - 99.2
     - 128.3
   * - noise at 10 kHz / 100 Hz (nV/rtHz)
     - 20.0 / 70.3
     - 19.6 / 70.8
     - 13.5 / 54.3
   * - bandwidth, OUT 50 mV / 100 mV / 1.0 V (kHz)
     - 250 / 421 / 496
     - 336 / 582 / 695
     - 663 / 861 / 909
   * - worst phase margin (deg)
     - 72.1
     - 69.2
     - 68.6
   * - supply current (mA)
     - 0.728
     - 0.722
     - 0.711
   * - start-up settling (us) / final error (mV)
     - 9.6 / 14.4
     - 7.8 / 7.3
     - 11.4 / 1.9
   * - T1 / sink / bias-leg margin (mV)
     - 56.3 / 58.8 / 82.2
     - 56.6 / 72.7 / 78.3
     - 443.5 / 79.1 / 52.8
   * - VOL / VDD - VOH / vlin (mV)
     - 0.24 / 88.5 / 27.4
     - 0.32 / 78.9 / 24.3
     - 0.22 / 61.6 / 18.3
   * - common-mode depth (mV)
     - 166.8
     - 166.3
     - 547.1

Crossings of release 0.4
------------------------

``make crossings`` on commit 25f1736, one run of every testbench without
mismatch at each crossing, with the core from its extraction. Every binding
row is met. The step testbench's overshoot of 0.29 mV at ff_rwcs_3v6_125 was
refused as a figure without its unit's prefix, and the bench now lists it as
printed. Before the gain-20 Miller capacitance went from 18 to 19.5 pF, the
same run missed step_overshoot at ss_rbcs_3v0_m40 (52.3 mV).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_rwcs_3v6_125
     - ff_3v0_125
     - ss_rbcs_3v0_m40
   * - function gain, gain 50 / 20
     - 49.91 / 19.97
     - 49.92 / 19.97
     - 50.00 / 20.00
   * - gain error, worst case, gain 50 / 20 (%)
     - 0.18 / 0.16
     - 0.17 / 0.15
     - 0.11 / 0.12
   * - CMRR over the range / DC slope at -0.1 V / 1 kHz at -0.1 V (dB)
     - 141.8 / 115.4 / 108.2
     - 134.7 / 108.8 / 101.5
     - 145.9 / 145.5 / 140.5
   * - noise at 10 kHz, gain 50 / 20, and at 100 Hz (nV/rtHz)
     - 19.9 / 21.6 / 70.2
     - 19.5 / 20.9 / 70.8
     - 13.4 / 14.5 / 54.2
   * - bandwidth, gain 50 / 20 (kHz)
     - 249 / 199
     - 334 / 267
     - 664 / 539
   * - worst phase margin, gain 50 / 20 (deg)
     - 71.8 / 69.8
     - 68.8 / 67.1
     - 68.1 / 66.7
   * - supply current (mA)
     - 0.748
     - 0.742
     - 0.730
   * - start-up settling (us) / final error (mV)
     - 9.6 / 0.9
     - 7.8 / 0.7
     - 11.4 / 0.1
   * - T1 / sink / bias-leg margin (mV)
     - 66.3 / 58.9 / 82.2
     - 63.4 / 72.7 / 78.3
     - 445.9 / 79.1 / 52.8
   * - VOL / VDD - VOH / vlin (mV)
     - 14.1 / 132.0 / 40.2
     - 15.3 / 109.6 / 30.5
     - 15.9 / 77.6 / 30.2
   * - common-mode depth (mV)
     - 172.0
     - 169.8
     - 548.4
   * - PSRR at DC / 1 kHz (dB)
     - 106.1 / 101.2
     - 106.8 / 106.4
     - 112.7 / 107.5
   * - step from a rail: delay (us) / overshoot (mV)
     - 0.234 / 0.29
     - 0.202 / 13.9
     - 0.134 / 35.6
   * - gain switch: settling (us) / excursion (mV)
     - 2.26 / 6.1
     - 1.38 / 12.0
     - 1.33 / 22.4
   * - model against transistors, noise at 10 kHz (%)
     - 0.16
     - 0.17
     - 0.11

Review of release 0.3
---------------------

Release 0.3 was reviewed as built, with single testbenches run on clones of
it, for the circuit, for the drawn core and the cost of its simulation, and
for the model with the datasheet. The same review also read the plan for the
work after release 0.3 against the built circuit, with short schematic runs,
and added cases 28 to 31. The rows keep that review's numbers, so 19 here is
not the 19 above. "Before" figures are of the release 0.3 circuit. "After"
figures come from ``bash .ci/run`` in a fresh clone of commit c20a6d0 (CI
below: extracted core, the four locked corners, 30 samples where a row
names samples), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - REF at 0 V and -1 mV at the input hold OUT at its floor while Y rails
       to VDD and the driver's gate climbs to about 2 V. A step back into
       the range started 0.9 to 1.2 us late and overshot by up to 0.66 V
       at gain 20. The top rail had the mirror-image fault.
     - serious
     - Y is clamped on both sides. A comparator for each side compares Y
       with a replica chain (a follower copy on a driver copy) and drives an
       NMOS clamp from rail to rail, so the clamps carry nothing inside the
       range and the whole mirror current at a rail. The gain-20 Miller
       capacitance is 19.5 pF. The attempts are in the failure notes.
     - step testbench, rows step_delay (0.3 us) and step_overshoot (50 mV),
       from either rail at both gains. Before, on the schematic: 1.165 us
       and 681 mV (ff_3v6_125). CI: 0.233 us (ss_3v0_125) and 14.3 mV
       (ff_3v6_125). The fault clamps_removed is caught by step_delay
       (1.240 us). The vol, vlin and loop rows hold with the clamps idle:
       VOL 15.8 mV, vlin 30.3 mV, phase margin 67.7 deg.
   * - 20
     - G20 raised with REF at 0 V and OUT at 0.1 V: OUT spiked 923 mV past
       its new level (ss_3v0_m40), because the parked gain-20 capacitors
       waited at OUT while Y sat 1.35 V higher.
     - serious
     - The bank waits at YP, a replica of Y's level, through the
       transmission gate that held it on OUT.
     - switch testbench, raised and lowered at OUT 0.1 V and VDD - 0.3 V
       with REF at 0 V and at the proof's sine, rows switch_excursion
       (50 mV) and switch_settle (4.3 us). Before (extracted,
       ss_3v0_m40): 924 mV. CI: 18.2 mV (ss_3v0_m40) and 2.32 us
       (ff_3v6_125).
   * - 21
     - The CMRR row divides 1.6 V by the output's whole change, which hides
       the slope near -0.1 V where T1 nears triode: 80.5 to 97.6 dB at
       10 kHz in six samples at ff_3v6_125.
     - minor
     - Rows on the end-point slope over 50 mV at each end of the range and
       on the AC CMRR at 1 and 10 kHz at -0.1 V, 30 samples at every corner.
       VBD now holds DB near Y's level, which removed most of the
       systematic imbalance between XA and XB but not the random one that
       sets the worst samples. Wider cascodes are left for the drawing of
       the summing stage (failure notes).
     - cmrr testbench. CI: 81.1 dB at the low end, 107.5 dB at the high
       end, 73.8 dB at 1 and at 10 kHz (all at least 70 dB, worst at
       ff_3v6_125, sample 22, but the high end at ss_3v0_m40). The 85 dB
       stretch rows are missed at ff_3v6_125 at the low end and at both
       frequencies.
   * - 22
     - Metal3 trunks cross only the inner groups of each row, so 13 % of
       XM1N's gate and 16 % of XM2R's lie under metal, none of XM1P's or
       XM2F's.
     - serious
     - Every row has a 27 um channel between its inner and outer groups on
       each side, and the trunks run there. The lower half is the upper
       half turned by 180 degrees with P and N (F and R) exchanged.
     - ``tests/test_layout.py`` measures the gate area under each metal
       layer of XM1P and XM1N, XM2F and XM2R, XMT1 and XMT2 on the GDS and
       fails beyond 1 % of a gate (a Metal3 box over one XM1N group makes
       it fail). Metal3 now covers no matched gate (before 1,883 um2 of
       XM1N and 2,366 um2 of XM2R); Metal2 covers 5,760 um2 of each pair
       device. The summing stage's tests do the same for the sinks and
       the mirror.
   * - 23
     - INP carries 71 fF less than INN, FBP 81 fF less than REF, and
       S1P-TAIL1 88 fF against S1N-TAIL1 48 fF.
     - minor
     - The turned lower half carries its gate lines and straps in the
       partner order, the tail rows are padded with dummies to the pair
       rows' width in one ring-shaped well with a spine on each side, and
       every pair row has the same neighbours. Rows alternate P N N P and
       N P P N, so the second moments match too.
     - A test sums the extracted capacitance of each net
       (``make extracted``) and fails beyond 1 %: INP/INN 2410.8/2410.9 fF,
       FBP/REF 2402.8/2402.8 fF, S1P/S1N 534.3/534.5 fF, S2F/S2R
       533.7/533.6 fF (2.96, 3.35, 2.47 and 3.08 % before). The centroid
       test adds the second moments of the T1 and T2 devices: XM1P and
       XM1N 16,645 um2 in x each (21,933 against 3,115 before).
   * - 24
     - The extraction gives TAIL1 25 fF to VSS although its well is
       48,000 um2, and counts about 1.5 pF from each gate to its own well.
     - serious
     - ``tools/extracted.py`` writes the netlist that the testbenches
       simulate: Magic's extraction with each well's junction added from
       the kit's ddnwpsub data (area and perimeter on the GDS, at the
       lowest reverse bias of the well), the gate over each channel taken
       out of the gate-to-bulk wiring, and the fingers of each drawn
       transistor joined into one device. TAIL1 now carries 5,239 fF
       (4,371 fF of it the junction) and INP 938 fF instead of 2,411 fF.
     - Old core drawing (commit acc880e), no mismatch, Magic's netlist
       against the project's (``signoff sim`` of startup, step, step_deep,
       switch and cmrr at the four corners): start-up 2.325 against
       2.303 us (ss_3v0_125), AC CMRR at -0.1 V 107.09 against 107.09 dB at
       1 kHz and 106.34 against 105.54 dB at 10 kHz (ff_3v6_125), switch
       settling 2.250 against 2.253 us (ff_3v6_125) and excursion 40.7
       against 39.0 mV (ss_3v0_125), step delay 0.267 against 0.264 us and
       overshoot 33.3 against 31.1 mV, deep-step delay 0.335 against 0.335 us
       and overshoot 22.7 against 21.8 mV. The whole set took 400 s on three
       cores with Magic's netlist and 92 s with the project's.
   * - 25
     - Every operating point took about 1000 gmin steps, on the schematic
       too.
     - serious
     - ``tools/nodeset.py`` fits a guess for every net at every locked
       corner and crossing, a plane in each deck's cm, ref, vout and g20
       with two rail terms, selected by corner_index. Decks reach their
       cases through ``alterparam`` and ``reset``.
     - ``make netlists`` fails when ``benches/nodeset.inc`` differs from
       what the generator writes, and a test runs the offset testbench on
       the extracted core and fails on a guess for a missing node or on
       gmin stepping. At tt, seed 2, extracted core: gain testbench 2388
       Newton iterations before, 156 after (52, 51 and 53 for its three
       sweeps), offset testbench 904 before, 12 after. CI took 1020 s on
       8 cores, against 2589 s for the landing of release 0.3.
   * - 26
     - ``make proof`` failed on a fresh clone, since no GDS of the core was
       drawn.
     - serious
     - The proof draws the core first, and ``.ci/run`` runs the proof
       before the tests.
     - CI prints the proof's gain first: 49.985 at tt.
   * - 27
     - The error budget drew only systematic terms, the random terms had no
       test, the model covered gain 50 only, and dropping the divider still
       passed the model row.
     - serious
     - Left for the repair of the model and datasheet, the next work.
     - not covered yet
   * - 28
     - A power-down that only pulls the biases drew 46 to 65 uA at tt and
       1.68 mA at ff_3v6_125.
     - serious
     - Left for the power-down mode, the next work.
     - not covered yet
   * - 29
     - Waking with every bias released at once took 22.9 to 25.6 us.
     - serious
     - Left for the power-down mode, the next work.
     - not covered yet
   * - 29b
     - A clamp on G alone leaves Y to slew 1.6 V on the error current.
     - serious
     - Y is clamped instead, from a replica of the follower and driver, as
       in case 19.
     - the step rows, as in case 19
   * - 30
     - A 200-unit string of 1 kOhm units doubles the resistance at FBP and
       costs the gain-20 phase margin.
     - serious
     - The string stays 100 units of 1 kOhm, with the bottom unit split
       into two halves of two whole units in parallel (section on the
       gains below).
     - phase_margin_g20, on the extracted core and summing stage. CI of
       commit 06f8386: 66.5 deg (ff_3v6_125), against 64.2 deg at gain
       50.
   * - 31
     - Crossings need their own corner_index, a guess on a missing node
       only warns, the proof and the gain sweep clip at gains 100 and 200,
       a high-value precharge makes a slow doublet, OUT in power-down
       depends on the load, and transients of mode changes cost about 14
       times more on the extraction.
     - minor
     - Done now: every crossing has its own corner_index, the guess test
       fails on a missing node, the parked bank waits at a low-impedance
       replica, and the step and switch cases run in one deck per corner
       with DC inputs and short windows. The rest is left for the modes,
       the next work.
     - ``tools/crossings.toml``, the guess test, and the step and switch
       testbenches


Review of release 0.4, first part
---------------------------------

Release 0.4's first part (Y clamps, parked bank, guesses) was reviewed as
built, with its testbenches run beyond the cases that CI held, and a DC
sweep run with a wrong guess added case 43. "Before" figures are that
review's, of the release 0.4 first-part circuit. "After" figures come from
``bash .ci/run`` in a fresh clone of commit 7bf2479 (CI
below: extracted core, the four locked corners, no mismatch unless a row
names samples), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Gain 50, REF 0 V, OUT stepped from VDD - 0.3 V to 0.1 V and G20
       raised 1.5 us later: OUT went 945 to 1064 mV outside its levels
       over the corners, since its fall dragged the 13.5 pF parked bank and
       its 2 uA park node YP below VSS.
     - serious
     - The park node is driven by a class-AB follower of the replica level,
       which sources and sinks the bank's displacement current.
     - switch testbench: G20 toggled 1.5 us after a full-range step at REF
       0 and 1.5 V, both ways, and rows holding YC and YP within 0.2 V of
       the rails in the step and switch testbenches. CI: excursion 40.7 mV
       (ss_3v0_125), settling 2.25 us (ff_3v6_125), YC and YP at least
       772 mV inside the rails (ff_3v6_125, deep step).
   * - 33
     - From OUT at a rail, an input 20 times beyond the step rows' overdrive
       floods a fold node past its sink (0.352 to 0.415 us of delay,
       extracted), and at the pins' largest differential the step back
       starts 2.1 to 2.2 us late.
     - serious
     - A catch on XA and XB held off by the replica level XL above their
       range, a floor on their mean below it, and a boost of T1's tail on
       the floor's gate, which shortens the 0.2 us that TAIL1 takes to
       slew back after the largest differential (failure notes). The
       measurement accepts a start at a rail whatever the input asks.
     - step rows at 20 times the overdrive and step_deep rows at the
       largest differential, both rails and both gains; faults
       catch_removed (deep delay) and boost_removed (deep overshoot). CI:
       20 times 0.267 us and 33.3 mV (ss_3v0_125, tt), largest
       differential 0.335 us and 22.7 mV (ff_3v6_125), against 2.09 to
       2.23 us before.
   * - 34
     - The switch rows ran without mismatch, and their measurement refused
       53 of 120 sample runs whose own offset put OUT off its ideal level.
     - minor
     - Settling and excursion are measured against the run's own levels
       before the edge and at the end of the window; two rows run the
       switch testbench with 10 samples at ss_3v0_m40.
     - switch_settle_mismatch and switch_excursion_mismatch. CI: 1.60 us
       (sample 7) and 31.6 mV (sample 4).
   * - 35
     - The step testbench kept an ``rshunt`` option that moved nothing, it
       counted the delay from the pins' edge, and no row held the
       wrong-way kick (12.9 mV).
     - minor
     - The option is gone, the delay counts from the source's edge, and
       the kick is held to 50 mV.
     - step_kick and step_deep_kick. CI: 9.0 and 19.1 mV (ss_3v0_125).
   * - 36
     - The DC slope at -0.1 V reads about 7 dB better than the AC CMRR
       there.
     - minor
     - Both rows stay; the README says that the AC rows bind near -0.1 V.
     - cmrr_low_end, cmrr_1k, cmrr_10k and the README
   * - 37
     - Outside the specification: 200 pF at gain 50 leaves 41.2 deg of
       phase margin at ff_3v6_125.
     - minor
     - Left for the datasheet of release 0.5, which gives the largest load
       for 45 deg.
     - not covered yet
   * - 43
     - With a guess made for another common mode, two of eight samples
       fell back to ngspice's transient operating point, which reported
       success with OUT 0.37 V off.
     - serious
     - The post of every testbench fails a run whose log shows "Transient
       op started". The guess generator's own deck guesses the catches,
       the floor and TAIL1 so that it converges at every corner.
     - every testbench; a test on a recorded log
       (``tests/cases/fallback.log``)


Gains of 100 and 200
--------------------

Cases 38 and 39 come from a reading of the plan for the four gains after
release 0.4's first part. The runs named here are ``signoff sim
signoff/bitshuntamp.toml BENCH --corner ...`` without mismatch, on the
extracted core and summing stage, and CI is ``bash .ci/run`` in a fresh
clone of commit 06f8386.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The park buffer was first sized for gain 50's bank. At gain 200
       about 18 pF of banks wait on YP while OUT falls at up to 20 V/us,
       about 360 uA, so YP would fall below ground again as in case 32.
     - serious
     - The class-AB park follower is sized for 360 uA peak, and the
       switch testbench changes the gain 1.5 us after a full-range step
       into gain 20 from every other gain and out of gain 200 into every
       other gain, both ways.
     - switch_park_low, switch_park_top, gain_change_park_low and
       gain_change_park_top, and the park rows of the step testbenches.
       CI: YC1 to YC3 and YP at least 428 mV inside the rails (ff_3v6_125,
       deep step at gain 200), and the switch excursion at most 38.4 mV
       (ss_3v0_125, gain 50 to 20 after a step down at REF 0 V).
   * - 39
     - The gains draft gave gain 20 about 15 pF of Miller capacitance,
       which overshot a 1 V step by 67 to 79 mV.
     - serious
     - Gain 20 keeps 19.5 pF. Gains 100 and 200 got 3.75 and 2 pF instead
       of the scaled 3 and 1.5 pF, from their step rows (failure notes).
     - step_high_gain, phase_margin_g100 and phase_margin_g200, and the
       gain-50 and gain-20 step and phase-margin rows. CI: step overshoot
       33.8 mV at gains 50 and 20 (tt) and 32.4 mV at 100 and 200
       (ss_3v0_m40), phase margin at least 64.2 deg (gain 50,
       ff_3v6_125). The deep step at gains 100 and 200 stays open
       (failure notes).
