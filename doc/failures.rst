Design failures
===============

Each note gives what failed, the run that showed it, the cause and the fix.
Figures are from the schematic unless a note says otherwise.

Operating point lost in mismatch samples
----------------------------------------

The gain testbench failed in 4 of 30 mismatch samples at ss_3v0_m40
(``signoff sim signoff/bitshuntamp.toml gain --corner ss_3v0_m40``). ngspice
reported a singular matrix in the divider string, then dynamic gmin, true gmin
and source stepping all failed. The circuit itself has one operating point
there. The Newton iteration simply did not reach it from an all-zero start.
We now include ``benches/nodeset.inc`` in every DC and AC testbench, which
guesses OUT, Y, XA, XB and FBP near their settled levels. All 30 samples then
converge. The start-up testbench has no guess, so that it still starts from
zero.

T1 out of saturation with fast MOS and slow resistors
-----------------------------------------------------

The first bias block set VBNC with a cascode-density diode over a 27 kOhm
rppd, so XA and XB sat at 10 uA times that resistor. Run outside CI at the
crossing ff_rwcs_3v6_125 (fast MOS, rppd at wcs, 3.6 V, 125 C, in
``tools/crossings.toml``), the headroom testbench printed t1_margin_mv = 19.1
and the function testbench a gain of 49.39. The rppd spread of about 11 % moved
XA by 27 mV, while the window between the sink floor and the T1 ceiling is
only about 120 mV wide at the fast corner. The resistor was replaced by an NMOS
in triode with its gate on VBNC (a self-cascode replica), so XA follows the
sinks' saturation voltage instead of the sheet resistance. With the final
sizes the least margins over the three corners and the four crossings are
46.4 mV for T1 (ff_3v6_125) and 48.5 mV for the sinks (ff_rwcs_3v6_125), and
the function gain at ff_rwcs_3v6_125 is 49.67.

Noise at the fast, hot corner close to its limit
------------------------------------------------

With 394 Ohm under each sink the noise testbench printed 29.5 nV/rtHz at
ff_3v6_125 against the limit of 30. A per-device listing of the .noise run
showed each sink and its own degeneration resistor as the two largest
contributors (about 11 and 10 nV/rtHz at the input). Raising the degeneration
to 500 Ohm (67 mV drop) cut the noise to 28.5 nV/rtHz. The cost is 13 mV of
sink headroom, which we took back by moving XA up 10 mV through the triode
replica, and a larger systematic gain error at ff_3v6_125 because T1 runs
closer to its saturation voltage (worst of 30 samples 1.05 % before,
1.17 % after).

Noise at slow MOS and 125 C over its limit
------------------------------------------

Release 0.1 was judged at three corners, and the noise testbench printed
30.1 nV/rtHz at ss_3v0_125 when that corner was run
(``signoff sim signoff/bitshuntamp.toml noise --corner ss_3v0_125``, now a
locked corner). A per-device listing there (``noise v(out) VD lin 1 10k 10k
1``, ``print all`` in the noise1 plot, each output density divided by the
gain of 50) gave 10.4 nV/rtHz for each sink degeneration resistor, 9.8 for
each sink, 8.5 for each T1/T2 device and 5.5 for each core degeneration
half. The sinks' share falls as Gm1 rises, and the pair's own share falls
with more current, so we doubled the current of the core and the sinks.

Every trial below was run with ``signoff sim signoff/bitshuntamp.toml noise
headroom loop ac function --corner tt,ss_3v0_m40,ss_3v0_125,ff_3v6_125``
on the edited cells. Noise is the worst corner (always ss_3v0_125), the T1
margin is at ff_3v6_125.

.. list-table::
   :header-rows: 1

   * - Trial
     - 10 kHz (nV/rtHz)
     - 100 Hz (nV/rtHz)
     - T1 margin (mV)
     - Result
   * - Widths of T1/T2 (800u/2u), tails and sinks doubled, every
       degeneration resistor halved, cascodes and mirror doubled in width to
       keep their density and so the level of XA
     - 22.1
     - 141
     - 46.4
     - 10 kHz met with 8 % left under 24, 100 Hz far off
   * - T1/T2 at 1600u/2u
     - 19.4
     - 103
     - 0.3
     - failed, T1 leaves saturation (gain 49.33 at ff_3v6_125)
   * - T1/T2 at 800u/4u
     - 24.4
     - 133
     - 103.9
     - failed, 10 kHz over 24
   * - T1/T2 at 1200u/4u, 1600u/4u, 1600u/6u
     - 22.3, 21.1, 22.6
     - 112, 100, 104
     - 72.1, 51.1, 82.5
     - met, 100 Hz off
   * - T1/T2 at 2000u/8u and 2400u/8u
     - 22.8, 22.0
     - 101, 95
     - 88.1, 74.1
     - met, 100 Hz off
   * - T1/T2 at 2400u/6u
     - 20.9
     - 90.9
     - 52.4
     - kept

A wider T1 at the same length lowers its source-gate voltage faster than its
saturation voltage, so with the inputs at -0.11 V its drain-source margin
collapses. A longer T1 raises its inversion level and widens the margin, but
the lower gm lets the sinks' noise through. The 2400u/6u device gave the
lowest 100 Hz figure with about the margin of release 0.1.

At 100 Hz the listing then showed the sinks at 62 % of the power and the
mirror's top devices at 11 %. Sinks of 6480u (the VBN replica scaled with
them) gave 82.3 nV/rtHz, the mirror's top devices at 240u/6u then 80.6, and
sinks of 8640u/2.8u 75.4 nV/rtHz with 20.7 nV/rtHz at 10 kHz. The sink
margin rose to 59 mV at ss_3v0_m40, since the wider sinks have a lower
saturation voltage.

Bandwidth lost with OUT near ground
-----------------------------------

With REF at 1.0 V and OUT servoed to 50 mV, the closed-loop bandwidth fell
to 56 kHz at ss_3v0_125 and 80 kHz at ff_3v6_125, and vlin was 68 to
112 mV. These figures, and those of the first two attempts below, were run
with the doubled core of the first trial above (T1/T2 at 800u/2u) by
``signoff sim signoff/bitshuntamp.toml ac loop swing --corner
tt,ss_3v0_m40,ss_3v0_125,ff_3v6_125``. At OUT = 50 mV the 80u driver sinks
about 118 uA in triode, with a gm of 0.43 to 0.58 mS against a gds of 1.9 to
2.1 mS, so the output stage's own gain is 0.2 to 0.3. The Miller capacitor
then acts as Cm (1 + A2) and the loop crossover falls by A2 / (1 + A2).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst bandwidth at OUT 50 mV (kHz)
     - Worst vlin (mV)
     - Result
   * - Driver 4x wider (320u), gate on Y
     - 117 (ss_3v0_125)
     - 85.0 (ff_3v6_125)
     - failed, vlin at three corners, and XMCA only 29 mV inside
       saturation at ff_3v6_125 with OUT at 3.3 V
   * - Driver 16x and 32x wider (1280u, 2560u), gate on Y, operating point
       only
     - not run
     - not run
     - failed, the driver's Vgs of 0.34 to 0.37 V pulls Y so low that XMCA
       goes 42 mV (1280u) and 73 mV (2560u) into triode with OUT at 3.3 V
   * - 2560u driver behind an NMOS follower (20u/1u, 20 uA)
     - 206 (ss_3v0_125)
     - 42.7 (ss_3v0_125)
     - kept

The follower holds Y 0.7 to 1 V above the driver's gate, so the NMOS
cascode on Y keeps at least 0.62 V above its saturation voltage. Near weak
inversion the 2560u driver keeps a stage gain of 1.8 to 4.9 at OUT = 50 mV.
With the final core the bandwidth at OUT = 50 mV is 235 kHz at ss_3v0_125
and vlin is 28.5 mV at worst (``signoff run signoff/bitshuntamp.toml``).

Servo that latched the ac testbench
-----------------------------------

The ac and loop testbenches hold OUT at 50 and 100 mV with a slow servo on
the differential input. A plain high-gain servo let the first Newton steps
drive the inputs far out of range, and the operating point settled in a
latched state. The servo in ``benches/servo.inc`` now trims at most 10 mV
around (vset - REF) / 50 through a tanh, and both testbenches fail unless
OUT sits within 3 mV of its level.

