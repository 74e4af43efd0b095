# Transient figures of measure.py (function gain, startup, gain switch, step and park margins)

import math

import numpy as np

from measure_common import (MeasureError, _increasing, _named_files, _nominal, _positive, _real, _same_length,
                            _tolerance, blame, load)


# function: signed gain at the test frequency

POINTS_PER_PERIOD = 256
MIN_SAMPLES_PER_PERIOD = 10


def fundamental(time, values, frequency, start, periods):
    count = POINTS_PER_PERIOD * periods
    offset = np.arange(count) / (POINTS_PER_PERIOD * frequency)
    uniform = np.interp(start + offset, time, values)
    return 2.0 / count * np.sum(uniform * np.exp(-2j * np.pi * frequency * offset))


def _record(time, **vectors):
    time = _real("time", time)
    vectors = {name: _real(name, values) for name, values in vectors.items()}
    _same_length(time=time, **vectors)
    _increasing("time", time, strict=False)
    return (time, *vectors.values())


def function_gain(time, vout, vin, frequency, periods):
    time, vout, vin = _record(time, vout=vout, vin=vin)
    _positive("frequency", frequency)
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a whole number of at least 1, got {periods}")
    periods = int(periods)

    # Window of whole periods
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-9 * period:
        length = (time[-1] - time[0]) / period
        raise MeasureError(f"record holds {length:.3g} periods of {frequency:g} Hz, {periods} are needed")
    start = max(start, time[0])
    samples = np.count_nonzero(time >= start)
    if samples < MIN_SAMPLES_PER_PERIOD * periods:
        raise MeasureError(f"only {samples} samples in the last {periods} periods, "
                           f"at least {MIN_SAMPLES_PER_PERIOD} per period are needed")

    # Phasors
    vin_phasor = fundamental(time, vin, frequency, start, periods)
    vout_phasor = fundamental(time, vout, frequency, start, periods)
    if abs(vin_phasor) <= 1e-9 * np.max(np.abs(vin)):
        raise MeasureError(f"vin has no component at {frequency:g} Hz")

    # The real part of the ratio carries the sign of the cosine of the phase
    # difference, so an inverting amplifier comes out with a negative gain.
    ratio = vout_phasor / vin_phasor
    if ratio.real == 0:
        raise MeasureError(f"vout has no in-phase component at {frequency:g} Hz")
    return abs(ratio) * math.copysign(1.0, ratio.real)


# startup: settling after the supply ramp

def startup_settle(time, vout, vref, ramp_end, band, expect, tolerance):
    time, vout, vref = _record(time, vout=vout, vref=vref)
    _positive("band", band)
    _tolerance(tolerance)
    if not time[0] <= ramp_end < time[-1]:
        raise MeasureError(f"ramp end {ramp_end:.4g} s lies outside the record "
                           f"({time[0]:.4g} s to {time[-1]:.4g} s)")

    # Final state
    final = vout[-1]
    target = vref[-1] + expect
    if abs(final - target) > tolerance:
        raise MeasureError(f"vout ends at {final:.4g} V, {target:.4g} V within "
                           f"{tolerance:.3g} V is expected")

    # Last exit from the band
    # The exit is placed by linear interpolation to the next sample, which is
    # always inside because the band is centred on the last one.
    excess = np.abs(vout - final) - band
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    fraction = excess[last] / (excess[last] - excess[last + 1])
    leaves = time[last] + fraction * (time[last + 1] - time[last])
    if leaves <= ramp_end:
        return 0.0, final
    if leaves > time[0] + 0.8 * (time[-1] - time[0]):
        raise MeasureError(f"vout still leaves the band at {leaves:.4g} s, "
                           f"in the last 20 % of the record")
    return leaves - ramp_end, final


# switch: settling after a change of gain under signal

# The gain that the pins G1 and G0 select, each read high above half the
# supply: 00 gives 50, 01 gives 20, 10 gives 100 and 11 gives 200.
GAINS = {(False, False): 50.0, (False, True): 20.0, (True, False): 100.0, (True, True): 200.0}

