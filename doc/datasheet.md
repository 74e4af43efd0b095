# bitshuntamp datasheet

bitshuntamp is a low-noise instrumentation amplifier IP for automotive and
battery-powered sensor chips, built on the sg13_hv devices of IHP SG13G2. It
amplifies the difference of INP and INN by 50, or by 20 with G20 high, and
adds it to REF. Its inputs work from 0.11 V below ground to 1.5 V, so it reads
a low-side shunt or a bridge whose ground has moved. It runs from 3.0 to
3.6 V over -40 to 125 C and draws about 0.7 mA.

The amplifier uses indirect current feedback. T1 converts the input into a
current and T2 does the same with a divided copy of the output, and the loop
drives the difference of the two currents to zero. Gm1 equals Gm2 by matching,
so the rppd divider alone sets the gain. T1 and T2 are drawn as one
common-centroid core and simulated from its extraction.

## Pins

| Pin | Range | Function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V, 0 V | supply |
| INP, INN | -0.11 to 1.5 V | inputs, each pin |
| REF | 0 to 1.5 V | output reference, from a low impedance |
| OUT | 0.05 V to VDD - 0.3 V | output, for 100 kOhm and 20 pF |
| SENSE | tied to OUT at the load | top of the feedback divider |
| G20 | VSS or VDD | low for gain 50, high for gain 20 |
| IBIAS | about 0.9 V | 10 uA into the pin |

## Operating conditions

| Condition | Value |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 125 C |
| bias current into IBIAS | 10 uA |
| load on OUT | 100 kOhm and 20 pF to VSS |
| source resistance of each input in the testbenches | 1 kOhm |
| corners judged in CI | tt (3.3 V, 27 C), ss_3v0_m40, ss_3v0_125, ff_3v6_125 (process, supply, temperature; resistors and capacitors at their slow or fast corner with the MOS) |

## Figures

Every row of the specification and the project's own rows, with the worst
figure over the corners the row names and, where a row has samples, over 30
fixed-seed mismatch samples. A row is judged on the transistors, with gm_core
from its C-only extraction and the other blocks from their schematics
("extracted core"), or by the model from its own block runs. A stretch row
gates nothing.

<!-- rows: written by tools/datasheet.py from a signoff run, not by hand -->
<!-- end of rows -->

## Curves

Every plot below is drawn by `make datasheet` (`tools/datasheet.py`) from
the tables of one `signoff run signoff/bitshuntamp.toml`, and its caption
names that command and the netlist behind it.

### Input noise

![input noise density](noise_density.png)

Input noise density from 0.1 Hz to 1 MHz at each corner, from the noise
testbench's .noise with the source resistors noiseless (solid, extracted
core), and the model's density from its block runs at the same corner
(dashed). The 1/f corner lies near 1 kHz, and the slow, hot corner is the
noisiest because the sinks' and input devices' transconductance falls with
temperature.

### Error budget over temperature

![error budget](error_budget.png)

Gain error, input offset, CMRR and the output error for 10 mV at the input,
from -40 to 125 C at each corner's process and supply. These come from the
model alone. The model bench runs its blocks at -40, 0, 27, 85 and 125 C,
so a line between those points is an interpolation. The shaded band is three
sigma of the random part, from the kit's mismatch parameters and the
sensitivities measured in the block runs.

### Loop gain

![loop gain](loop_gain.png)

Loop gain and phase by Tian's probe between OUT and SENSE, at the corner of
the lowest phase margin, with OUT servoed to each level of the loop
testbench (extracted core). The margin is lowest with OUT near VDD - 0.3 V,
where the output driver carries the least current.

### Closed-loop response

![closed-loop response](closed_loop.png)

Closed-loop response at gain 50 (solid) and gain 20 (dashed), at the corner
of the lowest bandwidth and at each output level of the ac testbench
(extracted core). With G20 high three more Miller capacitors join Y, so the
crossover and the bandwidth stay close to those at gain 50.

### Gain error over the mismatch run

![gain error](gain_error.png)

Gain error against 50, the worst of the three input and REF cases of the gain
testbench, for each of the 30 fixed-seed mismatch samples at each corner
(extracted core, one mismatch draw for each finger of the core).

### Output near ground

![output linearity](linearity.png)

Incremental gain against OUT with REF at 0 V, from a slow input ramp
(extracted core). The wide driver stays near weak inversion, so the gain is
within 2 % of 50 from a few tens of millivolts up.

### Drawn core

![gm_core](gm_core.png)

The T1/T2 core as drawn by `layout/gm_core.py` (`make picture`): both pairs
in interlocking comb wells, their split degeneration resistors on the centre
line and the two tails interleaved in one VDD well, every group on the
core's centre.

## Gain selection

G20 selects the divider tap (5 of 100 units instead of 2) through a
transmission gate in T2's gate path, which carries no DC current, and joins
three more 3 pF Miller capacitors to Y through an NMOS switch. With G20 low
those capacitors are held on OUT by a transmission gate, so they carry no
charge when they are switched in. The switch testbench toggles G20 through
1 kOhm with 20 ns edges at the peaks of the proof's 1 kHz sine, so the output
must jump by 0.3 V, and measures the time until OUT stays within 20 mV of
REF + G (INP - INN) at the new gain. The 20 mV band holds the 5 mV by which
the output lags at 1 kHz with the minimum bandwidth, and 15 mV of output
offset.

## Error and noise model