Bias legs out of saturation
---------------------------

XMN2 and XMN3, which feed VBO and VBPC, sat 7 to 15 mV inside triode at
every corner, because their cascodes had the density of the VBNC diode and
left C2 and C3 below the saturation voltage. The output stage ran at 105 uA
instead of 110 uA. Cascodes of 8x the diode width (216u) lift C2 and C3, and
the headroom testbench now prints the worse of the two margins as
bias_margin_mv, at least 52.2 mV (ss_3v0_m40). A 4x cascode left only 34 mV
there. The load now runs at 107.5 uA. The rest of the gap to 110 uA is
XMN2's lower Vds against the input diode.

Slow operating points on the extracted core
-------------------------------------------

With the core's extraction in every testbench (744 PMOS fingers in place of
ten devices), ``signoff run signoff/bitshuntamp.toml`` took 24 minutes on
eight cores, against 1.5 minutes with the schematic. A hand run of the
headroom deck showed why. Direct Newton fails at every operating point, on
the schematic too, and dynamic gmin stepping then takes about 1100
iterations, which cost 0.5 ms each on the schematic and about 7 ms on the
extraction. A longer nodeset or ``itl1=400`` did not let Newton converge,
and ``gminsteps=0`` only halved the count.

The cause was the guess. The figures below are from the decks that
``signoff sim signoff/bitshuntamp.toml gain offset --corner tt --samples 2``
wrote for sample 2, run again by hand with ``rusage`` after each analysis.
With the six-net guess the gain deck took 2388 Newton iterations and 17.9 s
on the extracted core, and the offset deck 904 iterations and 8.7 s.

.. list-table::
   :header-rows: 1

   * - Guess
     - Result
   * - every net of the amplifier (132) from a schematic operating point at
       the same corner, IBIAS left out
     - failed, the offset deck still took 1011 iterations on the schematic.
       IBIAS is fed from a current source, so it started at 0 V and the
       whole bias chain with it. The kit's inner device nodes added to the
       guess changed nothing.
   * - the same with IBIAS
     - 13 iterations for the offset deck on the schematic, but only the
       first sweep of the gain deck converged directly. The sweeps at REF
       0 V and 1.5 V start far from the fixture's levels and still took
       gmin stepping, 1614 iterations and 25.7 s of analysis in all.
   * - the guess a plane in the deck's cm and ref, cases taken through
       ``alterparam`` and ``reset``
     - failed, the REF 0 V sweep starts with OUT at 0.5 V while the guess
       put OUT at REF. Dynamic and true gmin stepping both failed there, and
       source stepping took 2626 iterations and 58 s.
   * - a plane in cm, ref, vout (the OUT level the deck expects) and g20,
       with a cross term for the gain-20 tap
     - kept. 50, 50 and 52 iterations for the gain deck's three sweeps of
       21 points, 10.0 s for the deck with three netlist loads of about
       2 s each, and 12 iterations and 2.3 s for the offset deck. The error
       was 0.345316 % before and after.

``tools/nodeset.py`` fits the plane per corner through ten schematic
operating points of ``tools/oppoint.sp`` and writes ``benches/nodeset.inc``.
Two more terms, set by a deck's rail parameter, carry the state that the Y
clamps' comparators and the loop take with OUT resting at its floor or its
top. At tt the loop_g20 testbench fell from 201 s to 26 s and ac_g20 from
79 s to 14 s once the guess followed G20. An alter of a source between
sweeps does not move the guess, and a sweep's first point does not start
from where the last sweep ended. A chain of sweeps from the fixture's levels
over REF and the common mode to the gain deck's second case fell into gmin
stepping twice, 1355 iterations in all. So each case of a deck is reached
through ``alterparam`` and ``reset``.

With the guess, ``bash .ci/run`` in a fresh clone of commit c20a6d0 took
1020 s on eight cores, against 2589 s for release 0.3, so the 12 minutes
aimed at were not reached. The sign-off's testbench runs took 4600 s of CPU
time, 2030 s of it in the two gain testbenches with 120 runs each. Reading
the extracted core costs 1.2 to 2.3 s a load (0.3 s for the schematic), and
a gain testbench reads it three times, once a case, so loading is about two
thirds of its 8 to 9 s. Two ways of reaching the next case without a load
failed: a nested sweep over REF started its operating point afresh at the
second REF and took 1358 iterations, and G20 raised by an alter of its
source fell into gmin stepping (750 iterations). The sink fault of release
0.3 put the output at its rail, and its 30 operating points took up to 80 s
each. The fault is now a mistyped length that keeps the output inside its
range (11 to 14 mV of offset), and the faults took 132 s instead of 253 s.

The gain testbenches now make one sweep along a path through their three
cases, so they read the netlist once. A swept source drives the input, REF
and the common mode through B sources (the fixture's shifts CMSHIFT and
REFSHIFT), and every point starts from the one before it, which the chain of
separate sweeps did not. With ``signoff sim signoff/bitshuntamp.toml gain
gain_g20 --corner ss_3v0_m40 --samples 3`` on the extracted core a run took
2.8 to 3.0 s against 6.1 to 6.8 s, and no point needed gmin stepping. The
errors of the 18 cases moved by at most 0.0015 % (0.0894 to 0.0881 %, for
example), which is within the Newton tolerance of either way.

Output held at its rails
------------------------

With REF at 0 V and -1 mV at the input, OUT rests at its floor while Y rails
to VDD and the driver's gate G climbs to about 2 V. A step of the input
that asks for OUT = 1.0 V then started late and overshot. The step
testbench on the release 0.3 circuit, on the schematic, printed a delay of
0.885 us and an overshoot of 208 mV at tt, 1.165 us and 412 mV at
ff_3v6_125, and 681 mV at ff_3v6_125 with G20 high. From the top the delay
was 0.35 to 0.71 us.

The first attempts were run with copies of the step testbench that are not
kept, on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - a PMOS from Y to VSS, gate held by an ideal source
     - failed. With Y held at 1.80 V the delay was 290 ns at tt, and with
       1.74 V 406 ns at ff_3v6_125. The delay is Y's own slew on the error
       current of about 19 uA into the 6 pF Miller capacitor (1.9 V/us),
       so 40 uA more pull on G gave only 226 ns. Such a clamp must sit
       about 0.3 V above Y at OUT = 50 mV to stay idle there. A resistor
       from Y to its own level cost 1 dB of loop gain at 100 MOhm and
       12.5 dB at 3.5 MOhm (OUT 50 mV, tt), and one MOS device takes
       8 n Ut (0.28 V at 27 C, 0.37 V at 125 C) to go from 0.3 nA to 1 uA.
   * - a comparator for each side: a pair between Y and a replica level
       drives the gate of an NMOS clamp from rail to rail
     - kept. Idle, the clamp's gate sits a volt or more below its
       threshold, and engaged the comparator holds Y within 3 mV of its
       level with 60 uA in the clamp. The step delay is 0.13 to 0.22 us
       over the four corners and the overshoot at gain 50 is under 4 mV.
   * - the same with 15 pF at gain 20
     - failed, 72 mV (tt) and 85 mV (ff_3v6_125) of overshoot from the
       floor at gain 20. A 1 V step from 0.5 V, well inside the range,
       overshot 67 and 79 mV, so the gain-20 loop itself was the cause.
   * - 18 pF at gain 20, a fourth switched 3 pF capacitor
     - failed at a crossing. 21 mV (tt) and 27 mV (ff_3v6_125) from the
       floor, 28 and 36 mV from 0.5 V, but ``make crossings`` (extracted
       core) printed 52.3 mV at ss_rbcs_3v0_m40, where the fast passives
       leave less capacitance.
   * - 21 pF at gain 20
     - failed, at most 14 mV of overshoot, but 0.266 to 0.273 us of delay
       at gain 20 at ss_3v0_125, too close to 0.3 us.
   * - 19.5 pF at gain 20, four 3 pF capacitors and one of 1.5 pF
     - kept, at most 30.2 mV of overshoot (ss_rbcs_3v0_m40) and 0.233 us
       of delay (ss_3v0_125) over the four corners and the crossings
       ss_rbcs_3v0_m40 and ff_3v0_125, in one run of
       ``signoff sim tools/crossings.toml step --schematic``.