# Edges of the two pins closer than this are one change of gain: a deck may
# move both pins with a lead or lag of a few ns, and the code between the two
# edges is part of that change.
CHANGE_WINDOW = 100e-9


def pin_edges(time, level, supply):
    """(time, high after) of each crossing of half the supply, by linear interpolation"""
    middle = supply / 2
    above = level > middle
    edges = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        before = level[index] - middle[index]
        after = level[index + 1] - middle[index + 1]
        fraction = before / (before - after)
        edges.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    return edges


def gain_changes(time, g1, g0, supply):
    """(start, old gain, new gain) of each change of the code on G1 and G0

    A change starts at its first pin edge and ends at the last edge within
    CHANGE_WINDOW of that one; its old gain is the code before the first edge,
    its new gain the code after the last.
    """
    edges = sorted([(at, 0, high) for at, high in pin_edges(time, g1, supply)]
                   + [(at, 1, high) for at, high in pin_edges(time, g0, supply)])
    if not edges:
        raise MeasureError("neither g1 nor g0 crosses half the supply")
    pins = [bool(g1[0] > supply[0] / 2), bool(g0[0] > supply[0] / 2)]
    changes = []
    for at, pin, high in edges:
        if not changes or at - changes[-1][0] > CHANGE_WINDOW:
            changes.append([at, GAINS[tuple(pins)], None])
        pins[pin] = high
        changes[-1][2] = GAINS[tuple(pins)]
    changes = [tuple(change) for change in changes]
    for start, old, new in changes:
        if old == new:
            raise MeasureError(f"the pins move at {start:.4g} s and return to the code of gain {old:g}")
    return changes


def _settled_start(time, vout, vin, edge, gain, band):
    # OUT is taken as settled from the start of the record until a gain pin or
    # the input first moves. A case that steps the input and changes the gain
    # while OUT may still be moving so takes its offset from the DC start.
    moves = np.flatnonzero(np.abs(gain * (vin - vin[0])) > band)
    until = min(edge, time[moves[0]]) if moves.size else edge
    ahead = np.flatnonzero(time < until)
    if ahead.size < 2:
        raise MeasureError(f"fewer than 2 samples before {until:.4g} s, where a gain pin or the input first moves")
    error = vout[ahead] - gain * vin[ahead]
    if np.ptp(error) > band:
        raise MeasureError(f"vout moves {np.ptp(error):.3g} V against its level before {until:.4g} s, "
                           f"the start is not settled")
    return error[-1]


def switch_settle(time, vout, vin, g1, g0, supply, band, spread):
    time, vout, vin, g1, g0, supply = _record(time, vout=vout, vin=vin, g1=g1, g0=g0, vsupply=supply)
    _positive("band", band)
    _positive("spread", spread)
    _positive("supply", supply.min())
    changes = gain_changes(time, g1, g0, supply)

    # OUT's offset from the ideal level at the gain before the first change
    first, first_old, _ = changes[0]
    offset = _settled_start(time, vout, vin, first, first_old, band)

    # One segment from each change to the next, judged at the gain that the
    # pins now select. Both levels carry OUT's own offset, the new one taken at
    # the end of the segment, and the two offsets must come from about the
    # same input offset.
    ends = [start for start, _, _ in changes[1:]] + [time[-1]]
    segments = []
    for (start, old, new), end in zip(changes, ends):
        inside = np.flatnonzero((time >= start) & (time < end))
        if inside.size < 2:
            raise MeasureError(f"fewer than 2 samples between the changes at {start:.4g} s and {end:.4g} s")

        # settled end and its offset
        tail = inside[time[inside] >= start + 0.8 * (end - start)]
        if tail.size < 2:
            raise MeasureError(f"fewer than 2 samples in the last 20 % of the segment after the change "
                               f"at {start:.4g} s")
        drift = np.ptp(vout[tail] - new * vin[tail])
        if drift > band / 2:
            raise MeasureError(f"vout moves {drift:.3g} V against its level in the last 20 % of the segment "
                               f"after the change at {start:.4g} s, the end is not settled")
        new_offset = vout[inside[-1]] - new * vin[inside[-1]]
        if abs(new_offset / new - offset / old) > spread:
            raise MeasureError(f"vout is {1e3 * offset:.4g} mV off its level at gain {old:g} and "
                               f"{1e3 * new_offset:.4g} mV at gain {new:g} after the change at {start:.4g} s, "
                               f"which differ by more than {1e3 * spread:.3g} mV at the input")

        new_level = new * vin[inside] + new_offset
        old_level = old * vin[inside] + offset
        error = vout[inside] - new_level
        step = np.abs(error).max()

        # how far OUT leaves the span between its old and new levels
        excursion = max(0.0, float(np.max(np.maximum(np.minimum(old_level, new_level) - vout[inside],
                                                      vout[inside] - np.maximum(old_level, new_level)))))

        # Last exit from the band
        # The band is centred on the segment's last sample, so the sample
        # after an exit is always there.
        excess = np.abs(error) - band
        outside = np.flatnonzero(excess > 0)
        offset = new_offset
        if outside.size == 0:
            segments.append((old, new, 0.0, step, excursion))
            continue
        last = outside[-1]
        fraction = excess[last] / (excess[last] - excess[last + 1])
        leaves = time[inside[last]] + fraction * (time[inside[last + 1]] - time[inside[last]])
        if leaves > start + 0.8 * (end - start):
            raise MeasureError(f"vout still leaves the band at {leaves:.4g} s, in the last 20 % "
                               f"of the segment after the change at {start:.4g} s")
        segments.append((old, new, leaves - start, step, excursion))
    return segments


