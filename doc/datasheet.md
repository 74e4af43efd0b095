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