The replica chains stack a copy of the follower at its density on a copy of
the driver, so YH and YL follow Y over process and temperature. YH sits 34
to 73 mV above Y at OUT = 50 mV with REF at 1.5 V, and YL 45 to 84 mV below
Y at VDD - 0.3 V with REF at 0 V, on the schematic at the four corners. In
20 mismatch samples at ss_3v0_m40 and ff_3v6_125 neither clamp's gate rose
above 0.1 V of its idle level there. The cost is at the rails themselves.
VOL rose from 0.2 to 0.4 mV to 14 to 16 mV, VDD - VOH from 54 to 101 mV to
69 to 152 mV, because the driver keeps the current of YL's density at the
top, and the worst vlin from 30.7 to 33.0 mV. The bandwidth at gain 20 fell
from 263 to 185 kHz with the larger Miller capacitor (ss_3v0_125, schematic).

Gain-20 capacitors at the rails
-------------------------------

With G20 low the gain-20 capacitors used to wait on OUT through a
transmission gate, while Y sat about 1.35 V higher. Closing XMSY then moved
their charge onto Y. The switch testbench on the release 0.3 circuit, on
the schematic, printed 858 to 919 mV of excursion when G20 rose with OUT at
0.1 V and REF at 0 V, and 205 to 233 mV past VDD - 0.3 V when G20 fell and
OUT rose to it. The bank now waits at YP, a third replica chain at the
driver's mid-range current, which lies within 28 mV of Y at OUT = 0.1 V
and within 82 mV at VDD - 0.3 V. The worst excursion is 23 mV
(ff_3v6_125, G20 raised at VDD - 0.3 V, schematic). A path of high
resistance from Y was not tried, since it makes the parked bank a slow
doublet on OUT.

Phase margin at gain 20
-----------------------

The first loop run with G20 high (``signoff sim signoff/bitshuntamp.toml
loop_g20 --corner tt,ss_3v0_m40,ss_3v0_125,ff_3v6_125 --samples 0
--schematic``) printed a worst phase margin of 37.0 deg at tt, 39.1 at
ss_3v0_m40, 41.6 at ss_3v0_125 and 33.3 at ff_3v6_125, against 50. The
feedback factor at gain 20 is 2.5 times that at gain 50, so with the same
6 pF of Miller capacitance the crossover rose from 444 kHz to 962 kHz (tt,
OUT at REF). Two things cost phase up there. The gain-50 loop itself is
already at -129.5 deg by 1 MHz, from the output and folding poles. On top of
that, the tap for gain 20 sits on 4.75 kOhm instead of 1.96 kOhm, so the pole
of T2's gate capacitance at FBP comes down, and the ratio of the two loop
gains showed another 15.5 deg of lag at 1 MHz.

We now switch more Miller capacitance onto Y with G20 high, so the crossover
stays near its gain-50 place. The extra capacitors hang on OUT from a node
YC, which an NMOS joins to Y at gain 20 and a transmission gate holds on OUT
at gain 50, so at gain 50 they carry no charge and load nothing but OUT.

.. list-table::
   :header-rows: 1

   * - Extra capacitance with G20 high
     - Worst phase margin, tt / ss_3v0_m40 / ss_3v0_125 / ff_3v6_125 (deg)
     - Result
   * - none (6 pF in all)
     - 37.0 / 39.1 / 41.6 / 33.3
     - failed
   * - 2 x 3 pF (12 pF in all)
     - 58.1 / 59.7 / 61.8 / 55.8
     - met, with under 6 deg to spare at ff_3v6_125
   * - 3 x 3 pF (15 pF in all, 2.5 times 6 pF)
     - 63.4 / 64.9 / 66.7 / 61.5
     - kept

The worst level is always OUT at VDD - 0.3 V with REF at 0 V. With 15 pF the
crossover is 192 to 434 kHz over the corners and output levels, and the
bandwidth at gain 20 is at least 260 kHz (OUT at 50 mV, ss_3v0_125).

Supply rejection set by the mirror's diode side
-----------------------------------------------

The psrr testbench printed 74.0 to 77.2 dB at DC and 69.3 to 79.7 dB at
1 kHz on the extracted core (``signoff sim signoff/bitshuntamp.toml psrr
--corner tt,ss_3v0_m40,ss_3v0_125,ff_3v6_125``), against the 90 dB stretch
rows. The schematic gives the same figures within 0.1 dB. To find the path
we took the decks that ``signoff sim signoff/bitshuntamp.toml psrr --corner
C --samples 0 --schematic`` generates and ran copies of them with ``ngspice
-b``, with the VDD terminal of every device on a source of its own. A 1 V ripple at
0.1 Hz was then put on one group of sources at a time, and the output ripple
over 50 is the input-referred share of that group. The shares add up to the
ripple of the whole supply.

.. list-table::
   :header-rows: 1

   * - VDD ripple on (uV/V at the input, schematic)
     - tt
     - ss_3v0_m40
     - ss_3v0_125
     - ff_3v6_125
   * - the whole supply
     - 137.8
     - 105.2
     - 103.5
     - 343.5
   * - the mirror alone (XMPA, XMPB, XMQA, XMQB)
     - 136.9
     - 104.4
     - 102.7
     - 335.7
   * - the tails and every PMOS gated from VBP
     - 0.27
     - 0.08
     - 0.59
     - 0.00
   * - the output-stage load and its VBO diode
     - 0.02
     - 0.02
     - 0.03
     - 0.07
   * - the rest (follower drain, VBPC leg, divider switches)
     - 1.24
     - 0.91
     - 1.45
     - 7.84

The VDD-referred biases are not the problem. Ripple on the tails' sources
alone gives 2.8 mV/V at tt, but VBP moves with them, and the two cancel to
under 1 uV/V. VBO and the output load cancel the same way.

Nearly all of the figure comes from the mirror. Its diode node D sits one
PMOS Vsg below VDD and follows the supply, while Y is held by the output
stage. So XMCB's drain moved with VDD and XMCA's did not, and the current
that XMCB's output conductance added was copied onto Y by the mirror. The
loop cancels that current at the input, so the figure is about the first
stage's gain from the input to Y, and it is worst where the output
conductance is highest (fast and hot). The 1 kHz figure at ff_3v6_125 is
the small-signal DC figure at 3.6 V, since the path has no pole below
1 kHz. The DC row reads better there because it averages over 3.0 to
3.6 V.

We put a second cascode XMDB, a copy of XMCB, between D and XMCB, with its
gate on a new bias VBD (two copies of the input diode stacked on a VBP leg).
In the same ngspice runs VBD sits 1.78 to 2.16 V above VSS over the four
corners, and XMDB takes up D's swing and holds XMCB's drain (DB) at 0.99 to
1.14 V, near Y at 1.12 to 1.65 V. XMDB keeps at least 0.79 V above its
saturation voltage (ss_3v0_m40). The mirror's share fell to 0.6 to
2.7 uV/V, and the largest one left is the VBPC leg at ff_3v6_125
(5.7 uV/V). Every figure below is from the extracted core, printed by
``signoff sim signoff/bitshuntamp.toml BENCH --corner C``, with 30 samples
for gain error, offset and CMRR at every corner. The figures in
parentheses are those of release 0.2 from ``signoff run
signoff/bitshuntamp.toml``, at the same corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - PSRR DC, tt / ss_3v0_m40 / ss_3v0_125 / ff_3v6_125 (dB)
     - PSRR 1 kHz, same order (dB)
     - What else moved
     - Result
   * - none (release 0.2)
     - 76.5 / 77.2 / 76.1 / 74.0
     - 77.2 / 79.6 / 79.7 / 69.3
     -
     - stretch rows missed
   * - XMDB on VBD, 10 uA more supply current
     - 111.8 / 112.5 / 109.4 / 105.0
     - 108.2 / 107.4 / 106.0 / 98.6
     - better: CMRR 106.4 dB (91.8), gain error 0.42 % (0.71 %), offset
       0.94 mV (0.99 mV), T1 margin 63.9 mV (53.0 mV), common-mode depth
       169.6 mV (164.0 mV). Worse: vlin 30.7 mV (28.5 mV), sink margin
       61.7 mV (64.9 mV), supply current 0.729 mA (0.719 mA)
     - kept

