# bitshuntamp

bitshuntamp is a low-noise instrumentation amplifier IP for automotive and
battery-powered sensor chips, built on the sg13_hv devices of IHP SG13G2. It
has a gain of 20, 50, 100 or 200, set by its pins G1 and G0, and an input noise density of
at most 30 nV/rtHz at 10 kHz, and its inputs work from 0.1 V below ground to
1.5 V, so it can read a low-side shunt directly. It runs from 3.0 to 3.6 V
over -40 to 125 C.

The amplifier uses indirect current feedback. Two matched, degenerated PMOS
transconductors convert the input (T1) and a divided copy of the output (T2)
into currents. Their drains are crossed, so a folded-cascode summing stage
sees the difference, and the loop drives that difference to zero. Because
Gm1 equals Gm2 by matching, the rppd divider alone sets the gain, and
OUT = REF + 50 (INP - INN). The summing stage drives a wide NMOS output
device through a source follower. Near weak inversion that device keeps its
gain with OUT at 50 mV, so the bandwidth and phase margin hold over the whole
output range.

The gain pins pick the divider tap that feeds T2. The string is 100 units of
1 kOhm from SENSE to REF in every gain, with the bottom unit split into two
halves, so the taps sit at 5, 2, 1 and 0.5 units above REF:

| G1 | G0 | Gain | Tap | Miller capacitance |
|---|---|---|---|---|
| 0 | 0 | 50 | 2 units | 6 pF |
| 0 | 1 | 20 | 5 units | 19.5 pF |
| 1 | 0 | 100 | 1 unit | 3.75 pF |
| 1 | 1 | 200 | 0.5 unit | 2 pF |

Each half unit is two whole 1 kOhm units in parallel, so the bottom half,
which alone sets the gain of 200, has the random error of two whole units
(about 0.15 % sigma, against 0.3 % for one 500 Ohm bar of the same width). A decoder of sg13_hv gates
in the divider drives one transmission gate per tap in T2's gate path, which
carries no DC current. The feedback factor changes by ten times over the
gains, and so would the loop's crossover. The output stage therefore
switches banks of Miller capacitance onto Y: 2 pF always, 1.75 pF below gain
200, 2.25 pF at gains 50 and 20, and 13.5 pF more at gain 20, with its own
small decoder. Scaled with the feedback factor alone, gains 100 and 200 would
take 3 and 1.5 pF. A 1 V step from the floor then overshot by 49 mV at gain
100 and by 111 mV at gain 200, so both got more, and 2.25 pF at gain 200
made the step from the top 1 ns too slow (failure notes). Gain 20 keeps its
19.5 pF, since 15 pF overshot by 67 to 79 mV.

A bank that is off waits between OUT and YP, a replica of Y's level, so
closing its switch moves almost no charge onto Y. A class-AB follower drives
YP and supplies the parked banks' current while OUT moves (sized for 360 uA,
18 pF at 20 V/us), so a bank is still charged correctly just after a
full-range step. The pins may change together or one after the other while
a signal is applied, with OUT near either end of its range, and 1.5 us after
a full-range output step.

Y is clamped on both sides, so that an overload at either end of the output
range leaves nothing to slew back. For each side a comparator holds an NMOS
clamp off while Y is inside a replica level, and drives its gate to the rail
once Y passes it. The replica stacks a copy of the follower at its own
density on a copy of the driver, so the levels follow process and
temperature, 34 to 84 mV outside the Y that the ends of the output range
need. Inside the range each clamp's gate sits a volt or more below its
threshold. Each clamp's own loop is compensated (1 pF from Y to the upper
clamp's gate, 0.3 pF on the lower's), since with OUT held at a rail at gain
50 it rang at about 10 MHz.

