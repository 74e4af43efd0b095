# bitshuntamp datasheet

bitshuntamp is a low-noise instrumentation amplifier IP for automotive and
battery-powered sensor chips, built on the sg13_hv devices of IHP SG13G2. It
amplifies the difference of INP and INN by 20, 50, 100 or 200, set by the
pins G1 and G0, and adds it to REF. Its inputs work from 0.11 V below ground to 1.5 V, so it reads
a low-side shunt or a bridge whose ground has moved. It runs from 3.0 to
3.6 V over -40 to 125 C and draws about 0.77 mA.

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
| G1, G0 | VSS or VDD | gain select: 00 for 50, 01 for 20, 10 for 100, 11 for 200 |
| IBIAS | about 0.9 V | 10 uA into the pin |

## Operating conditions

| Condition | Value |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 125 C |
| bias current into IBIAS | 10 uA |
| load on OUT | 100 kOhm and 20 pF to VSS |
| source resistance of each input in the testbenches | 1 kOhm |
| supply ramp in the start-up rows | VDD from 0 V to its level in 10 us, a straight ramp, with a gain pin held high rising beside it; the inputs, REF and IBIAS at their levels from the start. A faster ramp settles later |
| corners judged in CI | tt (3.3 V, 27 C), ss_3v0_m40, ss_3v0_125, ff_3v6_125 (process, supply, temperature; resistors and capacitors at their slow or fast corner with the MOS) |

## Figures