Every row after the change, on the extracted core. Gain error, offset and
CMRR are the worst of 30 samples, and the supply current is stated at tt
only. These runs were made on a copy without the gain-20 Miller capacitors
of the output stage. The release figures, with both changes, are in the
datasheet.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss_3v0_m40
     - ss_3v0_125
     - ff_3v6_125
   * - function gain (49 to 51)
     - 49.985
     - 50.004
     - 49.977
     - 49.908
   * - gain error, worst of three cases (2 %)
     - 0.36
     - 0.44
     - 0.36
     - 0.42
   * - offset (5 mV)
     - 0.94
     - 0.97
     - 1.06
     - 0.97
   * - noise at 10 kHz (30 nV/rtHz)
     - 16.0
     - 13.8
     - 20.5
     - 19.4
   * - noise at 100 Hz, stretch (80 nV/rtHz)
     - 60.8
     - 54.2
     - 75.3
     - 70.8
   * - CMRR (70 dB, stretch 85 dB)
     - 115.6
     - 113.7
     - 112.6
     - 106.4
   * - bandwidth, worst output level (100 kHz)
     - 433
     - 478
     - 236
     - 338
   * - phase margin, worst output level (50 deg)
     - 70.2
     - 72.0
     - 73.2
     - 67.7
   * - supply current (1.3 mA)
     - 0.729
     - not run
     - not run
     - not run
   * - start-up settling (100 us) / final error (50 mV)
     - 10.7 / 1.8
     - 12.1 / 2.9
     - 10.2 / 1.0
     - 8.7 / 0.35
   * - T1 / sink / bias-leg margin (30 mV each)
     - 297.3 / 63.6 / 64.1
     - 452.5 / 61.7 / 52.2
     - 157.8 / 68.0 / 78.9
     - 63.9 / 72.4 / 82.8
   * - VOL (50 mV) / VDD - VOH (300 mV) / vlin, stretch (50 mV)
     - 0.21 / 72.8 / 22.2
     - 0.21 / 54.3 / 23.0
     - 0.40 / 71.6 / 21.6
     - 0.25 / 101.3 / 30.7
   * - common-mode depth, stretch (150 mV)
     - 400.0
     - 553.3
     - 262.7
     - 169.6

CMRR near -0.1 V at the fast, hot corner
----------------------------------------

The CMRR rows near the ends of the common-mode range were first run on the
circuit with the Y clamps and before the change below
(``signoff sim signoff/bitshuntamp.toml cmrr -j 2``, extracted core, 30
samples, four corners). Every 70 dB row was met, but at ff_3v6_125 the AC
CMRR at -0.1 V was 74.3 dB (sample 6) and the DC slope over -0.1 to
-0.05 V gave 81.5 dB, under the 85 dB stretch rows. Copies of the sample
decks, run by hand, showed the cause. The common-mode gain is the voltage
between XA and XB times T1's output conductance, which rises steeply as T1
nears triode at -0.1 V. Over the 30 samples at ff_3v6_125 the common-mode
gain at 1 kHz was -3.1e-3 V/V per mV of XA - XB, with a correlation of
-0.996. Sample 6 holds XA - XB at 3.30 mV at every common mode, and its CMRR
climbs from 74.3 dB at -0.1 V to 97.4 dB at 0 V and 130.7 dB at 1.5 V,
while T1's Vsd grows from 0.26 to 1.86 V. XA - XB is 0.81 times the Vth mismatch of the NMOS
cascodes XMCB and XMCA (about 0.9 mV sigma each), plus 0.86 mV of
systematic offset, because DB sat 127 mV below Y, so the two cascodes saw
different drain voltages.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst of 10 samples at ff_3v6_125, schematic (AC 1 kHz / DC low end)
     - Result
   * - none
     - 78.5 / 85.6 dB
     -
   * - VBD from a copy of XMDB on copies of the follower and driver, so that
       DB sits near Y's level
     - 79.1 / 86.3 dB
     - kept for the systematic part. XA - XB without mismatch fell to 0.07
       to 0.18 mV over the corners, and PSRR rose from 104.8 to 106.8 dB at
       DC and from 98.5 to 102.1 dB at 1 kHz. The worst samples are set by
       the cascodes' random mismatch and did not improve.
   * - XMCA, XMCB and XMDB four times wider (320u/1u), XMBC with them
     - 61.0 / 69.5 dB
     - failed. The VBNC replica no longer matched, and T1's margin fell to
       6 mV at ff_3v6_125. A wider XMBT brought T1 back to 54 mV but left
       the bias legs under VBNC only 10 to 25 mV inside saturation, under
       the 30 mV row, so the whole VBNC chain would have to be sized again.

With the second row, 30 samples at ff_3v6_125 on the schematic give
75.6 dB at 1 kHz and 83.2 dB at the low end, and CI on the extracted core
73.8 dB at 1 and 10 kHz and 81.1 dB at the low end (ff_3v6_125, sample 22),
against 74.3 and 81.5 dB in the first run. The 85 dB stretch rows stay
missed there. Wider cascodes are left for the drawing of the summing stage,
where the VBNC replica and the bias legs can be sized with them.

Start-up at gain 20 with the inputs high
----------------------------------------

At ss_3v0_m40 with G20 high, the inputs at 1.4 V and REF at 0 V, OUT first
sits near 1.66 V with XA and XB both near 2.2 V until about 17 us after the
start of the supply ramp. The start-up testbench now runs that case beside
the gain-50 one, and it settles 10.4 us after the 10 us ramp on the
extracted core, within the 100 us row. A copy with G20 held high from the
start instead of rising with the supply settled at the same time on the
schematic. The record is 140 us a case, so that a start-up up to the row's
limit can still be timed, and over the four corners the 140 us and 300 us
records gave the same figures.


Parked gain-20 bank dragged below VSS
-------------------------------------

G20 raised 1.5 us after a full-range output step at gain 50 found the parked
bank charged wrongly. With REF at 0 V and OUT stepped from VDD - 0.3 V to
0.1 V, OUT went 949 to 1072 mV outside the span between its settled levels
at the two gains, and with REF at 1.5 V and OUT stepped from 0.1 V to 1.0 V
61 to 175 mV. These and the figures below come from copies of the switch
testbench that are not kept, at the four corners. YP was fed by the 2 uA of
its replica chain alone. Any fall of OUT faster than 0.15 V/us pulled the
13.5 pF bank, YC and YP with it until the n+ junctions on them conducted at
-0.41 to -0.55 V, and a rise pushed YP up to 0.66 V above its level, from
where the replica diodes let it down only slowly (still 84 to 207 mV high
when G20 rose).

YP is now the output of a push-pull follower of the replica level, which we
renamed YR. The follower's gates GU and GD sit a diode above and below YR,
on the replica chain itself, and the followers copy those diodes, so they
idle at 8 uA each with YP at YR. The attempts, with the worst
switch-after-step excursion (limit 50 mV, always at ss_3v0_125 with REF 0 V
and OUT falling):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - followers 4 uA idle, gate diodes fed by one 4 uA source with 2 uA
       drawn out below YR, every device l=1u
     - failed, 49.5 mV. YP still sagged 10 mV at the edge, because OUT is
       still settling there.
   * - 8 uA idle
     - 45.2 mV, but with 18 pF parked and OUT pulled down at 20 V/us the
       followers' Cgs dragged GU and GD, and through the diodes YR, by
       0.42 V (ff_3v6_125)
   * - 1 pF from GU and from GD to VSS
     - kept. YR then moved by at most 0.06 V in that case. 44.1 mV, but YP
       sat 7.8 mV above YR and YR 5 mV above the old YP at ff_3v6_125, so
       Y - YP at VDD - 0.3 V grew from 82 to 95 mV.
   * - the PMOS follower in strong inversion (4u/4u diode, 16u/4u
       follower), so that YP rides up with a rising OUT as it used to
     - failed. The sink under GD left saturation at ff_3v6_125, and a
       20 V/us rise pushed YP to 3.8 V.
   * - NMOS follower and diode at l=2u, the NMOS diode fed by its own
       XMPU, and the sink XMDS a 10u/21u copy of the IBIAS diode that
       matches XMPU to 1 % (a 2u/4u sink ran 6 % low)
     - kept. Y - YP is 13.9 to 26.4 mV at OUT 0.1 V and 20.5 to 83.4 mV
       at VDD - 0.3 V (15.2 to 27.3 mV and 19.6 to 82.2 mV before), and
       the excursion 49.0 mV.