The fold nodes XA and XB are caught in a similar way. With OUT held at a
rail by an input far beyond it, T1's whole tail and T2's share can exceed a
node's 270 uA sink by up to 240 uA. Its NMOS cascode then turns off and the
node floods, up to 2.2 V at the largest differential the pins allow, and the
step back used to wait 1.9 to 2.2 us for it. Each node now has an NMOS catch
to VSS (XMKA, XMKB) behind a comparator, which holds the catch's gate near
VSS while the node is below a level XL and drives it on above. XL comes from
a copy of the cascodes on VBNC at a third of their current density, so it
lies 42 to 66 mV above the nodes in range at every corner, and a flooded
node stays within 10 mV of it. A common-mode jump at the input starves both
nodes at once while T1's tail recharges. A floor therefore feeds both nodes
equal currents while their mean is below XF, a second copy at 3.3 times the
cascodes' density (57 to 76 mV below them), and on the same gate a PMOS
(XMBST) adds to T1's tail. After the largest differential
TAIL1 must rise about 0.7 V through some 70 pF of gate and well before T1
conducts again, and without the boost T2 alone steered OUT 95 mV past its
level (ff_3v6_125, extracted core). In range the catches leak 2.5 nA, the
floor 1.5 nA and the boost 16.5 nA into the tail at ff_3v6_125, and noise
and offset are unchanged (figures of the 20 um boost on the schematic stage,
before the stage was drawn). The drawn stage put about 170 fF of wiring on
the floor's gate line PF, so the floor now runs an 8 uA tail with 1:4
mirrors and the boost is 10 um wide (failure notes).

From OUT resting at either rail, an input step back into the range moves
OUT by 10 % of its way within 0.259 us of the source's edge at gains 50 and
20 (0.287 us at 100 and 200) and overshoots by at most 33.8 mV (32.4 mV),
at 20 times the overdrive of the earlier step rows (an input asking for
VDD + 2.0 V at the top, -20 mV between the pins at the floor). From the
largest differential the pins allow (INP 1.5 V and INN -0.11 V, or the
reverse) it takes at most 0.369 us at gains 50 and 20, with at most 16.5 mV
of overshoot. At gains 100 and 200 the same deep step from the top
overshoots by up to 1263 mV, which stays open (failure notes). Figures from
the CI run below (extracted core and summing stage, step, step_deep,
step_high_gain and step_deep_high_gain testbenches).

```
 INP ──┐                                            ┌──────────────┐
 INN ──┤ T1 ──XA──┐     ┌── summing_stage ──────────┤ Y  output_   ├── OUT ──┐
       │ gm_core  ├─────┤ sinks, NMOS cascodes,     │    stage     │         │
 FBP ──┤ T2 ──XB──┘     │ mirror, catches, floor    │ follower, CS │ SENSE ──┘
 REF ──┘   ▲                                        └──────────────┘   │
           └── FBP ◄── divider: tap at 5, 2, 1 or 0.5 of 100 units (G1, G0) ◄┘
 bias: IBIAS 10 uA ──► VBP, VBN, VBNC, VBPC, VBO, VBD
```

## Pins

| Pin | Range | Function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V, 0 V | supply |
| INP, INN | -0.11 to 1.5 V | inputs, each pin |
| REF | 0 to 1.5 V | output reference, from a low impedance |
| OUT | 0.05 V to VDD - 0.3 V | output, for 100 kOhm and 20 pF |
| SENSE | tied to OUT at the load | top of the feedback divider |
| G1, G0 | VSS or VDD | gain select: 00 for 50, 01 for 20, 10 for 100, 11 for 200 |
| IBIAS | about 0.9 V | 10 uA into the pin |

Each input pin may go to -0.11 V, since the proof's 10 mV peak at a -0.1 V
common mode already takes one pin to -0.105 V, and the headroom testbench
holds T1 in saturation at -0.11 V. Below that the gain still stays within
2 % of 50 down to the common-mode depth in the results, but the pins are not
specified there. The bandwidth and phase margin are measured with OUT servoed
to 50 mV and 100 mV as well as at REF, so they hold over the whole OUT range.

## Results

Every figure below comes from one `signoff run signoff/bitshuntamp.toml` in a
fresh clone of commit 06f8386 (`bash .ci/run`), at the corners tt (3.3 V,
27 C), ss_3v0_m40, ss_3v0_125 and ff_3v6_125, with 30 fixed-seed mismatch
samples where a row names samples (10 for the switch rows at ss_3v0_m40).
gm_core and the summing stage are simulated from the project's netlists of
their C-only extractions (with their well junctions, one mismatch draw for
each drawn transistor) and the other blocks from their schematics, so the
figures are of the two drawn blocks. The model rows come from the model
testbench's own block runs. The worst corner is given. Every row, with its
limit and the model's figures per corner, is in the
[datasheet](doc/datasheet.md).

