# DC sweep figures of measure.py (gain error, CMRR, swing and common-mode depth)

import math

import numpy as np

from measure_ac import cmrr_ac_db
from measure_common import (MeasureError, _increasing, _named_files, _nominal, _positive, _real, _same_length,
                            blame, load)


# gain: end-point slope against nominal

def gain_error_pct(vin, vout, nominal):
    vin = _real("vin", vin)
    vout = _real("vout", vout)
    _same_length(vin=vin, vout=vout)
    _nominal(nominal)
    if vin[-1] == vin[0]:
        raise MeasureError("vin has the same value at both ends of the sweep")
    slope = (vout[-1] - vout[0]) / (vin[-1] - vin[0])
    return 100.0 * abs(slope / nominal - 1.0)


# cmrr: output movement over the common-mode sweep

def cmrr_db(vcm, vout, nominal):
    vcm = _real("vcm", vcm)
    vout = _real("vout", vout)
    _same_length(vcm=vcm, vout=vout)
    _positive("nominal gain", nominal)
    common_mode = np.ptp(vcm)
    response = np.ptp(vout)
    if common_mode == 0:
        raise MeasureError("vcm does not move")
    if response == 0:
        raise MeasureError("vout does not move at all, the CMRR would be infinite")
    return 20.0 * math.log10(nominal * common_mode / response), response


def cmrr_window_db(vcm, vout, start, stop, nominal):
    vcm = _real("vcm", vcm)
    vout = _real("vout", vout)
    _same_length(vcm=vcm, vout=vout)
    _positive("nominal gain", nominal)
    _increasing("vcm", vcm, strict=True)
    if not stop > start:
        raise MeasureError(f"window from {start:.4g} V to {stop:.4g} V is empty")

    # End-point slope over the window
    # The sweep must hold both edges, so that no slope is taken across a
    # wider step than the window.
    slack = 1e-3 * (stop - start)
    inside = np.flatnonzero((vcm >= start - slack) & (vcm <= stop + slack))
    if inside.size < 2 or abs(vcm[inside[0]] - start) > slack or abs(vcm[inside[-1]] - stop) > slack:
        raise MeasureError(f"the sweep has no points at both {start:.4g} V and {stop:.4g} V")
    first, last = inside[0], inside[-1]
    change = abs(vout[last] - vout[first])
    if change == 0:
        raise MeasureError(f"vout does not move from {start:.4g} V to {stop:.4g} V, "
                           f"the CMRR would be infinite")
    return 20.0 * math.log10(nominal * (vcm[last] - vcm[first]) / change)


# swing: lowest output with a linear gain

def swing_floor(vin, vout, nominal, within, upto):
    vin = _real("vin", vin, minimum=3)
    vout = _real("vout", vout, minimum=3)
    _same_length(vin=vin, vout=vout)
    _nominal(nominal)
    _positive("within", within)
    step = np.diff(vin)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("vin is not a monotonic ramp")

    # Incremental gain
    gain = (vout[2:] - vout[:-2]) / (vin[2:] - vin[:-2])
    level = vout[1:-1]
    if level.max() < upto:
        raise MeasureError(f"vout reaches only {level.max():.4g} V, below {upto:.4g} V")

    # Highest nonlinear point
    inside = level <= upto
    linear = 100.0 * np.abs(gain / nominal - 1.0) <= within
    candidates = level[inside & linear]
    failing = level[inside & ~linear]
    if failing.size:
        candidates = candidates[candidates > failing.max()]
    if candidates.size == 0:
        raise MeasureError(f"the gain is not within {within:g} % of {nominal:g} "
                           f"just below {upto:.4g} V")
    return candidates.min()


# cmdepth: how far below ground the inputs keep the gain