The margin at ss_3v0_125 is thin because the gain-50 step has not settled
when G20 rises: OUT is still 38.6 mV above its settled level, 43 mV with
the bank left out entirely. Closing XMSY adds the rest, mostly from the
24 mV between Y and YP at OUT 0.1 V. The other corners give 6.4 to
23.3 mV, and settling takes at most 1.75 us.

The switch testbench of this release reached the same case on the release
0.4 circuit and printed 945 to 1065 mV of excursion with REF at 0 V, 120 to
238 mV with REF at 1.5 V, and YC and YP as low as -0.41 to -0.55 V
(``signoff sim signoff/bitshuntamp.toml switch --schematic``, four
corners), and 940 mV and -546 mV on the extracted core at ss_3v0_m40. The
step testbench saw the same drag on its own, YP at -293 mV after a 1.5 V
fall from the top at gain 50 (deep case, ff_3v6_125).

The parked bank now loads OUT while it follows, instead of riding up with
a rising OUT for its first 0.5 V. The 10 to 90 % rise of a 0.1 V to
VDD - 0.3 V step at gain 50 takes 1.463 us at ss_3v0_125 against 1.386 us
before, and no longer than before at the other corners.



Fold nodes flooded in a deep overload
-------------------------------------

The step rows overdrive the input by only 50 mV (floor) and 0.1 V (top) at
the output. The design review of release 0.4 ran 20 times that and the
largest differential the pins allow (INP at 1.5 V and INN at -0.11 V, or
the reverse, stepping back at a 0.695 V common mode). There T1's whole tail
and T2's share pass the 270 uA sink of one fold node, its NMOS cascode
turns off and the node floods. At the largest differential XB reached
2.21 V and pulled TAIL1 up to 2.26 V (tt), and OUT started about 2.1 us
after the edge. All figures in this note come from copies of the step
testbench that are not kept, run by ``signoff sim`` on the schematic at the
four corners. The delay is counted from the source's edge, and XA, XB and
TAIL1 are read 5 ns before it. The copies hold the cases below at both
gains: 20 times at the top (an input asking for VDD + 2.0 V, REF 1.5 V, back
to 2.0 V) and at the floor (-20 mV, REF 0 V, back to 1.0 V), and the largest
differential at the top and at the floor.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - an NMOS catch on each fold node, gated by a comparator against XL, a
       copy of the cascodes at 1/7.5 of their density (65 to 102 mV above
       the nodes in range)
     - failed. The 20-times steps took 0.18 to 0.30 us and the steps from
       the top at the largest differential 0.14 to 0.22 us, but the latter
       overshot by 45 mV (tt) and 86 mV (ff_3v6_125) at gain 50
   * - XL at 1/3 and at 1/1.5 of the density
     - 1/3 kept. The 20-times step from the top at gain 20 took 0.294 and
       0.283 us at ss_3v0_125 (0.305 us at 1/7.5), but at 1/1.5 XL sits only
       22 mV above XA at ss_3v0_m40. The overshoot at the largest
       differential grew to 97 and 106 mV at ff_3v6_125
   * - ideal sources (B elements) holding each fold node at 60 mV below its
       level, or their mean at 40 or 60 mV below
     - the overshoot fell to 18 mV or less. On each node the steps from the
       top took up to 0.32 us, on the mean up to 0.23 us, so the floor acts
       on the mean
   * - an ideal source holding the mirror's diode node D at 100 mV below its
       level (32 mV at tt)
     - not kept. The overshoot fell under 10 mV and the steps from the
       floor to 0.07 to 0.15 us, but it limits only the mirror's side, so a
       common-mode jump inside the range would pull Y down while TAIL1
       slews
   * - floor from NMOS followers on VDD, gated by a 2 uA comparator
     - failed. The followers' gate reached only 0.7 to 0.9 V, the
       comparator's 2 uA charged it too slowly, and XA and XB still fell to
       0.13 to 0.17 V
   * - floor from the comparator's current, 75 times through NMOS and PMOS
       mirrors
     - failed. The sources gave 23 uA about 160 ns after the edge and
       still 1 uA 0.5 us after it
   * - floor from two 4u/0.8u PMOS sources, gated by a 4 uA comparator whose
       output swings rail to rail
     - kept

The cause of the overshoot is the common-mode step itself. INN rises by
0.8 V, both T1 devices turn off, and T1's tail spends its 240 uA for about
0.2 us charging TAIL1. Both fold nodes lose it at once, both cascodes then
carry 120 to 145 uA, and the mirror's gate node D falls 0.5 V below its
level (ff_3v6_125). When T1 conducts again, XMCA's current drops at once
while the mirror keeps sourcing until D has recovered, and the difference
drives Y. At the top the
Y clamp had absorbed the opposite pull at the start, so OUT went past its
level. A common-mode step of 1.5 V in 5 ns inside the range moves OUT by up
to 124 mV at gain 50, before the repair and after it (tt and ff_3v6_125),
and neither the catches nor the floor change that.

With the kept design, before the repair and after it:

.. list-table::
   :header-rows: 1

   * - Case, gain
     - tt
     - ss_3v0_m40
     - ss_3v0_125
     - ff_3v6_125
   * - top, 20 times, G 50 (delay us / overshoot mV)
     - 0.198 / 0.0, then 0.198 / 0.0
     - 0.204 / 0.0, then 0.204 / 0.0
     - 0.268 / 0.0, then 0.268 / 0.0
     - 0.208 / 0.1, then 0.208 / 0.1
   * - top, 20 times, G 20
     - 0.382 / 12.2, then 0.208 / 3.6
     - 0.463 / 13.0, then 0.211 / 0.7
     - 0.399 / 0.0, then 0.294 / 0.0
     - 0.285 / 6.6, then 0.223 / 6.8
   * - floor, 20 times, G 50
     - 0.193 / 1.2, then 0.193 / 1.2
     - 0.175 / 0.5, then 0.175 / 0.5
     - 0.240 / 0.5, then 0.240 / 0.5
     - 0.223 / 3.5, then 0.223 / 3.5
   * - floor, 20 times, G 20
     - 0.206 / 7.7, then 0.206 / 7.7
     - 0.185 / 2.8, then 0.185 / 2.4
     - 0.267 / 0.0, then 0.267 / 0.0
     - 0.240 / 11.8, then 0.240 / 11.8
   * - top, largest differential, G 50
     - 2.223 / 220, then 0.102 / 15.1
     - 2.234 / 82, then 0.090 / 11.8
     - 2.015 / 259, then 0.161 / 8.8
     - 2.035 / 211, then 0.146 / 4.9
   * - top, largest differential, G 20
     - 2.079 / 97, then 0.125 / 12.3
     - 2.111 / 38, then 0.109 / 7.0
     - 1.925 / 98, then 0.187 / 1.0
     - 1.893 / 153, then 0.163 / 21.1
   * - floor, largest differential, G 50
     - 0.200 / 84.1, then 0.346 / 0.0
     - 0.249 / 117.8, then 0.279 / 0.0
     - 0.230 / 26.9, then 0.415 / 0.0
     - 0.202 / 35.6, then 0.397 / 0.0
   * - floor, largest differential, G 20
     - 0.229 / 106.9, then 0.321 / 0.0
     - 0.222 / 83.6, then 0.295 / 0.0
     - 0.263 / 62.3, then 0.413 / 0.0
     - 0.241 / 105.9, then 0.410 / 1.5

The extracted core gave 0.295 us for the 20-times step from the top at
gain 20 and 0.451 us from the floor at the largest differential at
ss_3v0_125, the two nearest the 0.3 and 0.5 us that the review asks for,
and at most 26.1 mV of overshoot at ss_3v0_125 and ff_3v6_125 (the same
copies, without ``--schematic``). With ``tests/faults/catch_removed.patch``
applied to a copy, the schematic gave 0.285 to 0.463 us for the 20-times
step from the top at gain 20, 1.895 to 2.235 us for the steps from the top
at the largest differential, and up to 118 mV of overshoot from the floor
there, about the figures of release 0.4.