Every row of the specification and the project's own rows, with the worst
figure over the corners the row names and, where a row has samples, over 30
fixed-seed mismatch samples. A row is judged on the transistors, with gm_core
and the summing stage from the project's netlists of their C-only
extractions and the other blocks from their schematics ("extracted core and
summing stage"), or by the model from its own block runs. A stretch row
gates nothing.

<!-- rows: written by tools/datasheet.py from a signoff run, not by hand -->
Figures from signoff run signoff/bitshuntamp.toml, commit 06f8386. Transistor rows: extracted core and summing stage (the other blocks from their schematics). Model rows: the model's own block runs.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| function_tt: 1 kHz 10 mV peak differential sine, 1 kOhm source, -0.1 V common mode, 100 kOhm and 20 pF load, REF 1.0 V: output amplitude over input amplitude, typical | 49 to 51 | 49.985 | tt | extracted core and summing stage | met |
| function: the same proof at every corner | 49 to 51 | 49.929 | ff_3v6_125 | extracted core and summing stage | met |
| function_g20_tt: gain 20 selected by its pins: 1 kHz 10 mV peak differential sine, 1 kOhm source, -0.1 V common mode, 100 kOhm and 20 pF load, REF 1.0 V: output amplitude over input amplitude, typical | 19.6 to 20.4 | 19.995 | tt | extracted core and summing stage | met |
| function_g20: the gain-20 proof at every corner | 19.6 to 20.4 | 19.974 | ff_3v6_125 | extracted core and summing stage | met |
| gain_error: gain error against 50, untrimmed, worst of the mismatch run, every corner | at most 2 % | 0.36926 | ff_3v6_125 sample 22 | extracted core and summing stage | met |
| offset: input offset voltage, magnitude, untrimmed, worst of the mismatch run | at most 5 mV | 0.83073 | tt sample 12 | extracted core and summing stage | met |
| noise: input noise density at 10 kHz from .noise, source resistors excluded, every corner, extracted | at most 30 nV/rtHz | 20.186 | ss_3v0_125 | extracted core and summing stage | met |
| cmrr: DC CMRR over -0.1 to 1.5 V common mode, worst of the mismatch run | at least 70 dB | 117.39 | tt sample 6 | extracted core and summing stage | met |
| bandwidth: closed-loop -3 dB bandwidth at gain 50, every corner, extracted | at least 100 kHz | 227.99 | ss_3v0_125 | extracted core and summing stage | met |
| phase_margin: loop phase margin, every corner, extracted | at least 50 deg | 64.214 | ff_3v6_125 | extracted core and summing stage | met |
| supply_current: supply current at typical, 3.3 V and 27 C | at most 1.3 mA | 0.79997 | tt | extracted core and summing stage | met |
| noise_100hz: input noise density at 100 Hz, every corner | at most 80 nV/rtHz | 74.91 | ss_3v0_125 | extracted core and summing stage | met, stretch |
| cmrr_85: DC CMRR over -0.1 to 1.5 V common mode, worst of the mismatch run | at least 85 dB | 117.39 | tt sample 6 | extracted core and summing stage | met, stretch |
| startup: time from the end of the supply ramp until the output stays within 10 mV of its final value, every corner | at most 100 us | 4.0955 | ss_3v0_125 | extracted core and summing stage | met |
| model_noise: model's input noise density at 10 kHz against the transistors' .noise, every corner | at most 15 % | 0.22379 | ff_3v6_125 | model | met |
| gain_error_cm_low: gain error with inputs at -0.1 V and REF at 1.0 V, worst of the mismatch run | at most 2 % | 0.36926 | ff_3v6_125 sample 22 | extracted core and summing stage | met |
| gain_error_cm_high: gain error with inputs at 1.485 V (INP up to 1.5 V) and REF at 0 V, where the T1 tail has the least voltage across it | at most 2 % | 0.33928 | ss_3v0_m40 sample 22 | extracted core and summing stage | met |
| gain_error_ref_high: gain error with inputs at -0.1 V and REF at 1.5 V, where the T2 tail has the least voltage across it | at most 2 % | 0.36434 | ss_3v0_m40 sample 17 | extracted core and summing stage | met |
| cmrr_corners: DC CMRR over -0.1 to 1.5 V common mode, worst of the mismatch run, every corner | at least 70 dB | 109.52 | ff_3v6_125 sample 14 | extracted core and summing stage | met |
| cmrr_85_corners: DC CMRR over -0.1 to 1.5 V common mode, worst of the mismatch run, every corner | at least 85 dB | 109.52 | ff_3v6_125 sample 14 | extracted core and summing stage | met, stretch |
| cmrr_low_end: DC CMRR from the end-point slope of the output over -0.1 to -0.05 V common mode, worst of the mismatch run, every corner | at least 70 dB | 84.332 | ff_3v6_125 sample 17 | extracted core and summing stage | met |
| cmrr_85_low_end: DC CMRR from the end-point slope of the output over -0.1 to -0.05 V common mode, worst of the mismatch run, every corner | at least 85 dB | 84.332 | ff_3v6_125 sample 17 | extracted core and summing stage | missed, stretch |
| cmrr_high_end: DC CMRR from the end-point slope of the output over 1.45 to 1.5 V common mode, worst of the mismatch run, every corner | at least 70 dB | 107.98 | ss_3v0_m40 sample 6 | extracted core and summing stage | met |
| cmrr_85_high_end: DC CMRR from the end-point slope of the output over 1.45 to 1.5 V common mode, worst of the mismatch run, every corner | at least 85 dB | 107.98 | ss_3v0_m40 sample 6 | extracted core and summing stage | met, stretch |
| cmrr_1k: 1 kHz differential gain over common-mode gain, inputs at -0.1 V through 1 kOhm each, REF 1.0 V, worst of the mismatch run, every corner | at least 70 dB | 76.751 | ff_3v6_125 sample 14 | extracted core and summing stage | met |
| cmrr_85_1k: 1 kHz differential gain over common-mode gain, inputs at -0.1 V through 1 kOhm each, REF 1.0 V, worst of the mismatch run, every corner | at least 85 dB | 76.751 | ff_3v6_125 sample 14 | extracted core and summing stage | missed, stretch |
| cmrr_10k: 10 kHz differential gain over common-mode gain, inputs at -0.1 V through 1 kOhm each, REF 1.0 V, worst of the mismatch run, every corner | at least 70 dB | 76.801 | ff_3v6_125 sample 17 | extracted core and summing stage | met |
| cmrr_85_10k: 10 kHz differential gain over common-mode gain, inputs at -0.1 V through 1 kOhm each, REF 1.0 V, worst of the mismatch run, every corner | at least 85 dB | 76.801 | ff_3v6_125 sample 17 | extracted core and summing stage | missed, stretch |
| offset_corners: input offset voltage, magnitude, untrimmed, worst of the mismatch run, every corner | at most 5 mV | 0.93507 | ss_3v0_125 sample 12 | extracted core and summing stage | met |
| t1_margin: T1 source-drain voltage above its saturation voltage, INN at -0.11 V | at least 30 mV | 60.556 | ff_3v6_125 | extracted core and summing stage | met |
| sink_margin: sink drain-source voltage above its saturation voltage, INN at -0.11 V | at least 30 mV | 67.782 | ss_3v0_m40 | extracted core and summing stage | met |
| bias_margin: drain-source voltage of the VBO and VBPC leg mirrors XMN2 and XMN3 above their saturation voltage | at least 30 mV | 52.18 | ss_3v0_m40 | extracted core and summing stage | met |
| vol: lowest output with REF at 1.5 V and 100 mV of overdrive | at most 50 mV | 15.792 | ss_3v0_125 | extracted core and summing stage | met |
| voh_drop: VDD minus the highest output with REF at 0 V and 100 mV of overdrive | at most 300 mV | 152.05 | ff_3v6_125 | extracted core and summing stage | met |
| vlin: lowest output above which the incremental gain stays within 2% of 50, REF at 0 V | at most 50 mV | 30.236 | ss_3v0_125 | extracted core and summing stage | met, stretch |
| startup_state: final output against REF + G x 10 mV after the supply ramp, worst of gain 50 (inputs at -0.1 V, REF 1.0 V, OUT to 1.5 V), gain 20 (inputs at 1.4 V, REF 0 V, OUT to 0.2 V) and gain 200 (inputs at 1.4 V, REF 0 V, OUT to 2.0 V) | at most 50 mV | 1.5968 | ss_3v0_m40 | extracted core and summing stage | met |
| cm_depth: depth below ground to which the input common mode can go with the incremental gain within 2% of 50 at every 5 mV step from 0 V, REF 1.0 V | at least 150 mV | 167.32 | ff_3v6_125 | extracted core and summing stage | met, stretch |
| psrr_dc: input-referred shift of (OUT - REF) / 50 as VDD goes from 3.0 to 3.6 V, inputs at -0.1 V, REF 1.0 V, every corner | at least 90 dB | 104.58 | ff_3v6_125 | extracted core and summing stage | met, stretch |
| psrr_1k: 1 kHz ripple on VDD against the output ripple over 50, inputs at -0.1 V, REF 1.0 V, every corner | at least 90 dB | 99.818 | ff_3v6_125 | extracted core and summing stage | met, stretch |
| offset_sigma: sigma of the signed input offset over the mismatch run, inputs at 0 V | at most 1.67 mV | 0.26877 | tt, sigma of 30 samples | extracted core and summing stage | met |
| model_offset_sigma: the model's random input offset, one sigma, from the kit's mismatch parameters and the sensitivities of the block runs | at most 1.67 mV | 0.24373 | tt | model | met |
| gain_error_g20_cm_low: gain error against 20 with inputs at -0.0975 V (the lower pin down to -0.11 V) and REF at 1.0 V, worst of the mismatch run | at most 2 % | 0.29058 | ff_3v6_125 sample 12 | extracted core and summing stage | met |
| gain_error_g20_cm_high: gain error against 20 with inputs at 1.4625 V (INP up to 1.5 V) and REF at 0 V, worst of the mismatch run | at most 2 % | 0.32789 | ss_3v0_m40 sample 12 | extracted core and summing stage | met |
| gain_error_g20_ref_high: gain error against 20 with inputs at -0.0975 V and REF at 1.5 V, worst of the mismatch run | at most 2 % | 0.29289 | ss_3v0_m40 sample 2 | extracted core and summing stage | met |
| noise_g20: input noise density at 10 kHz at gain 20, source resistors excluded, every corner | at most 30 nV/rtHz | 21.828 | ss_3v0_125 | extracted core and summing stage | met |
| bandwidth_g20: closed-loop -3 dB bandwidth at gain 20, worst of OUT at 50 mV, 100 mV and REF, every corner | at least 100 kHz | 183.57 | ss_3v0_125 | extracted core and summing stage | met |
| phase_margin_g20: loop phase margin at gain 20, worst of OUT at 50, 100 and 250 mV, at REF and at VDD - 0.3 V, every corner | at least 50 deg | 66.547 | ff_3v6_125 | extracted core and summing stage | met |
| voh_drop_g20: VDD minus the highest output at gain 20, REF at 0 V and an input asking for VDD + 0.1 V, pins at 0 V and up to 0.185 V | at most 300 mV | 152.33 | ff_3v6_125 | extracted core and summing stage | met |
| function_g100_tt: gain 100 selected by its pins: 1 kHz 5 mV peak differential sine, 1 kOhm source, -0.1 V common mode, 100 kOhm and 20 pF load, REF 1.0 V: output amplitude over input amplitude, typical | 98 to 102 | 99.961 | tt | extracted core and summing stage | met |
| function_g100: the gain-100 proof at every corner | 98 to 102 | 99.844 | ff_3v6_125 | extracted core and summing stage | met |
| gain_error_g100: gain error against 100, worst of inputs at -0.1 V with REF at 1.0 V and at 1.5 V, and inputs up to 1.5 V with REF at 0 V, each over an output span of 0.5 V, worst of the mismatch run | at most 2 % | 0.45073 | ss_3v0_m40 sample 16 | extracted core and summing stage | met |
| noise_g100: input noise density at 10 kHz at gain 100, source resistors excluded, every corner | at most 30 nV/rtHz | 19.585 | ss_3v0_125 | extracted core and summing stage | met |
| noise_100hz_g100: input noise density at 100 Hz at gain 100, every corner | at most 80 nV/rtHz | 74.75 | ss_3v0_125 | extracted core and summing stage | met, stretch |
| bandwidth_g100: closed-loop -3 dB bandwidth at gain 100, worst of OUT at 50 mV, 100 mV and REF, every corner | at least 100 kHz | 167.1 | ss_3v0_125 | extracted core and summing stage | met |
| phase_margin_g100: loop phase margin at gain 100, worst of OUT at 50, 100 and 250 mV, at REF and at VDD - 0.3 V, every corner | at least 50 deg | 70.629 | ff_3v6_125 | extracted core and summing stage | met |
| voh_drop_g100: VDD minus the highest output at gain 100, REF at 0 V and an input asking for VDD + 0.1 V | at most 300 mV | 152.67 | ff_3v6_125 | extracted core and summing stage | met |
| function_g200_tt: gain 200 selected by its pins: 1 kHz 2.5 mV peak differential sine, 1 kOhm source, -0.1 V common mode, 100 kOhm and 20 pF load, REF 1.0 V: output amplitude over input amplitude, typical | 196 to 204 | 199.89 | tt | extracted core and summing stage | met |
| function_g200: the gain-200 proof at every corner | 196 to 204 | 199.63 | ff_3v6_125 | extracted core and summing stage | met |
| gain_error_g200: gain error against 200, worst of inputs at -0.1 V with REF at 1.0 V and at 1.5 V, and inputs up to 1.5 V with REF at 0 V, each over an output span of 0.5 V, worst of the mismatch run | at most 2 % | 0.50681 | ff_3v6_125 sample 20 | extracted core and summing stage | met |
| noise_g200: input noise density at 10 kHz at gain 200, source resistors excluded, every corner | at most 30 nV/rtHz | 19.273 | ss_3v0_125 | extracted core and summing stage | met |
| noise_100hz_g200: input noise density at 100 Hz at gain 200, every corner | at most 80 nV/rtHz | 74.669 | ss_3v0_125 | extracted core and summing stage | met, stretch |
| bandwidth_g200: closed-loop -3 dB bandwidth at gain 200, worst of OUT at 50 mV, 100 mV and REF, every corner | at least 100 kHz | 146.34 | ss_3v0_125 | extracted core and summing stage | met |
| phase_margin_g200: loop phase margin at gain 200, worst of OUT at 50, 100 and 250 mV, at REF and at VDD - 0.3 V, every corner | at least 50 deg | 71.691 | ff_3v6_125 | extracted core and summing stage | met |
| voh_drop_g200: VDD minus the highest output at gain 200, REF at 0 V and an input asking for VDD + 0.1 V | at most 300 mV | 152.81 | ff_3v6_125 | extracted core and summing stage | met |
| gain_change_settle: the pins taken through 50, 20, 50, 100, 50, 200, 20, 100, 20, 200, 100, 200 and 50, one change every 5.5 us through 1 kOhm with 20 ns edges, REF at 0 V, with the input that puts OUT at VDD - 0.3 V at gain 200 (G1 5 ns ahead of G0 where both move) and with the input that puts OUT at 0.05 V at gain 20 (G1 5 ns behind). Time from the first pin edge of each change until OUT stays within 20 mV of REF + G (INP - INN) at the new gain plus OUT's own offset there, worst change. | at most 4.3 us | 2.9425 | ff_3v6_125 | extracted core and summing stage | met |
| gain_change_excursion: the same changes: how far OUT goes outside the span between its levels at the old and the new gain, worst change | at most 50 mV | 16.532 | ss_3v0_m40 | extracted core and summing stage | met |
| gain_change_park_low: lowest level of the Miller banks' nodes YC1 to YC3 or their park node YP over the gain changes, so that none goes more than 0.2 V below VSS | at least -200 mV | 928.37 | ff_3v6_125 | extracted core and summing stage | met |
| gain_change_park_top: VDD minus the highest level of YC1 to YC3 or YP over the gain changes, so that none goes more than 0.2 V above VDD | at least -200 mV | 1248.8 | ss_3v0_m40 | extracted core and summing stage | met |
| switch_settle: the gain pins driven through 1 kOhm with 20 ns edges: G0 raised and lowered at the peaks of the proof's sine (gain 50 to 20 and back), and a change of gain 1.5 us after an input step (5 ns, through 1 kOhm) that takes OUT from VDD - 0.3 V to 0.1 V with REF at 1.5 V, or back with REF at 0 V, at the first gain. The changes after a step go into gain 20 from each other gain and out of gain 200 into each other gain, both ways, and gain 50 to 20 also with the other REF. Time from the first pin edge of each change until OUT stays within 20 mV of REF + G (INP - INN) at the new gain plus OUT's own offset there, which is taken at the end of the segment, worst change. The band holds the 5 mV that the output lags at 1 kHz with the minimum 100 kHz bandwidth. The limit is the time a single pole at 100 kHz takes to settle the 0.3 V jump of the sine case into 20 mV, ln(15) / (2 pi 100 kHz). | at most 4.3 us | 1.9995 | ss_3v0_125 | extracted core and summing stage | met |
| switch_excursion: the same edges: how far OUT goes outside the span between its levels at the old and the new gain after each edge, worst edge. Each level is REF + G (INP - INN) plus OUT's own offset at that gain, the old one taken where OUT was last settled before the edge (for the cases after an input step, the DC start). | at most 50 mV | 38.443 | ss_3v0_125 | extracted core and summing stage | met |
| switch_settle_mismatch: switch_settle over 10 mismatch samples, worst sample | at most 4.3 us | 1.656 | ss_3v0_m40 sample 7 | extracted core and summing stage | met |
| switch_excursion_mismatch: switch_excursion over 10 mismatch samples, worst sample | at most 50 mV | 25.752 | ss_3v0_m40 sample 3 | extracted core and summing stage | met |
| switch_park_low: lowest level of the Miller banks' nodes YC1 to YC3 or their park node YP over every switch case, so that none goes more than 0.2 V below VSS | at least -200 mV | 469.38 | ff_3v6_125 | extracted core and summing stage | met |
| switch_park_top: VDD minus the highest level of YC1 to YC3 or YP over every switch case, so that none goes more than 0.2 V above VDD | at least -200 mV | 1237 | ss_3v0_m40 | extracted core and summing stage | met |
| step_delay: time from the edge of the differential source, ahead of the 1 kOhm resistors, until OUT has moved 10 % of the way to REF + G (INP - INN), from OUT at its floor (REF 0 V, -20 mV at the input) to 1.0 V and from OUT at its top (REF 1.5 V, an input asking for VDD + 2.0 V) to 2.0 V, common mode 0 V, 5 ns input edges, at gain 50 and 20, worst case | at most 0.3 us | 0.25894 | ss_3v0_125 | extracted core and summing stage | met |
| step_overshoot: the same steps: how far OUT goes past REF + G (INP - INN) after the edge, worst case | at most 50 mV | 33.755 | tt | extracted core and summing stage | met |
| step_kick: the same steps: how far OUT first moves away from REF + G (INP - INN) after the edge, before it has moved 10 % of the way, worst case | at most 50 mV | 9.7629 | ss_3v0_125 | extracted core and summing stage | met |
| step_deep_delay: as step_delay, from the largest differential that keeps each pin within -0.11 to 1.5 V (INP 1.5 V and INN -0.11 V at the top, the reverse at the floor, common mode 0.695 V throughout). T1's tail must slew about 0.8 V back as well. | at most 0.5 us | 0.3687 | ss_3v0_125 | extracted core and summing stage | met |
| step_deep_overshoot: the same deep steps: how far OUT goes past REF + G (INP - INN) after the edge, worst case | at most 50 mV | 16.47 | ff_3v6_125 | extracted core and summing stage | met |
| step_deep_kick: the same deep steps: how far OUT first moves away from REF + G (INP - INN) after the edge, worst case | at most 50 mV | 21.235 | ss_3v0_125 | extracted core and summing stage | met |
| step_end: the same steps: how far OUT is from REF + G (INP - INN) over the last 20 % of its record, so that the overshoot and kick are read on a finished step, worst case | at most 20 mV | 0.64369 | ss_3v0_m40 | extracted core and summing stage | met |
| step_deep_end: the same deep steps: how far OUT is from REF + G (INP - INN) over the last 20 % of its record, worst case | at most 20 mV | 0.97095 | ss_3v0_125 | extracted core and summing stage | met |
| step_park_low: lowest level of YC1 to YC3 or YP over every step case, so that none goes more than 0.2 V below VSS | at least -200 mV | 979.6 | ff_3v6_125 | extracted core and summing stage | met |
| step_park_top: VDD minus the highest level of YC1 to YC3 or YP over every step case, so that none goes more than 0.2 V above VDD | at least -200 mV | 1269.6 | ss_3v0_m40 | extracted core and summing stage | met |
| step_deep_park_low: lowest level of YC1 to YC3 or YP over every deep step case, so that none goes more than 0.2 V below VSS | at least -200 mV | 674.88 | ff_3v6_125 | extracted core and summing stage | met |
| step_deep_park_top: VDD minus the highest level of YC1 to YC3 or YP over every deep step case, so that none goes more than 0.2 V above VDD | at least -200 mV | 1252.4 | ss_3v0_m40 | extracted core and summing stage | met |
| step_high_gain_delay: as step_delay, at gains 100 and 200, worst case | at most 0.3 us | 0.28692 | ss_3v0_125 | extracted core and summing stage | met |
| step_high_gain_overshoot: the same steps at gains 100 and 200: how far OUT goes past REF + G (INP - INN) after the edge, worst case | at most 50 mV | 32.425 | ss_3v0_m40 | extracted core and summing stage | met |
| step_high_gain_kick: the same steps at gains 100 and 200: how far OUT first moves away from REF + G (INP - INN) after the edge, before it has moved 10 % of the way, worst case | at most 50 mV | 0.86032 | ss_3v0_125 | extracted core and summing stage | met |
| step_high_gain_end: the same steps at gains 100 and 200: how far OUT is from REF + G (INP - INN) over the last 20 % of its record, worst case | at most 20 mV | 2.9031 | ss_3v0_125 | extracted core and summing stage | met |
| step_high_gain_park_low: lowest level of YC1 to YC3 or YP over the same steps | at least -200 mV | 998.81 | ff_3v6_125 | extracted core and summing stage | met |
| step_high_gain_park_top: VDD minus the highest level of YC1 to YC3 or YP over the same steps | at least -200 mV | 1260.6 | ss_3v0_m40 | extracted core and summing stage | met |
| step_deep_high_gain_delay: as step_deep_delay, at gains 100 and 200, worst case | at most 0.5 us | 0.14143 | ss_3v0_125 | extracted core and summing stage | met |
| step_deep_high_gain_overshoot: the same steps at gains 100 and 200: how far OUT goes past REF + G (INP - INN) after the edge, worst case | at most 50 mV | 1263.1 | ss_3v0_125 | extracted core and summing stage | missed |
| step_deep_high_gain_kick: the same steps at gains 100 and 200: how far OUT first moves away from REF + G (INP - INN) after the edge, before it has moved 10 % of the way, worst case | at most 50 mV | 4.8481 | ss_3v0_125 | extracted core and summing stage | met |
| step_deep_high_gain_end: the same steps at gains 100 and 200: how far OUT is from REF + G (INP - INN) over the last 20 % of its record, worst case | at most 20 mV | 6.3377 | ss_3v0_125 | extracted core and summing stage | met |
| step_deep_high_gain_park_low: lowest level of YC1 to YC3 or YP over the same steps | at least -200 mV | 427.62 | ff_3v6_125 | extracted core and summing stage | met |
| step_deep_high_gain_park_top: VDD minus the highest level of YC1 to YC3 or YP over the same steps | at least -200 mV | 1222.4 | ss_3v0_m40 | extracted core and summing stage | met |
| startup_g200: time from the end of the supply ramp until the output stays within 10 mV of its final value at gain 200, inputs at 1.4 V, REF 0 V, OUT to 2.0 V, every corner | at most 100 us | 4.0955 | ss_3v0_125 | extracted core and summing stage | met |
| startup_state_g200: final output against 2.0 V after the supply ramp at gain 200, inputs at 1.4 V, REF 0 V, every corner | at most 50 mV | 1.5968 | ss_3v0_m40 | extracted core and summing stage | met |
| model_noise_g20: model's input noise density at 10 kHz at gain 20 against the transistors' .noise, every corner | at most 15 % | 0.17454 | ff_3v6_125 | model | met |
| model_noise_g100: model's input noise density at 10 kHz at gain 100 against the transistors' .noise, every corner | at most 15 % | 0.23824 | ff_3v6_125 | model | met |
| model_noise_g200: model's input noise density at 10 kHz at gain 200 against the transistors' .noise, every corner | at most 15 % | 0.24483 | ff_3v6_125 | model | met |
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
(dashed). The 1/f corner lies between 1 and 2 kHz, and the slow, hot corner
is the noisiest because Gm1 is lowest there (0.73 mS against 0.90 mS at
typical). Above 100 kHz the transistors' density rises as the loop gain
falls, which the model's white and flicker terms leave out, so the model is
held to the transistors at 10 kHz and below.

![input noise at each gain](noise_gains.png)

Input noise density at each gain at the model's first corner, from the
model testbench's own whole-amplifier .noise (solid) and the model (dashed).
A higher gain takes less of its noise from the divider, so gains 100 and 200
are a little quieter than gain 50, and gain 20 a little noisier.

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
testbench (extracted core and summing stage). The margin is lowest with OUT near VDD - 0.3 V,
where the output driver carries the least current.

### Closed-loop response

![closed-loop response](closed_loop.png)

Closed-loop response at each gain, at the corner of the lowest gain-50
bandwidth and at each output level of the ac testbench (extracted core and
summing stage). Each gain switches in about as much Miller capacitance as
keeps the loop's crossover near gain 50's, so the bandwidths stay within a
factor of two of each other.

### Gain error over the mismatch run

![gain error](gain_error.png)

Gain error against 50, the worst of the three input and REF cases of the gain
testbench, for each of the 30 fixed-seed mismatch samples at each corner
(drawn core and summing stage, one mismatch draw for each drawn transistor).

### Output near ground

![output linearity](linearity.png)

Incremental gain against OUT with REF at 0 V, from a slow input ramp
(extracted core and summing stage). The wide driver stays near weak inversion, so the gain is
within 2 % of 50 from a few tens of millivolts up.

### Drawn blocks

![gm_core](gm_core.png)

The T1/T2 core as drawn by `layout/gm_core.py` (`make picture`): both pairs
in interlocking comb wells, their split degeneration resistors in two bar
rows on the centre line, the two tails interleaved in one ring-shaped VDD
well, and the Metal3 trunks in channels clear of every gate. The lower half
is the upper half turned with each pair's halves exchanged, so every group
sits on the core's centre with the same second moments and each matched
pair of nets carries the same capacitance.

![summing_stage](summing_stage.png)

The summing stage as drawn by `layout/summing_stage.py`: the sinks in ABBA
rows with their rppd bars interleaved in two rows, the mirror interdigitated
on the centre line, and the catches, levels, floor and boost in two side
columns.

## Gain selection

| G1 | G0 | Gain | Divider tap above REF | Miller capacitance on Y |
|---|---|---|---|---|
| 0 | 0 | 50 | 2 of 100 units | 6 pF |
| 0 | 1 | 20 | 5 units | 19.5 pF |
| 1 | 0 | 100 | 1 unit | 3.75 pF |
| 1 | 1 | 200 | 0.5 unit | 2 pF |

The divider is 100 units of 1 kOhm from SENSE to REF at every gain, and the
bottom unit is split into two halves of two whole units in parallel for the
gain-200 tap. A decoder of sg13_hv gates selects one transmission gate per
tap in T2's gate path, which carries no DC current. The output stage has its
own decoder for three banks of Miller capacitance (1.75 pF below gain 200,
2.25 pF at gains 50 and 20, and 13.5 pF at gain 20) beside 2 pF that stays
on Y. A bank that is off waits between OUT and YP, which a class-AB follower
holds at a replica of Y's level at mid-range output current, so little
charge moves onto Y when it is switched in, even shortly after a
full-range output step.

The pins may change together or one after the other while a signal is
applied. Two testbenches drive them through 1 kOhm with 20 ns edges. The
gain-change testbench takes DC inputs, REF at 0 V, through 50, 20, 50, 100,
50, 200, 20, 100, 20, 200, 100, 200 and 50, every ordered pair once, with
the input that puts OUT at VDD - 0.3 V at gain 200 (G1 5 ns ahead of G0 where
both move) and with the input that puts OUT at 0.05 V at gain 20 (G1 5 ns
behind). The switch testbench raises and lowers G0 near the peaks of the
proof's sine, and changes the gain 1.5 us after OUT has stepped across its
whole range (down with REF at 1.5 V, up with REF at 0 V): into gain 20 from
every other gain and out of gain 200 into every other gain. Both measure the
time from the first pin edge until OUT stays within 20 mV of its new settled
level, and how far OUT goes outside the span between its old and new levels,
against the run's own levels so that the offset of a mismatch sample does
not count.

| Testbench | Settling, worst | Excursion, worst |
|---|---|---|
| gain change, every ordered pair | 2.94 us (20 to 200, ff_3v6_125) | 16.5 mV (100 to 20, ss_3v0_m40) |
| switch, under the sine and after a step | 2.00 us (200 to 20 after a step up, ss_3v0_125) | 38.4 mV (50 to 20 after a step down at REF 0 V, ss_3v0_125) |
| switch, 10 mismatch samples at ss_3v0_m40 | 1.66 us | 25.8 mV |

Figures from the CI run of commit 06f8386 (extracted core and summing
stage). The limits are 4.3 us and 50 mV.

## Output at its rails

Y is clamped on both sides, so an overload at either end of the output
range leaves no node far from where the loop needs it. For each side a
comparator (a pair with a current-mirror load) compares Y with a replica
level and drives the gate of an NMOS clamp between the rails. The replica
stacks a copy of the output follower at its own density on a copy of the
driver, so the levels follow process and temperature. The upper level sits
34 to 73 mV above Y at OUT = 50 mV with REF at 1.5 V, where the driver
carries its largest current, and the lower one 45 to 84 mV below Y at
VDD - 0.3 V with REF at 0 V, where it carries its smallest (schematic, four
corners). Inside the range each clamp's gate sits a volt or more below its
threshold. At a rail the comparator holds Y within a few millivolts of its
level while the clamp carries the whole mirror current.

Each clamp's own loop is compensated, 1 pF from Y to the upper clamp's gate
and 0.3 pF on the lower one's, so that Y does not ring while OUT is held at
a rail at gain 50.

An input far beyond a rail would also flood a fold node: T1's whole tail
and T2's share can exceed its sink by up to 240 uA. An NMOS catch on XA
and on XB, behind a comparator against a replica level 42 to 66 mV above
their range, takes that excess. A floor feeds both nodes equally while
their mean falls below a second replica level, which happens when a
common-mode jump at the input leaves T1 off until its tail has recharged,
and on the same signal a PMOS adds 220 to 320 uA to T1's tail so that T1
conducts again within 0.1 us. In range these leak 2.5 nA, 1.5 nA and
16.5 nA (ff_3v6_125).

The step testbenches hold OUT at its floor (REF 0 V, -20 mV at the input) or
at its top (REF 1.5 V, an input asking for VDD + 2.0 V) at DC, then step
the input through 1 kOhm to ask for 1.0 V or 2.0 V, at every gain. In the
run of the table above OUT moves 10 % of its way within 0.259 us of the
source's edge at gains 50 and 20 (ss_3v0_125) and within 0.287 us at gains
100 and 200 (ss_3v0_125, from the top at gain 200), and overshoots by at
most 33.8 mV (tt) and 32.4 mV (ss_3v0_m40). From the largest differential
that the pins allow (INP at 1.5 V and INN at -0.11 V at the top, the reverse
at the floor, stepping back at a 0.695 V common mode) it takes at most
0.369 us at gains 50 and 20 (ss_3v0_125), with at most 16.5 mV of
overshoot. At gains 100 and 200 that deep step is quick (0.141 us) but from
the top it overshoots by up to 1263 mV at gain 200, because the small Miller
capacitance lets OUT follow the fold nodes' recovery from the overload. That
row is open. The cost is at the rails themselves: VOL is 14 to 16 mV and
VDD - VOH up to 153 mV at every gain, both well inside their rows.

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
testbenches simulate each drawn transistor (one PCell of ng fingers) as one
device, as the kit simulates a schematic device of ng fingers. Each sink is
drawn as 12 transistors of 20 fingers, so it takes 12 draws of that shift
where the schematic's one device took one, and the model counts the same
devices in the simulated netlist. In a model run at typical made before the
second cascode, with the sinks from the schematic (`signoff sim
signoff/bitshuntamp.toml model --corner tt`), that term alone was 0.23 mV of
the model's 0.33 mV offset sigma.

### Model figures per corner

<!-- model: written by tools/datasheet.py from the model testbench's logs, not by hand -->
From the model testbench of signoff run signoff/bitshuntamp.toml, commit 06f8386, with its block runs on the extracted core and summing stage and the other blocks' schematics.

| Figure | tt | ss_3v0_m40 | ss_3v0_125 | ff_3v6_125 |
|---|---|---|---|---|
| input noise at 10 kHz, model (nV/rtHz) | 15.75 | 13.6 | 20.22 | 19.06 |
| input noise at 10 kHz, transistors (nV/rtHz) | 15.72 | 13.59 | 20.19 | 19.01 |
| model against transistors at 10 kHz (%) | 0.1609 | 0.1098 | 0.1798 | 0.2238 |
| input noise at 100 Hz, model (nV/rtHz) | 60.43 | 53.81 | 74.88 | 70.29 |
| input noise at 100 Hz, transistors (nV/rtHz) | 60.44 | 53.79 | 74.91 | 70.34 |
| noise 0.1 Hz to 10 kHz, model (uV rms) | 2.577 | 2.273 | 3.234 | 3.036 |
| noise 0.1 Hz to 10 kHz, transistors (uV rms) | 2.581 | 2.278 | 3.24 | 3.04 |
| share of the core at 10 kHz (%) | 36.04 | 36.77 | 36.18 | 35.58 |
| share of the summing stage at 10 kHz (%) | 50.19 | 47.68 | 51.02 | 52.79 |
| share of the divider at 10 kHz (%) | 13.78 | 15.55 | 12.8 | 11.63 |
| Gm1 (mS) | 0.8965 | 0.9529 | 0.7273 | 0.7997 |
| Gm1 / Gm2 | 0.9998 | 1 | 0.9996 | 0.9982 |
| loop gain T0, model (dB) | 81.66 | 82.26 | 80.03 | 79.33 |
| loop gain T0, transistors (dB) | 81.22 | 81.98 | 79.17 | 76.39 |
| crossover, model (kHz) | 457.6 | 441.7 | 337.7 | 453.8 |
| crossover, transistors (kHz) | 442.4 | 429.1 | 325.7 | 433.8 |
| gain error, systematic (%) | -0.02994 | 0.007416 | -0.04615 | -0.1909 |
| gain error, one sigma (%) | 0.129 | 0.1315 | 0.1269 | 0.1264 |
| offset, systematic, model (mV) | 0.0007486 | 0.001748 | 0.001992 | -0.0008047 |
| offset, systematic, transistors (mV) | 0.0007509 | 0.00175 | -0.0004959 | -0.002793 |
| offset, one sigma (mV) | 0.2437 | 0.2413 | 0.267 | 0.2517 |
| CMRR, systematic (dB) | 150.2 | 145.1 | 145 | 142.9 |
| output error for 10 mV in, systematic (mV) | -0.1119 | 0.1247 | -0.1274 | -0.9902 |
| output error, one sigma (mV) | 12.2 | 12.08 | 13.36 | 12.6 |
<!-- end of model -->

The systematic offset is under 0.06 mV at every corner, since the second
cascode on the mirror's diode side holds both cascode drains near the level
of Y. Before that cascode, the diode node sat about 1 V above Y and the
summing stage alone gave -0.10 mV at typical. The random offset, 0.24 to
0.27 mV at one sigma, is mostly the sinks'. It was 0.33 mV while the sinks
were simulated from the schematic, each taking the kit's per-instance W and
L shift once (see the note under the mismatch table). The gain error at
ff_3v6_125 is almost all Gm1 / Gm2, since T1 runs closer to its saturation
voltage than T2. One corner of the model testbench took 114 to 134 s on one
core in the run of the table above.

The offset sigma is checked against the transistors at typical by two rows
and a goal: `offset_sigma` is the sigma of the offset testbench's signed
offset over its 30 mismatch samples, `model_offset_sigma` is the model's, and
the goal `offset_sigma_ratio` holds their ratio between 0.6 and 1.4, the
three-sigma spread of a sigma taken from 30 samples (13 % at one sigma). In
the run of the table above, the samples gave 0.269 mV, the model 0.244 mV,
and the ratio 1.11.

Each run leaves two tables in its folder (`spec/model/CORNER/`) for the
datasheet: `model_noise.dat` (the model's input noise density and each
block's share from 0.1 Hz to 1 MHz, with the transistors' beside it, in
nV/rtHz) and `model_budget.dat` (gain error, offset, CMRR and the output
error for 10 mV at the input against each temperature, systematic and one
sigma apart).