`model/` is a Python package that computes the gain error, offset, CMRR and
input noise of the amplifier from the relations of the indirect current
feedback loop. Every parameter comes from block simulations at the corner
being judged, so the model follows the process, supply and temperature of
each run, and no figure is typed in from an earlier one. It runs as the
command testbench `model` of `signoff/bitshuntamp.toml`
(`python3 -m model.bench`), which writes its own decks into the run folder
after the corner's model header and netlist. gm_core is therefore simulated
from its extraction, as in every other testbench.

At -40, 0, 27, 85 and 125 C, each at the corner's process and supply, four
short decks are run:

| Deck | Block and conditions | Taken by the model |
|---|---|---|
| stage | output_stage loaded with 100 kOhm and 20 pF and the divider, REF at 1.0 V, Y swept | Y with OUT at REF, the stage's gain, beta = R4 / (R3 + R4), the divider's resistance at FBP, the Miller capacitance, VBP |
| core_op | gm_core, XA and XB at 0.25 V | the current into XA and XB |
| summing | summing_stage fed with that current from ideal sources, Y held, with a replica of one sink and one mirror device | the current gains a_XA and a_XB into Y, the conductance at Y, the stage's own offset current, the levels of XA and XB, the replicas' gm |
| core | gm_core with XA and XB at the summing stage's levels, inputs through 1 kOhm, FBP through the divider's resistance | currents at -10, 0 and 10 mV on T1 and on T2, over the input common mode from -0.1 to 1.5 V, and with VBP 2 mV higher |

At the corner's own temperature the stage, summing and core decks also run
.noise from 0.1 Hz to 1 MHz, and a fifth deck runs the whole amplifier for
its offset (inputs at 0 V), its input noise density and its loop gain by
Tian's probe at OUT = REF. The bench prints these transistor figures beside
the model's, with the suffix `_tr`.

The core's currents reach Y through the summing stage, so the model works
with g_in = a_XA dI_XA/dVin + a_XB dI_XB/dVin, the current into Y per volt
of input, and with g_fb, the same per volt at FBP.

| Quantity | Relation |
|---|---|
| Gm1 / Gm2 as the loop sees it | -g_in / g_fb |
| loop gain T0 | beta g_fb R_Y A_out, with R_Y the resistance at Y and A_out the output stage's gain |
| crossover | beta g_fb / (2 pi Cm) |
| closed-loop gain G | (Gm1 / Gm2) (1 / beta) T0 / (1 + T0) |
| offset | I_Y / g_in, with I_Y the current left at Y when the inputs are shorted |
| CMRR | 1.6 V over the offset's peak-to-peak change across the common-mode sweep |
| input noise | each block's noise current at Y over g_in, the divider's noise at FBP times g_fb / g_in |

Each block's input noise is fitted as en^2 = white^2 + K / f^n. The kit's
PMOS flicker noise falls faster than 1/f (n is 1.13 for the core and 1.03 for
the summing stage), so n is fitted too, and the fit stays within 1.6 % of
the block's .noise from 0.1 Hz to 1 MHz. The integrated noise is that of the
fitted forms from 0.1 Hz to 10 kHz.

The block runs have no mismatch, so they give the systematic terms only. The
random terms are the kit's mismatch parameters, read from its sg13_hv MOS and
rppd model cards, times sensitivities from the block runs (a sink's
transconductance from a replica with its gate 1 mV higher, a tail's gm/I and
the change of Gm1 with it from VBP 2 mV higher, the degeneration drops, the
current gains into Y). Device sizes are read from `cells/`.

| Mismatch parameter (one sigma) | sg13_hv_pmos | sg13_hv_nmos | rppd |
|---|---|---|---|
| threshold, over sqrt(W L) | 4.5 mV um | 7 mV um | |
| current factor, over sqrt(W L) | 0.4 % um | 0.5 % um | |
| W and L of each instance | 3 nm | 3 nm | 0.01 um^1.5 over the root of the other side |
| sheet resistance, over sqrt(W L) | | | 1.5 % um |

Note that the 3 nm is drawn once for each instance, whatever its size. The
sinks are simulated from the schematic as one instance of 432 fingers, so
each takes the whole shift of its 2.8 um length. At typical that term alone
is 0.23 mV of the model's 0.33 mV offset sigma. The drawn core, one device a
finger, averages it away.

### Model figures per corner

<!-- model: written by tools/datasheet.py from the model testbench's logs, not by hand -->
<!-- end of model -->

The systematic offset is almost all the summing stage's own. Y, where the
output stage holds it, sits well below the mirror's diode node, and the
finite resistance at Y turns that difference into current. The gain error at
ff_3v6_125 is almost all Gm1 / Gm2, since T1 runs closer to its saturation
voltage than T2. One corner of the model testbench takes about 2 minutes on
one core, 30 s of which is the core's extraction.

The offset sigma is checked against the transistors at typical by two rows
and a goal: `offset_sigma` is the sigma of the offset testbench's signed
offset over its 30 mismatch samples, `model_offset_sigma` is the model's, and
the goal `offset_sigma_ratio` holds their ratio between 0.6 and 1.4, the
three-sigma spread of a sigma taken from 30 samples (13 % at one sigma). A
run of these two rows and the goal alone at tt gave 0.314 mV over the
samples, 0.327 mV from the model and a ratio of 0.96.

Each run leaves two tables in its folder (`spec/model/CORNER/`) for the
datasheet: `model_noise.dat` (the model's input noise density and each
block's share from 0.1 Hz to 1 MHz, with the transistors' beside it, in
nV/rtHz) and `model_budget.dat` (gain error, offset, CMRR and the output
error for 10 mV at the input against each temperature, systematic and one
sigma apart).