The step testbench of this release printed the same on the release 0.4
circuit: 0.461 us for the 20-times step, 2.25 us for the deep steps and
119 mV of deep overshoot on the extracted core at ss_3v0_m40, and 0.382 to
0.463 us, 2.01 to 2.23 us and up to 259 mV on the schematic at the four
corners.

Before the repair the steps from the top at the largest differential had
not settled within the 4 us record, so their overshoot is where OUT stood
below 2.0 V. The steps from the floor at the largest differential are now
slower, because OUT no longer leaves the floor early on the charge of the
flooded node, which also made it overshoot. They are set by TAIL1's slew and
Y's way down from the upper clamp. At 20 times from the floor no fold node
reaches XL, so those figures did not move. At ss_3v0_125 the 20-times steps
from the floor (0.267 us) and from the top at gain 20 (0.294 us) stay above
0.25 us. In the latter the input pins take about 50 ns to bring the larger
differential down through their 1 kOhm sources, and the mirror has to come
back from the small current that the caught node leaves it.

Before the edge, at the largest differential from the top, XA, XB and
TAIL1 sat at 0.199, 2.206 and 2.258 V before the repair and at 0.150,
0.298 and 0.835 V after it (tt). From the floor they sat at 0.902, 0.206 and
1.009 V, and now at 0.298, 0.142 and 0.835 V. The node that loses T1's
current in a held overload still settles 80 to 120 mV below its level, with
its cascode carrying the rest, since the floor looks only at the mean.

In range the catches leak 2.5 nA and the floor's sources 1.5 nA at
ff_3v6_125 (schematic). Over 30 mismatch samples at ss_3v0_m40, XL stayed
at least 35.5 mV above XA and XB, the mean at least 49.6 mV above XF, and
the catches' gates at most 84 mV above VSS (61 mV without mismatch). The
noise testbenches at ss_3v0_125 read the same before and after, 20.66 and
75.408 nV/rtHz (gain 50) and 22.268 and 75.862 nV/rtHz (gain 20) on the
schematic, 20.529, 75.344, 22.147 and 75.799 nV/rtHz on the extracted core.
The worst offset of 30 samples at ff_3v6_125 went from 0.7786 to 0.7800 mV
on the schematic and from 0.9801 to 0.9770 mV on the extracted core.
Holding each overload for 11 us after a step into it, the catches' gates,
PF, XA and XB moved by under 0.06 mV in the last 5 us at gain 20 (tt and
ff_3v6_125). The start-up testbench now settles within 2.3 us of the ramp's
end (schematic), against 8.7 to 12.1 us before. XA and XB can no longer
rise above XL while the loop comes up, which is the likely reason. The
supply current rose by 24 uA.

Guess generator stopped at ss_3v0_m40
-------------------------------------

With the catches and the floor in the summing stage, ``python3
tools/nodeset.py benches/nodeset.inc`` failed. The sixth point of
``tools/oppoint.sp`` (OUT below REF, inputs at -0.1 V) did not converge at
ss_3v0_m40, since dynamic and true gmin stepping and source stepping failed
and the transient operating point stopped on a small time step. Leaving out
either the catches or the floor's sources let every point converge, so the
two pulled against each other on the way. The deck now guesses both catch
gates at VSS and the floor's gate PF at VDD, and every point converges at
every corner. The guess grew from 146 to 160 nets.

Y clamps ringing in a held overload at gain 50
----------------------------------------------

A copy of the step testbench that steps the input into an overload and
holds it for 11 us showed a ringing at gain 50 that does not die out. On
the release 0.4 circuit, before the catches, the upper clamp's gate CH swung
by 0.7 V and Y by 190 mV at about 10 MHz with OUT at its floor (20 times the
overdrive, tt). In three of the four gain-50 cases OUT moved by 15 to 48 mV
from peak to peak in the last 5 us (tt and ff_3v6_125). The repaired
circuit rings the same way, and the catch gate that is on then moves by up
to 30 mV. At gain 20 nothing rings. The clamps' own loop, which sees 6 pF on
Y at gain 50 instead of 19.5 pF, is the cause: Y and the upper clamp's gate
CH form two integrators in one loop, and the lower clamp's gate CL has no
pole of its own below them. A 1 pF MIM capacitor from Y to CH (XCCH) now
closes the upper loop as a Miller capacitor does in a two-stage amplifier,
and 0.3 pF from CL to VSS (XCCL) makes CL that loop's dominant pole. 0.5 pF
in XCCH left 46 deg of margin in the clamp loop at gain 20, 1 pF at least
59 deg (runs of the clamp loop outside CI, on the schematic, not kept).
Stepped into each 20-times overload and held there for 11 us (a copy of the
step testbench with its edge reversed, extracted core, tt and ff_3v6_125,
with the tail boost of the next note in place), OUT now moves by under
1 uV from peak to peak in the last 5 us at both gains and both rails, and so
do Y and CH. More capacitance on CL slows
it on its 1.7 V way up when an overload begins, and Y then dips further
below YL, so it stays at 0.3 pF.

Overshoot after the largest differential on the extracted core
--------------------------------------------------------------