| Row | Limit | Worst | Where |
|---|---|---|---|
| gain at typical, at every corner (function_tt, function) | 49 to 51 | 49.985, 49.929 | tt, ff_3v6_125 |
| gain 20 at typical, at every corner (function_g20_tt, function_g20) | 19.6 to 20.4 | 19.995, 19.974 | tt, ff_3v6_125 |
| gain 100 at typical, at every corner | 98 to 102 | 99.961, 99.844 | tt, ff_3v6_125 |
| gain 200 at typical, at every corner | 196 to 204 | 199.887, 199.626 | tt, ff_3v6_125 |
| gain error, worst of three input and REF cases, gains 50, 20, 100 and 200 | 2 % | 0.37, 0.33, 0.45, 0.51 % | ff_3v6_125 sample 22, ss_3v0_m40 sample 12, ss_3v0_m40 sample 16, ff_3v6_125 sample 20 |
| input offset, at typical and at every corner | 5 mV | 0.83 mV, 0.94 mV | tt sample 12, ss_3v0_125 sample 12 |
| input noise at 10 kHz, gains 50, 20, 100 and 200 | 30 nV/rtHz | 20.2, 21.8, 19.6, 19.3 nV/rtHz | ss_3v0_125 |
| model against transistors, noise at 10 kHz, every gain (model_noise) | 15 % | 0.22, 0.17, 0.24, 0.24 % (gains 50, 20, 100, 200) | ff_3v6_125 |
| DC CMRR, -0.1 to 1.5 V, every corner | 70 dB | 109.5 dB | ff_3v6_125, sample 14 |
| DC CMRR from the slope over 50 mV at -0.1 V and at 1.5 V | 70 dB | 84.3, 108.0 dB | ff_3v6_125 sample 17, ss_3v0_m40 |
| AC CMRR at -0.1 V, 1 kHz and 10 kHz | 70 dB | 76.8, 76.8 dB | ff_3v6_125, samples 14 and 17 |
| -3 dB bandwidth, gains 50, 20, 100 and 200, worst of OUT at 50 mV, 100 mV and 1.0 V | 100 kHz | 228, 184, 167, 146 kHz | ss_3v0_125 |
| phase margin, gains 50, 20, 100 and 200, worst of five output levels | 50 deg | 64.2, 66.5, 70.6, 71.7 deg | ff_3v6_125 |
| supply current | 1.3 mA | 0.800 mA | tt |
| start-up settling after the 10 us ramp, gains 50, 20 and 200 | 100 us | 4.10 us | ss_3v0_125, gain 200 |
| changes of gain through every ordered pair of gains, DC inputs: settling and excursion | 4.3 us, 50 mV | 2.94 us, 16.5 mV | ff_3v6_125 (20 to 200), ss_3v0_m40 (100 to 20) |
| changes of gain under the proof's sine and 1.5 us after a full-range step, into gain 20 and out of gain 200: the same | 4.3 us, 50 mV | 2.00 us, 38.4 mV | ss_3v0_125 |
| the same two over 10 mismatch samples | 4.3 us, 50 mV | 1.66 us, 25.8 mV | ss_3v0_m40, samples 7 and 3 |
| step from either rail at 20 times the overdrive, gains 50 and 20: delay to 10 %, overshoot, wrong-way kick | 0.3 us, 50 mV, 50 mV | 0.259 us, 33.8 mV, 9.8 mV | ss_3v0_125, tt, ss_3v0_125 |
| the same at gains 100 and 200 | 0.3 us, 50 mV, 50 mV | 0.287 us, 32.4 mV, 0.9 mV | ss_3v0_125, ss_3v0_m40, ss_3v0_125 |
| step from the largest differential at either rail, gains 50 and 20: the same | 0.5 us, 50 mV, 50 mV | 0.369 us, 16.5 mV, 21.2 mV | ss_3v0_125, ff_3v6_125, ss_3v0_125 |
| the same at gains 100 and 200 | 0.5 us, 50 mV, 50 mV | 0.141 us, missed: 1263 mV, 4.8 mV | ss_3v0_125 (gain 200, from the top) |
| OUT's distance from its level over the last 20 % of each step record, every gain | 20 mV | 6.3 mV | ss_3v0_125 (deep, gain 200) |
| YC1 to YC3 and YP inside the rails in the step, switch and gain-change testbenches | -0.2 V | at least 428 mV inside | ff_3v6_125 (deep step, gain 200) |
| VDD - VOH, every gain | 300 mV | 153 mV | ff_3v6_125 |
| VOL, REF 1.5 V | 50 mV | 15.8 mV | ss_3v0_125 |
| T1, sink and bias-leg headroom margins | 30 mV | 60.6, 67.8, 52.2 mV | ff_3v6_125, ss_3v0_m40 |
| noise at 100 Hz, gains 50, 100 and 200 (stretch) | 80 nV/rtHz | 74.9, 74.8, 74.7 nV/rtHz | ss_3v0_125 |
| CMRR over the range (stretch) | 85 dB | 109.5 dB | ff_3v6_125 |
| CMRR near -0.1 V, DC slope and AC (stretch) | 85 dB | missed: 84.3 and 76.8 dB | ff_3v6_125, samples 17 and 14 |
| PSRR at DC over 3.0 to 3.6 V and at 1 kHz (stretch) | 90 dB | 104.6, 99.8 dB | ff_3v6_125 |
| lowest linear output (stretch) | 50 mV | 30.2 mV | ss_3v0_125 |
| common-mode depth below ground with the gain within 2 % (stretch) | 150 mV | 167 mV | ff_3v6_125 |
| Gm1 against Gm2, core alone (`signoff/gm_core.toml`, Magic's netlist) | 1 % | 0.29 % | ff_3v6_125, sample 7 |
| sinks' current difference referred to the input, stage alone (`signoff/summing_stage.toml`, Magic's netlist) | 900 uV | 414 uV | ss_3v0_125, sample 9 |

