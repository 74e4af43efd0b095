"""Block runs at one temperature and gain, and the whole amplifier's run at the corner."""
from dataclasses import dataclass, replace

import numpy as np

from . import amplifier as amp
from . import cells, decks
from .amplifier import ModelError
from .spice import ROOT, measure, printed

REF = 1.0
CM_PROOF = -0.1

# devices whose current-factor mismatch the model takes
MISMATCHED = (("gm_core", "XM1P"), ("gm_core", "XM2F"), ("gm_core", "XMT1"),
              ("summing_stage", "XMSA"), ("summing_stage", "XMPA"))

# first guess for XA and XB, replaced by the summing stage's own levels
XA_GUESS = 0.25


@dataclass
class Blocks:
    """Everything the model takes from the block runs at one temperature and gain."""
    temp: float
    gain: float
    vbp: float
    beta: float
    rth: float
    cm: float
    y: float
    a_out: float
    feed: float
    i_summing: float
    xa: float
    xb: float
    a_xa: float
    a_xb: float
    g_y: float
    gm_sink: float
    v_sink: float
    i_sink: float
    gm_mirror: float
    i_mirror: float
    slopes: dict
    balance: tuple
    v_degeneration: tuple
    cm_sweep: tuple
    tail_gm_over_i: float
    gm_over_tail: float
    instances: dict
    noise: dict


def _column(deck, name, *wanted):
    columns = deck.table(name, *wanted)
    return [np.real(column) for column in columns]


def _out_crossing(y, out, level):
    if not np.all(np.diff(out) <= 0):
        raise ModelError("OUT does not fall as Y rises over the sweep")
    if not out[-1] < level < out[0]:
        raise ModelError(f"OUT does not cross {level} V over the Y sweep")
    index = int(np.searchsorted(-out, -level))
    window = slice(max(index - 5, 0), min(index + 5, len(y)))
    slope, intercept = np.polyfit(y[window], out[window], 1)
    return (level - intercept) / slope, abs(slope)


def _bank_is_on(level, vdd, node):
    if level > 0.8 * vdd:
        return True
    if level < 0.2 * vdd:
        return False
    raise ModelError(f"the switch of the Miller bank on {node} has its gate at {level:.3g} V, "
                     f"neither low nor high on a {vdd:.3g} V supply")


def miller_capacitance(text, banks):
    """Y's own capacitors and those of every bank whose switch is on."""
    (vdd,) = printed(text, "vdd_level")
    total = 0.0
    for bank in banks:
        (capacitance,) = printed(text, f"cm_{bank.node}")
        if bank.gate is None:
            total += capacitance
            continue
        (level,) = printed(text, f"gate_{bank.node}")
        if _bank_is_on(level, vdd, bank.node):
            total += capacitance
    return total


def run_stage(deck, temp, gain, noise, sweep=True):
    banks = cells.miller_banks()
    tag = decks.tag_of(temp, gain)
    text = deck.run(f"stage_{tag}", f"bitshuntamp model: output stage and divider at {temp:g} C, gain {gain:g}",
                    temp, decks.stage(temp, REF, gain, banks, cells.pins("output_stage"), noise, sweep))
    vbp, rth = printed(text, "vbp", "rth")
    sense, fbp = _column(deck, f"divider_{tag}.dat", "fbp")
    beta = amp.slope(fbp[-1], fbp[0], sense[-1] - sense[0])
    result = {"vbp": vbp, "beta": beta, "rth": rth, "cm": miller_capacitance(text, banks)}
    if sweep:
        y, out = _column(deck, f"stage_{tag}.dat", "out")
        result["y"], result["a_out"] = _out_crossing(y, out, REF)
    if noise:
        frequency, density = _column(deck, f"divider_noise_{tag}.dat", "onoise_spectrum")
        result["divider_noise"] = (frequency, density)
    return result


def run_core_op(deck, temp, vbp, rth):
    tag = decks.tag_of(temp)
    deck.run(f"core_op_{tag}", f"bitshuntamp model: gm_core operating point at {temp:g} C", temp,
             decks.core(temp, REF, CM_PROOF, vbp, rth, XA_GUESS, XA_GUESS, 1.0, -1.0, full=False, noise=False))
    _, ia, ib = _column(deck, f"core_op_{tag}.dat", "ia", "ib")
    return float(ia[0]), float(ib[0])


def run_summing(deck, temp, feed, y, noise):
    stage = cells.read_cell("summing_stage")
    tag = decks.tag_of(temp)
    text = deck.run(f"summing_{tag}", f"bitshuntamp model: summing stage at {temp:g} C", temp,
                    decks.summing(temp, feed, y, stage["XMSA"], stage["XRSA"], stage["XMPA"], noise))
    a_xa, a_xb, g_y = printed(text, "a_xa", "a_xb", "g_y")
    step, iy, xa, xb, isink, vsink = _column(deck, f"summing_{tag}.dat", "iy", "xa", "xb", "isink", "vsink")
    mirror_step, imirror = _column(deck, f"mirror_{tag}.dat", "imirror")
    result = {
        "i_summing": iy[0], "xa": xa[0], "xb": xb[0], "a_xa": a_xa, "a_xb": a_xb, "g_y": g_y,
        "gm_sink": amp.slope(isink[1], isink[0], step[1] - step[0]), "v_sink": vsink[0], "i_sink": isink[0],
        # the mirror's gate going up turns its PMOS down
        "gm_mirror": -amp.slope(imirror[1], imirror[0], mirror_step[1] - mirror_step[0]),
        "i_mirror": imirror[0],
    }
    if a_xa * a_xb >= 0:
        raise ModelError(f"XA and XB reach Y with gains {a_xa:.4g} and {a_xb:.4g}, of one sign")
    if result["gm_sink"] <= 0 or result["gm_mirror"] <= 0 or result["i_mirror"] <= 0:
        raise ModelError("a replica's current or transconductance is not positive")
    if noise:
        frequency, density = _column(deck, f"summing_noise_{tag}.dat", "onoise_spectrum")
        result["summing_noise"] = (frequency, density)
    return result