With the fold nodes caught and the Y clamps compensated, the step testbench
``benches/step_deep.sp`` (``signoff sim signoff/bitshuntamp.toml step_deep
--corner ff_3v6_125 --samples 0``, extracted core) printed 95.2 mV of
overshoot for the step from the top at gain 50, against a 50 mV limit. The
other corners gave 29.5 mV (tt), 21.5 mV (ss_3v0_m40) and 24.7 mV
(ss_3v0_125). Before the edge INN sits at -0.11 V and T1's tail TAIL1 at
0.684 V, a Vsg above it. After the edge both inputs are near 0.7 V and
TAIL1 must reach 1.357 V before T1 conducts again. About 70 pF of gate and
well hang on it, and on XMT1's 240 uA it took 0.16 us to come within 60 mV
of its level. Meanwhile the loop sees T2 alone, which steers OUT towards
REF, and OUT went on down to 1.906 V at 0.7 us before it settled (one case
run by hand from the bench's own deck, with the nodes of the loop saved).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - Y clamp compensation left out, XCCH or XCCL or both
     - failed. 97, 73.6 and 76 mV of overshoot (ff_3v6_125, top, gain
       50), so the clamps are not the cause
   * - the floor's sources XMUA and XMUB left out
     - failed. OUT went 392 mV below its level, so the floor is needed
   * - an ideal source of 1 mA into TAIL1 while the floor is active (PF
       below 2.9 V)
     - no overshoot from the top, but 63 mV from the floor at gain 50,
       where TAIL1 rose to 1.98 V and T1 then carried too much
   * - a PMOS from VDD to TAIL1 on PF, l=0.5u, w=10u, 20u and 40u
     - 20u kept. At ff_3v6_125 the top steps overshot by 13 to 15 mV at
       all three widths, the floor step at gain 50 by 30, 21 and 47 mV.
       At tt, ss_3v0_m40 and ss_3v0_125 20u gave at most 8 mV

The last attempt is the repair: XMBST in the summing stage, on the floor's
gate PF, which is low exactly while T1 leaves both fold nodes short. It adds
220 to 320 uA while PF is low, TAIL1 comes within 60 mV of its level 0.095
us after the edge instead of 0.16 us, and once T1 conducts the fold nodes
rise past XF and PF turns it off. The core gained TAIL1 as a port; its
drawing already labelled TAIL1 on Metal2, and LVS matches
(``signoff extract signoff/gm_core.toml``). In range PF stays 0.11 to 0.14 V
below VDD and XMBST leaks 16.5 nA into TAIL1 at ff_3v6_125, a common-mode
current. ``tests/faults/boost_tied_off.patch`` ties its gate to VDD.

The step testbenches, before and after, on the extracted core at tt,
ss_3v0_m40, ss_3v0_125 and ff_3v6_125 (``signoff sim`` of step_deep, step
and switch, no mismatch): deep delay 0.206, 0.137, 0.260, 0.369 us, then
0.235, 0.123, 0.330, 0.335 us; deep overshoot 29.5, 21.5, 24.7, 95.2 mV,
then 10.3, 10.7, 5.0, 22.7 mV; deep kick 22.5, 21.6, 25.6, 22.8 mV, then
16.3, 16.7, 19.1, 16.0 mV. The 20-times step at ff_3v6_125 read 0.229 us
and 31.9 mV before and after. The switch excursion read 9.6, 17.4, 40.4 and
12.4 mV after. The noise testbenches at ss_3v0_125 read 20.529 nV/rtHz at
10 kHz and 75.344 nV/rtHz at 100 Hz at gain 50 and 22.146 nV/rtHz at gain
20, as before, and the worst offset of 30 samples at ff_3v6_125 went from
0.9770 to 0.9758 mV (extracted core). The guess generator's deck now also
guesses TAIL1 a threshold above the inputs. Without that, its gain-20 point
fell back to a transient operating point at ss_rbcs_3v0_m40.

Planted faults that stopped the step measurement
------------------------------------------------

The first full CI run of this repair (``bash .ci/run`` in a fresh clone)
failed its faults check. With ``tests/faults/clamps_removed.patch`` applied,
OUT was still more than 20 mV from its level in the last 20 % of the step
record at two of the four corners (ss_3v0_m40 among them). The step measurement then refused the
record, so the row step_delay had no value at two corners and signoff did
not count the fault as caught, although another corner read 1.01 us
against 0.3 us. The same held on the circuit before the tail boost, so the
cause is the clamp compensation: XCCH stays in the fault's copy and couples
the comparator's swing on CH onto Y. The deep records had been made 9 us
long for the same reason, so that a step without the catches settled
inside them.

The measurement now prints how far OUT is from its level over the last
20 % of the record instead of refusing, and the rows step_end and
step_deep_end hold that within 20 mV, so an unsettled step still fails CI.
Both records are 4 us. With the clamps left out, ss_3v0_m40 gave 0.958 us of
delay and an end 31.9 mV away (``signoff sim`` of the step testbench on a
patched copy), and without the catches tt gave 2.24 us of deep delay.

That run took 1846 s on 8 cores. Its testbench runs took about 7100 s of
CPU, of which the switch testbench took 2100 s (four corners and 10 mismatch
samples, 63 us of transients each), and the faults took 569 s, since each
fault reruns its row at the four corners one after the other and the deep
step without the catches took 351 s of that. The 4 us deep records, a
relative tolerance of 1e-3 in the switch testbench (116 s instead of 166 s
at ss_3v0_m40, with figures within 0.2 mV and 11 ns, while a 100 ns time
step lost 4.2 mV of excursion at ss_3v0_125 and was not kept), the guess
written once per CI run and the two configurations run at once brought it
down to 1522 s in a fresh clone of commit 7bf2479, still above the 15
minutes aimed at: 970 s for the testbenches and 373 s for the faults of
``signoff/bitshuntamp.toml``. The mismatch samples of the gain, CMRR,
offset and switch rows take most of the testbench time, and every fault
that reruns a step row still runs its four corners one after the other
(the deep step without the catches took 349 s of the 373, about as long
with 4 us records as with 9 us ones, since its flooded nodes cost the time
steps just after the edge). A cheaper
simulated core, the project's own extracted netlist without the dummy
fingers, is the next lever, with the layout repair of the core.

Dropping the dummies alone gained little: a gain testbench at tt took 3.4 s
against 4.1 s. Joining each drawn transistor's fingers into one device took
it to 0.7 s with the same figures to four digits, and CI then took 927 s on
commit 94de25a with the summing stage drawn too (``tools/extracted.py``).

Metal3 trunks over the inner groups of the core
-----------------------------------------------

The vertical Metal3 trunks of the first drawn core ran 36 to 71 um either
side of the centre line, right over the inner finger groups of every row.
Measured on the GDS with ``layout/balance.py``, 1,883 um2 of XM1N's
14,400 um2 of gate lay under Metal3 and 2,366 um2 of XM2R's, but none of
XM1P's or XM2F's (13.1 % and 16.4 % of a device). The tails differed by
0.5 %. Metal over a gate moves its threshold, and neither the models nor the
extraction see it, so this mismatch was invisible to every testbench.

Every row now has a channel, 27 um between active edges, between its inner
and outer groups on each side, and the trunks run in it. No Metal3 is left
over any MOS gate, and Metal2 covers 5,760 um2 of each pair device and
1,536 um2 of each tail, the same for both halves of every pair. The core
grew from 438.2 um to 493.2 um in width. ``tests/test_layout.py`` compares
the covered gate area per metal layer of XM1P and XM1N, XM2F and XM2R, and
XMT1 and XMT2, with a limit of 1 % of a device's gate, and fails when a
Metal3 box is laid over one XM1N group.

Unequal capacitance on the matched nets of the core
---------------------------------------------------

On the first drawn core every row had its gate lines and straps in the same
order from its well edge, so INP sat on the lower gate line and INN on the
upper one, next to the TAIL1 tap, and S1P on the strap next to the lower tap.
The C-only extraction (``signoff extract signoff/gm_core.toml gm_core``,
each element summed on both of its nets) gave the totals below. The tail
rows were also narrower than the pair rows, and their well had its spine on
the left only.

The lower half is now the upper half turned by 180 degrees with P and N
(F and R) exchanged. Its pair rows read N P | P N, with the gate lines and
straps in the partner order, and the right trunk channel holds the partners
of the left one. The tail rows are padded with dummies to full width, and
their well is a ring with a spine on either side. The degeneration bars went
the same way, into two rows of ten w=2u bars (four in parallel a resistor),
the lower row being the upper one turned with P and N exchanged, so that the
source lines run between the rows.

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - After (fF)
   * - INP, INN
     - 2346.8, 2418.4
     - 2410.8, 2410.9
   * - FBP, REF
     - 2338.8, 2419.8
     - 2402.8, 2402.8
   * - S1P, S1N
     - 493.2, 505.7
     - 534.3, 534.5
   * - S2F, S2R
     - 488.8, 504.3
     - 533.7, 533.6
   * - XA, XB
     - 911.8, 911.9
     - 959.2, 958.6
   * - TAIL1, TAIL2
     - 3619.3, 3570.6
     - 3814.0, 3763.5

The same turn fixed the spread of each device. XM1P used to hold the outer
groups of every row, so its second moment in x was 21,933 um2 against
3,115 um2 for XM1N. Both are now 16,645 um2 (XM2F and XM2R likewise), and
the y moments were already equal. ``make extract`` writes the netlist before
the tests, and a test fails when a pair differs by more than 1 %.

The first cut of the two bar rows failed LVS with two resistors where the
schematic has four. Both rows had their source ends facing the middle at
the same x, and wherever the upper bar's line lay below the lower bar's, the
two Metal1 drops overlapped and shorted S1P to S1N (and S2F to S2R). Each
source drop now takes one half of its bar's head, the left one in the upper
row and the right one in the lower.

Summing stage layout: first DRC and LVS
---------------------------------------

The first draw of the summing stage failed both checks
(``signoff run signoff/summing_stage.toml --only drc,lvs``). DRC found 16
TGO.a and 3 TGO.e errors, 4 V1.c1 and 4 M1.b. The ThickGateOx boxes of the
sink rows ended on tie strips, and under the NMOS cascodes the PCells' own
ThickGateOx left notches 0.46 um wide between the devices. The Via1 cuts of
the VSS lines sat on the ring's edge, and the Metal1 spines that join the
array's tie strips stopped 0.03 um short of the outer strips. LVS found the
wells of the side columns floating: ntap1 starts its Metal1 0.17 um inside
the tap at these lengths, so the stubs that we ran to 0.15 um missed it by
0.02 um.

Every ThickGateOx box now covers each tie strip it meets by 0.5 um or stays
clear of it, the cascode band has one box over its row and both strips
(1 um from the mirror's), the ring vias sit on the strip's centre, the
spines reach 0.5 um into the outer strips, and the tap stubs overlap the
tap's Metal1 by 0.33 um. DRC and LVS then passed.

Summing stage layout: mirror second moments
-------------------------------------------

The first mirror order was ABBAABBAABBA in groups of two fingers. The test
of the drawn stage gave XMPA a second moment along the row of 2567 um2
against 2171 um2 for XMPB, and no order of twelve paired groups makes them
equal. With single fingers, XMPA takes places 11, 9, 6, 4, 1 and 0 (counted
from the centre) on each side, and both devices then have the same moments.

Deep steps through the drawn summing stage
------------------------------------------

With the summing stage simulated from its extraction, the deep step from
the top at gain 50 went 120.5 mV below its level at ss_3v0_125 and
118.4 mV at ff_3v6_125 (``signoff run signoff/bitshuntamp.toml`` on commit
da5486c, where the schematic stage had given 5.1 and 13.1 mV). The
stage's wiring puts 169 fF on PF, 265 fF on NF1 and 246 fF on NF2, where the
schematic had none. The floor's 4 uA tail and its 1:2 mirrors then pulled PF
down too slowly, the boost came late, and T2 alone steered OUT past its
level, as before the boost existed. Taking the wiring off PF alone in a copy
of the extracted netlist removed the undershoot, which placed the cause.

Three repairs were tried on that copy (the deep step from the top at gain
50, ss_3v0_125): twice the floor's tail left 84 mV, 1:4 mirrors alone
29.5 mV, and both together 2.5 mV. Both went into the stage (commit
338d2cd). Its run then failed the step from the floor at gain 50 by
89.8 mV (ss_3v0_m40) and 95.1 mV (ss_3v0_125). The faster floor now held
the boost on after T1 had returned. In that step at tt (XMBST 10u or 12u
wide), TAIL1 rose to 1.73 V against its 1.52 V, both fold nodes climbed to
0.6 V past XL, both catches fired, and their uneven release left OUT
50 mV high near the end of the slew. A sweep of XMBST's width on the
extracted netlist gave the worst deep-step overshoot over the four corners
as 122.8 mV at 7u, 63.5 mV at 9u, 13.8 mV at 10u, 59.4 mV at 12u, 19.1 mV
at 14u and 95.1 mV at 20u. XMBST is now 10u wide. The figure moves this
much with the width because the overshoot comes from the order in which
the two catches let go, so the deep-step rows are the ones to watch after
any change near the fold nodes.

Operating-point guess without the estimated fold loads
------------------------------------------------------

Once the estimated loads on XA and XB (CWXA and CWXB, 150 fF each) left
the top level, ``make netlists`` failed: the point with OUT at 2.0 V at
ss_rbcs_3v0_m40 went through dynamic and true gmin stepping and source
stepping without converging, and ngspice's transient fallback failed too.
Capacitors are open at DC, so only the matrix ordering had changed, and
with them back the point converged at once. ``tools/oppoint.sp`` now guesses
OUT where the loop puts it (REF plus the gain times the input, kept inside
the swing), and every point at the seven corners converges by dynamic gmin
stepping.

Floor row against LU.a
----------------------

Twice the floor's tail (XMFT 32u in four fingers) lengthened the right
column's top row, and DRC found three LU.a errors (P+ more than 20 um from
an n-tap) at the row's inner end, whose well had one n-tap at its outer
end. Every side row with a well now has an n-tap at both ends, and the
columns are 2.2 um wider.

Miller capacitance at gains 100 and 200
---------------------------------------

Scaled with the feedback factor alone, the Miller capacitance would be 3 pF
at gain 100 and 1.5 pF at gain 200. Both left at least 64 deg of phase
margin at the five output levels (loop_g100 and loop_g200 at ff_3v6_125 and
ss_3v0_m40), but the step from the floor to 1.0 V overshot by 111 mV at gain
200 (tt) and by 49.3 mV at gain 100 (ss_3v0_m40), in the step_high_gain
testbench on the extracted core and summing stage. The overshoot is not the
small-signal loop's. With less capacitance the output slews faster out of
the clamp, and it jumped from 111 mV to under 1 mV (tt) between 1.5 and
2.25 pF at gain 200. With 2.25 pF the step from the top took 0.301 us at
ss_3v0_125, 1 ns over the delay row, and with 1.875 pF it overshot by
45.6 mV at ss_3v0_m40. The stage now has 2 pF at gain 200 (0.287 us and
32.4 mV at worst over the four corners) and 3.75 pF at gain 100 (4.8 mV at
ss_3v0_m40). Gain 50 keeps its 6 pF, now split between 2 pF on Y and two
switched banks of 1.75 and 2.25 pF.

Gain-change deck stopped by a B source
--------------------------------------

The first gain-change testbench drove each pin from a B source scaled by VDD
from a 0-to-1 pwl, and its run at tt stopped at 11.2 us with "Timestep too
small", at the first rising edge of G1. Driving the pins from pwl voltage
sources with VDD in their points ran the whole 66 us record at every corner.

Gain sweep at gains 100 and 200
-------------------------------

The gain testbench scales its input and common-mode paths by 50 / G. Written
as parameters inside the pwl of a B source, ngspice stopped with "PWL(expr,
points...) only *literal* points are supported". The paths now multiply a
pwl of literal points by the parameter.

