# Small-signal figures of measure.py (AC CMRR, loop margin and closed-loop bandwidth)

import math

import numpy as np

from measure_common import (MeasureError, _increasing, _named_files, _positive, _real, _same_length,
                            _tolerance, _vector, blame, load)


# Crossing of a level

def _log_crossing(frequency, magnitude, level):
    # The crossing is placed on a straight line in log frequency against log
    # magnitude between the first sample at or below the level and the one before.
    below = np.flatnonzero(magnitude <= level)
    if below.size == 0:
        return None
    after = below[0]
    before = after - 1
    if magnitude[after] <= 0:
        raise MeasureError(f"magnitude is zero at {frequency[after]:.4g} Hz")
    fraction = (math.log(magnitude[before] / level)
                / math.log(magnitude[before] / magnitude[after]))
    crossing = math.exp(math.log(frequency[before])
                        + fraction * math.log(frequency[after] / frequency[before]))
    return crossing, before, fraction


# cmrr: rejection at each AC frequency

# The differential response must come out near the nominal gain, which catches
# a table whose two responses are swapped.
DIFFERENTIAL_SPREAD = 0.1


def cmrr_ac_db(frequency, vout_cm, vout_dm, at, nominal):
    frequency, vout_cm = _response(frequency, vout_cm, "vout_cm")
    _, vout_dm = _response(frequency, vout_dm, "vout_dm")
    _positive("frequency", at)
    _positive("nominal gain", nominal)
    match = np.flatnonzero(np.abs(frequency / at - 1.0) < 1e-6)
    if match.size != 1:
        raise MeasureError(f"no point at {at:g} Hz")

    differential = abs(vout_dm[match[0]])
    common = abs(vout_cm[match[0]])
    if abs(differential / nominal - 1.0) > DIFFERENTIAL_SPREAD:
        raise MeasureError(f"differential gain {differential:.4g} at {at:g} Hz, "
                           f"{nominal:g} within {100 * DIFFERENTIAL_SPREAD:g} % is expected")
    if common == 0:
        raise MeasureError(f"vout_cm is zero at {at:g} Hz, the CMRR would be infinite")
    return 20.0 * math.log10(differential / common), differential


# loop: phase margin of the loop gain T

def _response(frequency, values, name):
    frequency = _real("frequency", frequency)
    values = _vector(name, values)
    _same_length(frequency=frequency, **{name: values})
    if not np.iscomplexobj(values):
        raise MeasureError(f"{name} is real, the phase needs a complex vector")
    _increasing("frequency", frequency, strict=True)
    _positive("lowest frequency", frequency[0])
    return frequency, values


def loop_margin(frequency, loop_gain):
    frequency, loop_gain = _response(frequency, loop_gain, "T")

    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| starts at {magnitude[0]:.4g}, not above 1")
    found = _log_crossing(frequency, magnitude, 1.0)
    if found is None:
        raise MeasureError(f"|T| stays above 1 up to {frequency[-1]:.4g} Hz")
    crossover, before, fraction = found

    # T is positive at DC for negative feedback. A phase beyond 90 degrees at
    # the lowest frequency means positive feedback, and we report no margin.
    phase_at_crossover = phase[before] + fraction * (phase[before + 1] - phase[before])
    if abs(phase[0]) > 90:
        margin = 0.0
    else:
        margin = 180.0 + phase_at_crossover
    return margin, crossover, 20.0 * math.log10(magnitude[0])


# ac: closed-loop bandwidth

def closed_loop(frequency, vout):
    frequency, vout = _response(frequency, vout, "vout")

    magnitude = np.abs(vout)
    gain_dc = magnitude[0]
    if gain_dc == 0:
        raise MeasureError("vout is zero at the lowest frequency")
    found = _log_crossing(frequency, magnitude, gain_dc / math.sqrt(2.0))
    if found is None:
        raise MeasureError(f"|vout| stays above its -3 dB level up to {frequency[-1]:.4g} Hz")
    return gain_dc, found[0]


# ac and loop: OUT's operating level

def operating_level(out_dc, out_set, tolerance):
    out_dc = _real("out_dc", out_dc, minimum=1)
    out_set = _real("out_set", out_set, minimum=1)
    if np.ptp(out_dc) != 0 or np.ptp(out_set) != 0:
        raise MeasureError("out_dc and out_set must each hold one value on every row")
    _tolerance(tolerance)
    if abs(out_dc[0] - out_set[0]) > tolerance:
        raise MeasureError(f"OUT sits at {out_dc[0]:.4g} V, {out_set[0]:.4g} V within "
                           f"{tolerance:.3g} V is asked")
    return out_dc[0]


# Kinds

def _levels(directory, prefix, wanted, tolerance, measure):
    # one file an output level, each checked for OUT at its set level
    for name, path in _named_files(directory, prefix):
        frequency, response, out_dc, out_set = load(path, wanted, "out_dc", "out_set")
        with blame(path):
            level = operating_level(out_dc, out_set, tolerance)
            yield name, level, measure(frequency, response)


def run_loop(directory, options):
    figures = []
    margins = []
    for name, level, (margin, crossover, t0_db) in _levels(
            directory, "loop", "T", options.tolerance, loop_margin):
        figures += [(f"out_{name}_v", level),
                    (f"pm_{name}_deg", margin),
                    (f"fc_{name}_khz", crossover / 1e3),
                    (f"t0_{name}_db", t0_db)]
        margins.append(margin)
    return figures + [("pm_deg", min(margins))]


def run_ac(directory, options):
    figures = []
    bandwidths = []
    for name, level, (gain_dc, bandwidth) in _levels(
            directory, "ac", "vout", options.tolerance, closed_loop):
        figures += [(f"out_{name}_v", level),
                    (f"gain_{name}", gain_dc),
                    (f"bw_{name}_khz", bandwidth / 1e3)]
        bandwidths.append(bandwidth / 1e3)
    return figures + [("bw_khz", min(bandwidths))]