def run_core(deck, temp, vbp, rth, xa, xb, a_xa, a_xb, noise):
    tag = decks.tag_of(temp)
    deck.run(f"core_{tag}", f"bitshuntamp model: gm_core at {temp:g} C", temp,
             decks.core(temp, REF, CM_PROOF, vbp, rth, xa, xb, a_xa, a_xb, full=True, noise=noise))
    vd, ia, ib, tail1, s1p, tail2, s2f = _column(deck, f"core_t1_{tag}.dat",
                                                 "ia", "ib", "tail1", "s1p", "tail2", "s2f")
    vf, fa, fb = _column(deck, f"core_t2_{tag}.dat", "ia", "ib")
    vcm, ca, cb = _column(deck, f"core_cm_{tag}.dat", "ia", "ib")
    _, pa, pb = _column(deck, f"core_vbp_{tag}.dat", "ia", "ib")
    for name, values, expected in (("VD", vd, 3), ("VF", vf, 3)):
        if len(values) != expected or not values[0] < 0 < values[-1]:
            raise ModelError(f"the {name} sweep is not -10, 0, 10 mV")

    slopes = {
        "xa_in": amp.slope(ia[-1], ia[0], vd[-1] - vd[0]),
        "xb_in": amp.slope(ib[-1], ib[0], vd[-1] - vd[0]),
        "xa_fb": amp.slope(fa[-1], fa[0], vf[-1] - vf[0]),
        "xb_fb": amp.slope(fb[-1], fb[0], vf[-1] - vf[0]),
    }
    tail = ia[1] + ib[1]
    tail_weaker = pa[1] + pb[1]
    gm_nominal = amp.gm1(slopes["xa_in"], slopes["xb_in"])
    gm_weaker = amp.gm1(amp.slope(pa[-1], pa[0], vd[-1] - vd[0]), amp.slope(pb[-1], pb[0], vd[-1] - vd[0]))
    if tail_weaker >= tail:
        raise ModelError("the tails do not weaken as VBP rises")
    result = {
        "slopes": slopes,
        "balance": (ia[1], ib[1]),
        "v_degeneration": (tail1[1] - s1p[1], tail2[1] - s2f[1]),
        "cm_sweep": (vcm, ca, cb),
        # VBP up by 2 mV turns both tail PMOS down
        "tail_gm_over_i": (tail - tail_weaker) / tail / 2e-3,
        "gm_over_tail": (gm_weaker / gm_nominal - 1) / (tail_weaker / tail - 1),
    }
    if noise:
        frequency, density = _column(deck, f"core_noise_{tag}.dat", "onoise_spectrum")
        result["core_noise"] = (frequency, density)
    return result


def run_blocks(deck, temp, gain, noise):
    stage = run_stage(deck, temp, gain, noise)
    ia, ib = run_core_op(deck, temp, stage["vbp"], stage["rth"])
    feed = (ia + ib) / 2
    summing = run_summing(deck, temp, feed, stage["y"], noise)
    core = run_core(deck, temp, stage["vbp"], stage["rth"], summing["xa"], summing["xb"],
                    summing["a_xa"], summing["a_xb"], noise)
    spectra = {}
    for name in ("core", "summing", "divider"):
        key = f"{name}_noise"
        for part in (stage, summing, core):
            if key in part:
                spectra[name] = part.pop(key)
    instances = {device: cells.drawn_instances(deck.netlist, cell, device)
                 for cell, device in MISMATCHED}
    return Blocks(temp=temp, gain=gain, feed=feed, instances=instances, noise=spectra,
                  **stage, **summing, **core)


def at_gain(deck, blocks, gain):
    """The blocks at another gain: the divider and Miller banks are run again, the rest is kept.

    The pins move the tap and the Miller banks. The divider is 100 kOhm at
    every gain, so OUT's load and the Y sweep stay as they are. Of the core
    run's inputs only the resistance at FBP changes, and T2's gate draws no
    current. Run at tt with gain 20's 4.8 kOhm in place of gain 50's
    2.1 kOhm, the core's sweeps came out the same and its noise at 10 kHz
    moved by 1e-5.
    """
    stage = run_stage(deck, blocks.temp, gain, noise=bool(blocks.noise), sweep=False)
    spectra = dict(blocks.noise)
    if "divider_noise" in stage:
        spectra["divider"] = stage.pop("divider_noise")
    return replace(blocks, gain=gain, noise=spectra, **stage)


def run_amplifier(deck, temp, gain):
    tag = f"g{gain:g}"
    text = deck.run(f"amplifier_{tag}", f"bitshuntamp model: whole amplifier at {temp:g} C, gain {gain:g}", temp,
                    decks.amplifier(ROOT, REF, CM_PROOF, gain))
    (vos,) = printed(text, "vos_tr")
    frequency, density = _column(deck, f"amp_noise_{tag}.dat", "inoise_spectrum")
    loop_frequency, loop = deck.table(f"amp_loop_{tag}.dat", "t")
    try:
        margin, crossover, t0_db = measure.loop_margin(loop_frequency, loop)
    except measure.MeasureError as error:
        raise ModelError(f"amp_loop_{tag}.dat: {error}") from None
    return {"vos": vos, "frequency": frequency, "density": density,
            "pm_deg": margin, "fc": crossover, "t0_db": t0_db}