Deep steps at gains 100 and 200
-------------------------------

From the largest differential the pins allow at OUT's top (INP 1.5 V, INN
-0.11 V, REF 1.5 V), the step to 2.0 V undershot by 1263 mV at gain 200 and
322 mV at gain 100 (step_deep_high_gain, ss_3v0_125, extracted core and
summing stage), against at most 22.7 mV at gains 50 and 20. A run of that
case with OUT, Y, XA, XB and TAIL1 written out showed the cause. The pins
settle through the 1 kOhm sources onto T1's gates for about 0.15 us, and
TAIL1 then overshoots its level by 0.21 V (1.68 against 1.47 V) with the
boost on. Both fold nodes rise to 0.6 V past XL, both catches fire, and
their uneven release is the same few millivolts at the input as at gain 50
(failure note on the floor's wiring). At gain 200 that is four times the
output error, and 2 pF lets OUT slew at over 20 V/us, so it fell to 0.82 V
before the loop took it back. Three attempts on that case's deck at
ss_3v0_125, changing only the capacitance on Y at gain 200:

- 2 pF, the design: OUT down to 0.82 V (1263 mV past 2.0 V).
- 3.75 pF: down to 1.758 V (242 mV).
- 6 pF: no undershoot, but OUT was still 157 mV above 2.0 V after 1.9 us.
  The other rows were not run with it.

Capacitance alone does not reach the row, and the repair belongs in the
catches and the boost of the drawn summing stage, so that TAIL1 does not
overshoot and the two catches let go together. The deep-step overshoot row
at gains 100 and 200 stays in the pending list with its best figure.

Model's output-stage sweep at slow MOS and -40 C
------------------------------------------------

With the Miller banks in the output stage, the model testbench failed at
ss_3v0_m40 and ss_3v0_125 (CI of commit 773078d): the output-stage deck's
sweep of Y from 0.4 to 2.4 V fell back to ngspice's transient operating
point at -40 C. Sweeps that stop at 1.9 V converged from any start, and
those that go on to 2.4 V did not. Near 2 V on Y the banks' NMOS switches,
whose gates sit at VDD, turn off at slow MOS and -40 C, and the bank nodes
are then left without a DC path. OUT crosses REF at 1.1 to 1.7 V on Y at
every corner, so the sweep now stops at 1.9 V.

Fault build lost the kit's PCell library
----------------------------------------

In the CI run of commit 06f8386 the fault boost_tied_off failed to build:
KLayout reported ``FileNotFoundError`` for ``bondpad_code_pre.py`` in the temp folder and
the SG13_dev PCells did not load. The kit's PCell library writes each module
that it preprocesses into the temp folder under a fixed name, loads it and
deletes it, and signoff builds the two fault copies with drawings
(catch_removed and boost_tied_off) at the same time. Four copies of the
gm_core drawing run at once lost the library once in 12 runs, and none of
16 runs failed with a temp folder for each. ``make layout`` now gives every
drawing its own temp folder, and ``make test`` gives one to each signoff
run. The CI run of commit 1e3b38b that failed on the tracker after 913 s
without a readable cause was most likely the same race. ``make test`` now
also prints the exit status and verdict of every signoff run at its end.