The configurations of the two drawn blocks end in SIGNOFF PASS, and that of
the amplifier in SIGNOFF OPEN, whose one failed row, the deep-step overshoot
at gains 100 and 200, is in `signoff/pending`. The signoff log calls every
row "met on the schematic", because three of the five blocks are
schematics. Its note lists those three, and neither drawn block is among
them. The CMRR near -0.1 V at the fast, hot corner is set by the random
mismatch of the NMOS cascodes, which move XA against XB where T1 nears
triode (failure notes). Near -0.1 V the AC rows at 1 and 10 kHz are the
binding view: the DC slope there reads about 7 dB better than the AC CMRR
at the same common mode (7.8e-4 against 1.83e-3 at ff_3v6_125, sample 1, in
the design review of release 0.4).

Every device added or drawn ahead of the divider in the netlist shifts the
random draws that the later devices get, so the worst gain-error sample
moves whenever the circuit grows. The worst of 21 samples at ff_3v6_125 was
0.44 % before the tail boost and 0.59 % with that one PMOS added, while the
nominal gain stayed at 49.908 (`signoff sim` of the gain testbench).

From the schematics to the drawn blocks, at the same seeds (`signoff sim
signoff/bitshuntamp.toml ... --schematic` on commit 12999e2 against the CI
run above), the offset sigma at typical went from 0.338 to 0.269 mV (each
sink now takes 12 draws of the kit's per-device W and L shift), the noise at
10 kHz from 20.56 to 20.19 nV/rtHz and at gain 20 from 22.18 to
21.83 nV/rtHz (ss_3v0_125), the bandwidth from 229.9 to 229.4 kHz and from
183.7 to 183.8 kHz (ss_3v0_125), and the phase margin from 64.5 to 64.2 deg
and from 66.7 to 66.6 deg (ff_3v6_125).

Eight planted faults, each a patch in `tests/faults/` that signoff applies
to a copy, show that the checks catch a designer's slip (same CI run):

| Fault | Slip | Caught by |
|---|---|---|
| `miller_to_vss` | the Miller capacitors and their banks return to VSS | phase margin, -72.5 deg at ss_3v0_m40 |
| `clamps_removed` | the Y clamps XMCH and XMCL are left out | step delay, 1.33 us at ff_3v6_125 |
| `catch_removed` | the fold-node catches XMKA and XMKB are left out of the schematic and the drawing | deep step delay, 2.53 us at ss_3v0_m40 |
| `boost_tied_off` | the gate of the tail boost XMBST is tied to VDD in the schematic and the drawing | deep step overshoot, 135.5 mV at ff_3v6_125 |
| `tap_on_two_lines` | the NMOS of the gain-100 tap switch takes its gate from the gain-200 line | gain 200 at typical, 174.2 |
| `t2_well_on_vdd` | T2's well is tied to VDD in the layout script | LVS of gm_core |
| `sink_source_crossed` | one XRSA bar lands on SB in the layout script | LVS of the summing stage |
| `sink_length_mistyped` | the sink resistor XRSA is entered in the schematic with l=32.6u instead of 30.6u | LVS of the summing stage |

That CI run took 808 s on 8 cores (638 s for commit 1e3b38b before the four
gains, in the same conditions). The three configurations run at once: 458 s
for the testbenches of `signoff/bitshuntamp.toml` and 123 s for its faults,
245 s and 221 s for the rows of the two drawn blocks alone. In that run the
build of `boost_tied_off` failed on a race in the kit's PCell library between
the two fault builds (failure notes), so its figure above is from the CI run
of commit 773078d, whose circuits are the same. Each drawing now has a temp
folder of its own.

The open items are listed in `signoff/pending`. The design review and its
runs are in `doc/design_review.rst`, and the failures met on the way in
`doc/failures.rst`.

## Layout

The drawn core is gm_core: both transconductors, their split degeneration
and their tails. `layout/gm_core.py` places the kit's PCells (pmosHV, rppd,
ntap1, ptap1) with klayout.db and writes `build/gds/gm_core.gds`, which is
never committed. Gain accuracy rests on Gm1 = Gm2, so every matched group is
centred on the middle of the core, T1 and T2 as well as each pair's halves.