def cm_depth(vcm, vin_pos, vout_pos, vin_neg, vout_neg, nominal, within, level):
    vcm = _real("vcm", vcm, minimum=3)
    vin_pos, vout_pos, vin_neg, vout_neg = (
        _real(name, values, minimum=3) for name, values in
        (("vin_pos", vin_pos), ("vout_pos", vout_pos), ("vin_neg", vin_neg), ("vout_neg", vout_neg)))
    _same_length(vcm=vcm, vin_pos=vin_pos, vout_pos=vout_pos, vin_neg=vin_neg, vout_neg=vout_neg)
    _nominal(nominal)
    _positive("within", within)

    # Sweep down from 0 V
    if not np.all(np.diff(vcm) < 0):
        raise MeasureError("vcm does not fall at every step")
    if abs(vcm[0]) > 1e-3 * (vcm[0] - vcm[1]):
        raise MeasureError(f"the sweep starts at {vcm[0]:.4g} V, not at 0 V")
    if vcm[-1] > level:
        raise MeasureError(f"the sweep stops at {vcm[-1]:.4g} V, above {level:.4g} V")

    # Incremental gain
    step = vin_pos - vin_neg
    if np.any(step <= 0):
        raise MeasureError("vin_pos is not above vin_neg at every common mode")
    gain = (vout_pos - vout_neg) / step
    lower, upper = sorted(nominal * (1.0 + sign * within / 100.0) for sign in (-1, 1))
    outside = np.flatnonzero((gain < lower) | (gain > upper))
    if outside.size and outside[0] == 0:
        raise MeasureError(f"the gain is {gain[0]:.4g} at 0 V, not within {within:g} % of {nominal:g}")

    # First exit from the band
    # We interpolate linearly between the last step inside and the first one
    # outside, to the edge that the gain crosses. A gain that stays inside to
    # the end of the sweep gives the end as the depth, which is a lower bound.
    if outside.size:
        after = outside[0]
        edge = upper if gain[after] > upper else lower
        fraction = (edge - gain[after - 1]) / (gain[after] - gain[after - 1])
        exit_level = vcm[after - 1] + fraction * (vcm[after] - vcm[after - 1])
    else:
        exit_level = vcm[-1]
    return -exit_level, float(np.interp(level, vcm[::-1], gain[::-1]))


# Kinds

def run_gain(directory, options):
    figures = []
    for name, path in _named_files(directory, "gain"):
        _, vin, vout = load(path, "vin", "vout")
        with blame(path):
            figures.append((f"error_{name}_pct", gain_error_pct(vin, vout, options.nominal)))
    return figures + [("error_pct", max(value for _, value in figures))]


def _frequency_name(frequency):
    return f"{frequency / 1e3:g}k" if frequency >= 1e3 else f"{frequency:g}"


def run_cmrr(directory, options):
    path = directory / "cmrr.dat"
    _, vcm, vout = load(path, "vcm", "vout")
    with blame(path):
        rejection, response = cmrr_db(vcm, vout, options.nominal)
        low = cmrr_window_db(vcm, vout, options.low, options.low + options.window, options.nominal)
        high = cmrr_window_db(vcm, vout, options.high - options.window, options.high, options.nominal)
    figures = [("cmrr_db", rejection), ("vout_ptp_uv", 1e6 * response),
               ("cmrr_low_db", low), ("cmrr_high_db", high)]

    path = directory / "cmrr_ac.dat"
    frequency, vout_cm, vout_dm = load(path, "vout_cm", "vout_dm")
    names = [_frequency_name(at) for at in options.freq]
    if len(set(names)) != len(names):
        raise MeasureError(f"frequencies repeat: {' '.join(names)}")
    with blame(path):
        for at, name in zip(options.freq, names):
            rejection, gain = cmrr_ac_db(frequency, vout_cm, vout_dm, at, options.nominal)
            figures += [(f"cmrr_{name}_db", rejection), (f"gain_{name}", gain)]
    return figures


def run_swing(directory, options):
    path = directory / "swing.dat"
    _, vin, vout = load(path, "vin", "vout")
    with blame(path):
        floor = swing_floor(vin, vout, options.nominal, options.within, options.upto)
    return [("vlin_mv", 1e3 * floor)]


def run_cmdepth(directory, options):
    path = directory / "cmdepth.dat"
    vectors = load(path, "vcm", "vin_pos", "vout_pos", "vin_neg", "vout_neg")[1:]
    with blame(path):
        depth, gain = cm_depth(*vectors, options.nominal, options.within, options.level)
    return [("cm_depth_mv", 1e3 * depth), ("gain_cm_low", gain)]