# step: delay and overshoot of a step from a rail

# A gain pin is low below 0.3 V and high above 2.7 V, 10 % of the lowest VDD
# from either rail
PIN_LOW = 0.3
PIN_HIGH = 2.7

# the asked step must be this many bands wide
MIN_STEP_BANDS = 4

# OUT resting at a rail, from the output range of the specification
FLOOR_REST = 0.05
TOP_REST = 0.3


def _steady_pin(name, level):
    if level.max() < PIN_LOW:
        return False
    if level.min() > PIN_HIGH:
        return True
    raise MeasureError(f"{name} spans {level.min():.3g} to {level.max():.3g} V, "
                       f"not steady below {PIN_LOW:g} V or above {PIN_HIGH:g} V")


def steady_gain(g1, g0):
    return GAINS[_steady_pin("g1", g1), _steady_pin("g0", g0)]


def input_edge(time, vin, least):
    before, after = vin[0], vin[-1]
    if abs(after - before) < least:
        raise MeasureError(f"vin moves {abs(after - before):.3g} V from the start to the end of the record, "
                           f"at least {least:.3g} V is needed")

    # one crossing of the middle level, by linear interpolation
    middle = (before + after) / 2
    above = vin > middle
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if crossings.size != 1:
        raise MeasureError(f"vin crosses its middle level {crossings.size} times, once is expected")
    index = crossings[0]
    fraction = (middle - vin[index]) / (vin[index + 1] - vin[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _first_reach(time, values, level):
    # first time values reach level from below, by linear interpolation
    reached = np.flatnonzero(values >= level)
    if reached.size == 0:
        return None
    index = reached[0]
    if index == 0:
        return time[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def step_response(time, vout, vin, vref, supply, gain, band):
    time, vout, vin, vref, supply = _record(time, vout=vout, vin=vin, vref=vref, supply=supply)
    _nominal(gain)
    _positive("band", band)
    if np.ptp(supply) > band:
        raise MeasureError(f"the supply moves {np.ptp(supply):.3g} V, it must be steady")
    _positive("supply", supply[0])

    asked_before = vref[0] + gain * vin[0]
    asked_after = vref[-1] + gain * vin[-1]
    edge = input_edge(time, vin, MIN_STEP_BANDS * band / abs(gain))

    # settled start
    ahead = time < edge
    if np.count_nonzero(ahead) < 2:
        raise MeasureError(f"fewer than 2 samples before the input edge at {edge:.4g} s")
    if np.ptp(vout[ahead]) > band:
        raise MeasureError(f"vout moves {np.ptp(vout[ahead]):.3g} V before the input edge, "
                           f"the start is not settled")

    # start held at the rail that the input drives it to
    # The input may ask for a level far beyond the rail, so the start is
    # judged against the rail itself and not against the level asked.
    start = float(np.interp(edge, time, vout))
    low, high = sorted((asked_before, asked_after))
    if not low - band <= start <= high + band:
        raise MeasureError(f"vout starts at {start:.4g} V, outside the {low:.4g} to {high:.4g} V "
                           f"that the input asks for before and after the edge")
    if asked_after > asked_before and start > FLOOR_REST:
        raise MeasureError(f"vout starts at {start:.4g} V, above the {FLOOR_REST:g} V of its floor")
    if asked_after < asked_before and start < supply[0] - TOP_REST:
        raise MeasureError(f"vout starts at {start:.4g} V, below its top at VDD - {TOP_REST:g} V "
                           f"({supply[0] - TOP_REST:.4g} V)")

    # end of the record
    # A step that has not settled still has a delay and an overshoot, but the
    # overshoot may be larger after the record ends. The distance from the
    # asked level over the last 20 % is printed, and a row holds it within
    # the band, so an unsettled step fails that row instead of the run.
    after = time >= edge
    window = time[-1] - edge
    last = time >= edge + 0.8 * window
    end_error = float(np.max(np.abs(vout[last] - asked_after)))

    sign = 1.0 if asked_after > start else -1.0
    moved = sign * (vout[after] - start)
    reaches = _first_reach(time[after], moved, 0.1 * abs(asked_after - start))
    if reaches is None:
        raise MeasureError("vout never moves 10 % of the way to the asked level")
    overshoot = max(0.0, float(np.max(sign * (vout[after] - asked_after))))

    # wrong-way kick, from the edge until OUT is 10 % of the way
    early = time[after] <= reaches
    kick = max(0.0, float(np.max(-moved[early])))
    return reaches - edge, overshoot, kick, start, asked_after, end_error


# park: the nodes of the switched Miller banks and their park node against
# the rails

PARK_NODES = ("yc1", "yc2", "yc3", "yp")


def park_margins(supply, **nodes):
    supply = _real("vsupply", supply)
    nodes = {name: _real(name, values) for name, values in nodes.items()}
    _same_length(vsupply=supply, **nodes)
    highest = np.max(list(nodes.values()), axis=0)
    lowest = min(values.min() for values in nodes.values())
    below_top = float(np.min(supply - highest))
    return float(lowest), below_top


# Kinds

def run_function(directory, options):
    path = directory / "function.dat"
    time, vout, vin = load(path, "vout", "vin")
    with blame(path):
        gain = function_gain(time, vout, vin, options.freq, options.periods)
    return [("gain", gain)]


def _expectations(pairs):
    expected = {}
    for pair in pairs:
        name, _, value = pair.partition("=")
        try:
            level = float(value)
        except ValueError:
            raise MeasureError(f"--expect {pair!r} is not NAME=VOLTS") from None
        if not name or not math.isfinite(level):
            raise MeasureError(f"--expect {pair!r} is not NAME=VOLTS")
        if name in expected:
            raise MeasureError(f"--expect names {name} twice")
        expected[name] = level
    return expected


def run_startup(directory, options):
    expected = _expectations(options.expect)
    named = dict(_named_files(directory, "startup"))
    if set(named) != set(expected):
        raise MeasureError(f"startup_*.dat in {directory} hold the cases {' '.join(sorted(named))}, "
                           f"--expect names {' '.join(sorted(expected))}")

    # each case, then the worse of them
    figures = []
    settles = []
    errors = []
    for name, expect in expected.items():
        path = named[name]
        time, vout, vref = load(path, "vout", "vref")
        with blame(path):
            settle, final = startup_settle(time, vout, vref, options.ramp_end, options.band,
                                           expect, options.tolerance)
        final_error = abs(final - (vref[-1] + expect))
        figures += [(f"settle_{name}_us", 1e6 * settle), (f"vout_final_{name}", final),
                    (f"final_error_{name}_mv", 1e3 * final_error)]
        settles.append(1e6 * settle)
        errors.append(1e3 * final_error)
    return figures + [("settle_us", max(settles)), ("final_error_mv", max(errors))]


def _worst_park(figures, cases):
    # lowest level and least room under VDD over every case
    return figures + [("park_low_mv", min(low for low, _ in cases)),
                      ("park_top_mv", min(top for _, top in cases))]


def run_switch(directory, options):
    figures = []
    segments = []
    parks = []
    for name, path in _named_files(directory, "switch"):
        time, vout, vin, g1, g0, supply, *park = load(path, "vout", "vin", "g1", "g0", "vsupply", *PARK_NODES)
        with blame(path):
            found = switch_settle(time, vout, vin, g1, g0, supply, options.band, options.spread)
            low, top = park_margins(supply, **dict(zip(PARK_NODES, park)))
        figures += [(f"settle_{name}_us", 1e6 * max(segment[2] for segment in found)),
                    (f"excursion_{name}_mv", 1e3 * max(segment[4] for segment in found)),
                    (f"park_low_{name}_mv", 1e3 * low),
                    (f"park_top_{name}_mv", 1e3 * top)]
        segments += found
        parks.append((1e3 * low, 1e3 * top))
    if not any(new > old for old, new, *_ in segments) or not any(new < old for old, new, *_ in segments):
        raise MeasureError(f"the gain must rise and fall at least once each in {directory}")

    # worst of each ordered pair of gains, of each direction, then of all
    pairs = sorted({(old, new) for old, new, *_ in segments})
    for old, new in pairs:
        found = [segment for segment in segments if segment[:2] == (old, new)]
        figures += [(f"settle_g{old:g}_g{new:g}_us", 1e6 * max(segment[2] for segment in found)),
                    (f"excursion_g{old:g}_g{new:g}_mv", 1e3 * max(segment[4] for segment in found))]
    for up, name in ((True, "up"), (False, "down")):
        found = [segment for segment in segments if (segment[1] > segment[0]) == up]
        figures += [(f"settle_{name}_us", 1e6 * max(segment[2] for segment in found)),
                    (f"step_{name}_mv", 1e3 * max(segment[3] for segment in found))]
    figures += [("settle_us", 1e6 * max(segment[2] for segment in segments)),
                ("step_mv", 1e3 * max(segment[3] for segment in segments)),
                ("excursion_mv", 1e3 * max(segment[4] for segment in segments))]
    return _worst_park(figures, parks)


def run_step(directory, options):
    figures = []
    worst = {}
    parks = []
    for name, path in _named_files(directory, "step"):
        time, vout, vin, vref, g1, g0, supply, *park = load(path, "vout", "vin", "vref", "g1", "g0",
                                                            "vsupply", *PARK_NODES)
        with blame(path):
            gain = steady_gain(_real("g1", g1), _real("g0", g0))
            delay, overshoot, kick, start, target, end_error = step_response(time, vout, vin, vref, supply,
                                                                             gain, options.band)
            low, top = park_margins(supply, **dict(zip(PARK_NODES, park)))
        figures += [(f"start_{name}_v", start),
                    (f"target_{name}_v", target),
                    (f"delay_{name}_us", 1e6 * delay),
                    (f"overshoot_{name}_mv", 1e3 * overshoot),
                    (f"kick_{name}_mv", 1e3 * kick),
                    (f"end_{name}_mv", 1e3 * end_error),
                    (f"park_low_{name}_mv", 1e3 * low),
                    (f"park_top_{name}_mv", 1e3 * top)]
        family = "deep_" if name.startswith("deep_") else ""
        worst.setdefault(family, []).append((1e6 * delay, 1e3 * overshoot, 1e3 * kick, 1e3 * end_error))
        parks.append((1e3 * low, 1e3 * top))

    # worst of the overdriven cases, then of the deep ones
    for family in sorted(worst):
        cases = worst[family]
        figures += [(f"{family}delay_us", max(case[0] for case in cases)),
                    (f"{family}overshoot_mv", max(case[1] for case in cases)),
                    (f"{family}kick_mv", max(case[2] for case in cases)),
                    (f"{family}end_mv", max(case[3] for case in cases))]
    return _worst_park(figures, parks)