![gm_core](doc/gm_core.png)

The upper half of the core, from the top edge down to the centre line, holds
the rows below. The lower half is the upper half turned by 180 degrees with
P and N (F and R) exchanged, so its pair rows read N P | P N and carry their
gate lines and straps in the partner order. Every row mirrors its left half
onto its right, and has a 27 um channel between its inner and outer groups
on each side, where the vertical Metal3 trunks run (3 um wide for the tails
and VDD), so no metal other than the row's own Metal2 lies over a gate.

| Row | Well | Contents, left to right |
|---|---|---|
| dummy | VDD | dummy fingers only |
| T1 | TAIL1 | 2 dummies, P, channel, N N, channel, P in 15-finger groups, 2 dummies |
| T2 | TAIL2 | 2 dummies, F, channel, R R, channel, F in 15-finger groups, 2 dummies |
| T2 | TAIL2 | as above |
| T1 | TAIL1 | as above |
| tails | VDD | dummies (12 fingers), XMT1, channel, XMT2, dummies (9 fingers), and the same mirrored, in groups of 12 fingers but the inner dummies |
| resistors (on the centre line) | none | two rows of ten rppd bars, w=2u l=7.45u: dummy, 1P, 2F, 1N, 2R, 2R, 1N, 2F, 1P, dummy above, the same turned with P and N exchanged below |

Each degeneration resistor is four bars in parallel, which LVS merges back
to w=8u. The bars are 2 um wide, narrower than the 4 um that the design
review asks of a ratio-setting rppd unit. By the kit's rppd mismatch
parameters each resistor's sigma is 0.22 %, against 0.21 % for the two
4 um bars it had before, because four bars average their own W and L
shifts. The source lines run between the two bar rows and the tail lines
outside them. The T1 rows with a spine on the left form one comb-shaped well
on TAIL1, and the T2 rows with a spine on the right form its interlocking
twin on TAIL2. Both tail rows, padded with dummies to the pair rows' width,
share one ring-shaped well on VDD around the resistors. Every row has the
same well enclosure on both long sides, with an n-tap strip along each of
them, and wells of different nets are at least 2 um apart. A ptap ring on
VSS surrounds the core. Sources and drains are joined by Metal2 straps
across each row, gates by Metal2 lines above the fingers, and the rows by
the trunks.

The row pitch is 30 um, and the core is 493.2 um by 406.1 um. The ports and
the inner nets S1P, S1N, S2F, S2R, TAIL1 and TAIL2 are labelled on Metal2,
and VSS on the ring's Metal1. Dummies have every terminal on their well's
net, so LVS drops them.

The script prints the offset of each group's centroid from the centre of
the core's bounding box, taken from the drawn gates (poly over active) and
resistor bodies, and fails beyond 0.1 um. `tests/test_layout.py` repeats the
check on the GDS with the second moments of the T1 and T2 devices in x and
y (P against N and F against R within 1 %), moves one finger group in a copy
to see it fail, and checks the drawn W L and the wells. It also compares the
gate area under each metal layer of XM1P and XM1N, XM2F and XM2R, and XMT1
and XMT2 (within 1 % of a device's gate), and the total extracted
capacitance of INP and INN, FBP and REF, S1P and S1N, and S2F and S2R
(within 1 %), read from `build/extracted/gm_core.spice`, which `make
extract` writes. `python3 layout/balance.py` prints both sets of figures. `signoff/gm_core.toml` holds the core's
DRC (the kit's deck, no violation), LVS (10 devices and 10 ports match) and
C-only extraction (12.1 pF of wiring, 840 MOS fingers with the dummies), and
a row on the core alone: the core testbench drives the four gates, holds XA
and XB at 0.28 V and prints Gm1 against Gm2 over 30 samples. The kit's
Magic setup counts each gate's area over the well as wiring too, about 12 fF
a finger on top of the model's own gate capacitance, so the extracted loads
on INP, INN, FBP, REF and VBP read high.

`layout/rules.py` measures three of the kit's rules on the built GDS in
full, because the kit's deck checks LU.b only by interaction, runs the
TopMetal2 wide-line rule only in its recommended set and was seen to miss
NW.b1 where a channel joins two wells. On the core it finds no N+ outside a
well (so LU.b has nothing to measure), no wide-line violation (the closest
space beside a wide Metal2 line is 0.40 um against 0.24 um), and 2.0 um
between wells of different nets against 1.8 um.

### Summing stage

`layout/summing_stage.py` draws the summing stage the same way and writes
`build/gds/summing_stage.gds`. The sinks XMSA and XMSB, their degeneration
XRSA and XRSB and the mirror XMPA and XMPB are each centred on the middle of
the stage, so that the fold nodes XA and XB see matched currents.

![summing_stage](doc/summing_stage.png)

From the top edge down to the centre line the stage holds the rows below.
The lower half mirrors the sink rows and the resistor row about the centre
line, and its middle band holds the floor's TF pair in place of the
cascodes.

| Row | Contents, left to right |
|---|---|
| dummy | sink dummies only |
| sinks (three) | 2 dummies, A B B A in 20-finger groups, 2 dummies; the middle row is B A A B |
| resistors | ten rppd bars, w=4u l=30.6u: dummy, A B B A A B B A, dummy (B A A B B A A B below the centre) |
| NMOS cascodes | a dummy, XMCA, XMCB (mirrored about the centre line), XMDB |
| mirror (on the centre line) | XMQA, a dummy, 24 single fingers of XMPA and XMPB, a dummy, XMQB, in one VDD well |

The sink fingers are 36 um wide, so with a tie strip on both long sides of
each row no N+ point is more than 18.9 um from a tie (LU.b). Each sink is
240 such fingers, and the lower sink rows start with B A A B, which gives both
sinks the same second moments. Each resistor is eight bars in parallel, four
in each resistor row. Every matched gate has the same metal over it: the
sources and drains are joined by Metal2 straps across each row, the gates by
a Metal2 line beyond the finger ends, and nothing else crosses a sink or
mirror gate.

The small devices sit in two columns beside the Metal3 tracks: the catch on
XA on the left and its copy on XB on the right, at the same heights and
mirrored, the levels XL and XF below on the left and the floor's drivers
and XMBST on the right. The PMOS devices on TA, TB and TF have wells of
their own, and every row with a well has an n-tap at each end (LU.a). XA and XB each have one track, between
the tracks that the rows reach and those that the small devices reach, and
the wiring of XA mirrors that of XB. Tracks of one net are joined by
Metal4 over the upper dummy row. The stage is 449.5 um by 473.1 um, and its
ports and the inner nets SA and SB are labelled on Metal2, VSS on the ring.

`tests/test_summing_layout.py` checks the centroids and second moments, the
metal over the sink and mirror gates, the drawn W L of the sinks, their
resistors, the mirror and the cascodes, and the capacitance of XA against XB
in the C-only extraction that `make extracted` writes (883.8 fF against
886.4 fF at commit 0b2f63e). `signoff/summing_stage.toml` holds the stage's DRC, LVS and
extraction, the sinks row and the planted fault `sink_source_crossed`, which
puts one XRSA bar on SB and which LVS refuses. The sinks testbench holds XA
and XB at their level, sets the biases to the amplifier's levels at each
corner, and refers the two sinks' current difference to the input through
Gm1. In `signoff run signoff/summing_stage.toml` (SIGNOFF PASS) the worst of
30 samples at each of the four corners was 473 uV (ss_3v0_125, sample 17)
against 900 uV, DRC and LVS passed, and the extraction held 10.5 pF of
wiring on 752 MOS fingers with the dummies.

### Simulated netlist

Every testbench simulates a drawn block from `build/extracted/CELL.wells.spice`,
which `make extracted` writes with `tools/extracted.py` from Magic's C-only
extraction (`signoff extract`), and which the block's `[[cell]]` in
`signoff/bitshuntamp.toml` names as `extracted`. signoff's pex check still
requires it to match the schematic and to hold at least half of Magic's
capacitance. It differs from Magic's netlist in three ways.

- It adds each n-well's junction to the substrate. The kit's Magic setup
  extracts none, so TAIL1, a 54,000 um2 well, had 25 fF to VSS. The
  generator traces every well to its net through its n-taps and metal on
  the GDS, measures its area and perimeter, and writes one capacitor from
  the kit's ddnwpsub junction data (70.1 aF/um2 and 471 aF/um at zero
  bias, graded with their own exponents), taken at the lowest reverse bias
  that the well reaches over the four corners, where it is largest.
  signoff takes only kit devices, resistors and capacitors in a netlist of
  the project's own, so the junction is linear.
- It takes out the gate over each channel, which Magic counts as
  poly-over-well wiring (87.4 aF/um2 over W L and 44.5 aF/um along both
  sides of every finger, read from the kit's Magic tech file) on top of the
  model's own gate capacitance. That is 6.73 pF in the core and 5.24 pF
  in the summing stage, mostly on VBN, from the capacitance between each
  gate net and its transistor's bulk.
- It joins the fingers of every drawn transistor (one PCell of ng fingers)
  into one device of ng fingers, named after its schematic device
  (XM1P_1 to XM1P_8) with its summed junction areas, and drops the shorted
  dummies. The kit draws its mismatch once for each such device, as for a
  schematic device of ng fingers. Magic's one device a finger took 4.1 s
  for a gain testbench at tt against 0.7 s, with the same figures to four
  digits.

| Net | Magic (fF) | Simulated (fF) |
|---|---|---|
| INP, INN | 2410.8, 2410.9 | 938.0, 938.1 |
| FBP, REF | 2402.8, 2402.8 | 930.0, 930.0 |
| VBP (core) | 1223.7 | 381.1 |
| TAIL1 in the core (well 54,227 um2, 4,483 um, 0.56 V) | 3814.0 | 5239.1 |
| TAIL2 (well 54,047 um2, 4,363 um, 0.66 V) | 3763.5 | 4989.7 |
| all nets of the core | 12,104 | 16,646 |
| VBN (summing stage) | 6910.7 | 2080.9 |
| VDD in the summing stage (well 7,330 um2, 741 um, 3.0 V) | 764.0 | 839.6 |
| all nets of the summing stage | 10,545 | 5,794 |

The figures are the totals of every capacitor on each net, from `make
extracted` at commits e7dd070 (core) and 0b2f63e (summing stage). The
summing stage's own wells on TA, TB and TF add 21, 21 and 33 fF. Its
netlist keeps 55 % of Magic's capacitance, above the half that signoff
asks for, since most of what it takes out is the sinks' 48,000 um2 of gate
over the substrate.

## Error and noise model

`model/` is a Python package that computes the gain error, offset, CMRR and
input noise from the relations of the indirect current feedback loop, with
every parameter taken from block simulations at the corner being judged. It
runs as the command testbench `model` (`python3 -m model.bench`), which also
runs the whole amplifier's .noise and holds the model against it in the
model_noise row. Its relations, block runs, mismatch terms and figures are
described in the [datasheet](doc/datasheet.md#error-and-noise-model).

## Running it

The project needs ngspice 45, KLayout 0.30, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with pip, GNU make, and `signoff`, the sign-off command
that judges every row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

On a fresh machine, the release proof at typical (the core and the summing
stage drawn and extracted, then the function testbench through `signoff sim`
on their simulated netlists, printing the gain):

    make proof

and the tests (the proof, pytest, then `signoff run` on each configuration
in `signoff/`, all at once, with their logs printed in turn, then the
pending list):

    bash .ci/run

Both first write `cells/divider.spice` and `benches/nodeset.inc` again, once
their inputs have changed since the last time (always on a fresh clone), and
stop if either differs from the committed copy. The second is the
operating-point guess of every testbench. `tools/nodeset.py` runs the
schematic's operating point at thirteen levels of input common mode, REF,
OUT and the gain pins (`tools/oppoint.sp`) at every locked corner and
crossing, and fits each net's guess as a plane in a deck's `cm`, `ref`,
`vout`, `g1` and `g0`, selected by
the corner's `corner_index`. A testbench that holds OUT away from REF sets
`vout`, and `rail` where OUT rests at its floor or top. With it an operating
point on the extracted core takes about 10 Newton iterations instead of
about 1000.

Every testbench's post runs `benches/measure.py`, which fails a run whose
log shows that ngspice fell back to its transient operating point ("Transient
op started"), since that point may be false and ngspice still reports
success. The gain testbenches sweep once along a path through their three
cases, so the netlist is read once. `benches/step.inc` holds the body of
the step testbenches: `step.sp` runs the 20-times overdrive and
`step_deep.sp` the largest differential, so that a planted fault reruns only
the deck of its row.

`make layout` draws the core and the summing stage, `make rules` measures
both, `make extracted` extracts both and writes their simulated netlists,
and `make picture` saves `build/gm_core.png` and `build/summing_stage.png`
from them (the files in `doc/` are copies). `make test` draws, measures and
extracts first.

`make datasheet` draws the plots of `doc/datasheet.md` into `doc/` and writes
its row table and the model's figures per corner, from the tables of a
finished `signoff run signoff/bitshuntamp.toml` in `build/signoff/bitshuntamp`
(set `DATASHEET_RUN` for another folder). Each plot names the netlist behind
it (schematic, extracted core or model) and the command that made the run,
and a table that the datasheet needs but the run lacks stops the script with
its path.

| File | Plot | Tables read |
|---|---|---|
| `noise_density.png` | input noise density, 0.1 Hz to 1 MHz, each corner, with the model's line | `spec/noise/CORNER/noise_density.dat`, `spec/model/CORNER/model_noise.dat` |
| `loop_gain.png` | loop gain and phase at each output level of the loop testbench, at the corner of the lowest phase margin | `spec/loop/CORNER/loop_*.dat`, `spec/values.csv` |
| `noise_gains.png` | input noise density at each gain at the model's first corner, transistors and model | `spec/model/CORNER/model_noise*.dat` |
| `closed_loop.png` | closed-loop response at each gain, at the corner of the lowest gain-50 bandwidth | `spec/ac/CORNER/ac_*.dat`, `spec/ac_gN/CORNER/ac_*.dat` for N of 20, 100 and 200, `spec/values.csv` |
| `gain_error.png` | gain error of every mismatch sample | the gain_error row in `spec/values.csv` |
| `linearity.png` | incremental gain against OUT near ground, REF 0 V | `spec/swing/CORNER/swing.dat` |
| `error_budget.png` | the model's error budget over temperature | `spec/model/CORNER/model_budget.dat` |

The row table reads `report.json` and `spec/values.csv`, and the model's
figures the model testbench's `command.log` at each corner. The committed
plots and tables come from the run named in the Results section.

`make crossings` runs every testbench of `signoff/bitshuntamp.toml` once,
without mismatch, at three crossings of the supply, temperature and process
ranges that CI does not cover (for example fast MOS with slow resistors at
3.6 V and 125 C). It prints what `signoff sim` prints for each, and fails
if a run fails or a binding row is missed at a crossing. `make xa-sweep`
prints the gain error at ff_3v6_125 against the level of XA and XB.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `bitshuntamp.spice` |
| `benches/` | ngspice testbenches and `measure.py`, which reads their tables |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `model/` | the error and noise model and its command testbench, `python3 -m model.bench` |
| `tools/` | `divider.py`, which writes `cells/divider.spice`, `nodeset.py` with `oppoint.sp` and `nodeset.toml`, which write `benches/nodeset.inc`, `extracted.py`, which writes the simulated netlists of the drawn blocks, `crossings.py`, which lists the testbenches for `make crossings`, `datasheet.py`, which draws the datasheet plots, and the configurations run outside CI (crossing corners, the XA sweep) |
| `layout/` | `gm_core.py` and `summing_stage.py`, which draw the two blocks with `drawing.py`, `picture.py`, their pictures, `matching.py` and `balance.py`, the matching measures on the GDS and the extraction, and `rules.py`, which measures LU.b, the wide-line spacing rules and NW.b1 on a drawn GDS |
| `tests/` | pytest tests of the measurement, guess, rule and datasheet scripts and of the drawn core, and the planted faults |
| `doc/` | design review, failure notes, datasheet and the pictures of the drawn blocks |
