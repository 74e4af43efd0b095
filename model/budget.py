"""Gain error, offset, CMRR and noise at one temperature and gain, from its block runs."""
import math

import numpy as np

from . import amplifier as amp
from . import cells, mismatch
from . import noise as nz
from .amplifier import ModelError
from .blocks import CM_PROOF

CM_OFFSET = 0.0
VIN_BUDGET = 10e-3


def transconductances(blocks):
    """Current into Y per volt at the input (g_in) and at FBP (g_fb)."""
    s = blocks.slopes
    g_in = amp.y_current(blocks.a_xa, blocks.a_xb, s["xa_in"], s["xb_in"])
    g_fb = amp.y_current(blocks.a_xa, blocks.a_xb, s["xa_fb"], s["xb_fb"])
    return g_in, g_fb


def pair_operating_point(blocks):
    """Current, degeneration drop and own gm of one T1 device at balance."""
    ia, ib = blocks.balance
    current = (ia + ib) / 4
    drop = blocks.v_degeneration[0]
    gm1 = amp.gm1(blocks.slopes["xa_in"], blocks.slopes["xb_in"])
    # Gm1 = 1 / (R + 1/gm) for a split-degenerated pair, R being one half
    inverse = 1.0 / gm1 - drop / current
    if inverse <= 0:
        raise ModelError("Gm1 is above the degeneration's own conductance")
    return current, drop, 1.0 / inverse


# Systematic

def gain(blocks):
    g_in, g_fb = transconductances(blocks)
    ratio = amp.gm_ratio(g_in, g_fb)
    t0 = amp.loop_gain(blocks.beta, g_fb, 1.0 / abs(blocks.g_y), blocks.a_out)
    closed = amp.closed_loop_gain(ratio, blocks.beta, t0)
    return {
        "gm1": amp.gm1(blocks.slopes["xa_in"], blocks.slopes["xb_in"]),
        "gm2": amp.gm2(blocks.slopes["xa_fb"], blocks.slopes["xb_fb"]),
        "g_in": g_in, "g_fb": g_fb, "gm_ratio": ratio, "beta": blocks.beta, "t0": t0,
        "fc": amp.crossover(blocks.beta, g_fb, blocks.cm),
        "gain_error": amp.gain_error_pct(closed, blocks.gain),
        "gain_parts": amp.gain_error_parts_pct(ratio, blocks.beta, t0, blocks.gain),
    }


def offsets(blocks):
    """Offset against the input common mode, and the core's and summing stage's shares."""
    g_in, _ = transconductances(blocks)
    vcm, ia, ib = blocks.cm_sweep
    vos = np.array([amp.input_referred(
        amp.offset_current(blocks.i_summing, blocks.a_xa, blocks.a_xb, a, b, blocks.feed), g_in)
        for a, b in zip(ia, ib)])

    def at(level):
        index = np.flatnonzero(np.isclose(vcm, level, atol=1e-6))
        if index.size != 1:
            raise ModelError(f"the common-mode sweep has no point at {level} V")
        return float(vos[index[0]])

    ia0, ib0 = blocks.balance
    core = amp.y_current(blocks.a_xa, blocks.a_xb, ia0 - blocks.feed, ib0 - blocks.feed)
    return {
        "vos": at(CM_OFFSET), "vos_proof": at(CM_PROOF),
        "vos_core": amp.input_referred(core, g_in),
        "vos_summing": amp.input_referred(blocks.i_summing, g_in),
        "cmrr": amp.cmrr_from_sweep(vcm, vos),
        "cm_span": float(vcm[-1] - vcm[0]), "offset_span": float(np.ptp(vos)),
    }


# Random, one sigma

def current_sigma(blocks, device):
    return mismatch.sigma_current(device, blocks.instances[device.name])


def offset_terms(blocks):
    """Input-referred sigma of each mismatch, in V."""
    core = cells.read_cell("gm_core")
    stage = cells.read_cell("summing_stage")
    g_in, g_fb = transconductances(blocks)
    t2_share = abs(g_fb / g_in)
    current, drop, device_gm = pair_operating_point(blocks)
    drop2 = blocks.v_degeneration[1]
    # each sink's current reaches Y through its own gain
    sink_weight = math.hypot(blocks.a_xa, blocks.a_xb) / abs(g_in)
    pair = mismatch.sigma_difference
    return {
        "t1_vth": pair(mismatch.sigma_vth(core["XM1P"])),
        "t2_vth": pair(mismatch.sigma_vth(core["XM2F"])) * t2_share,
        "t1_current": current / device_gm * pair(current_sigma(blocks, core["XM1P"])),
        "t2_current": current / device_gm * pair(current_sigma(blocks, core["XM2F"])) * t2_share,
        "t1_degeneration": drop * pair(mismatch.sigma_resistor(core["XR1P"])),
        "t2_degeneration": drop2 * pair(mismatch.sigma_resistor(core["XR2F"])) * t2_share,
        "sink_vth": sink_weight * blocks.gm_sink * mismatch.sigma_vth(stage["XMSA"]),
        "sink_resistor": sink_weight * blocks.gm_sink * blocks.v_sink * mismatch.sigma_resistor(stage["XRSA"]),
        # the degeneration passes (1 - gm_eff R) of a current-factor error
        "sink_current": sink_weight * (blocks.i_sink - blocks.gm_sink * blocks.v_sink)
        * current_sigma(blocks, stage["XMSA"]),
        "mirror_vth": pair(blocks.gm_mirror * mismatch.sigma_vth(stage["XMPA"])) / abs(g_in),
        "mirror_current": pair(blocks.i_mirror * current_sigma(blocks, stage["XMPA"])) / abs(g_in),
    }


def gain_terms(blocks):
    """Relative sigma of the gain from each mismatch."""
    core = cells.read_cell("gm_core")
    divider = cells.divider_units(blocks.gain)
    current, drop, _ = pair_operating_point(blocks)
    gm1 = amp.gm1(blocks.slopes["xa_in"], blocks.slopes["xb_in"])
    return {
        "divider": mismatch.divider_gain_sigma(divider, mismatch.sigma_resistor(divider.unit)),
        "tails": abs(blocks.gm_over_tail) * mismatch.sigma_difference(math.hypot(
            blocks.tail_gm_over_i * mismatch.sigma_vth(core["XMT1"]), current_sigma(blocks, core["XMT1"]))),
        # R1 against R2, each the mean of two halves: d ln Gm / d ln R = -R Gm
        "degeneration": drop / current * gm1 * mismatch.sigma_resistor(core["XR1P"]),
    }


def common_mode_terms(blocks):
    """Sigma of the offset's change over the common-mode sweep, in V.

    A Vth mismatch of T1 gives an offset that does not depend on the tail
    current, so only the terms that scale with it are left: T1's degeneration
    halves, and the mirror's error on the common-mode current.
    """
    core = cells.read_cell("gm_core")
    stage = cells.read_cell("summing_stage")
    g_in, _ = transconductances(blocks)
    vcm, ia, ib = blocks.cm_sweep
    ia0, ib0 = blocks.balance
    tail_change = abs((ia[-1] + ib[-1]) - (ia[0] + ib[0]))
    drop = blocks.v_degeneration[0]
    mirror_error = blocks.gm_mirror / blocks.i_mirror * mismatch.sigma_vth(stage["XMPA"])
    return {
        "t1_degeneration": drop * tail_change / ((ia0 + ib0) / 2)
        * mismatch.sigma_difference(mismatch.sigma_resistor(core["XR1P"])),
        "mirror": tail_change / 2 * mismatch.sigma_difference(mirror_error) / abs(g_in),
    }


def budget(blocks):
    """Systematic figures and one-sigma random ones at the blocks' temperature and gain."""
    result = {**gain(blocks), **offsets(blocks)}
    result["offset_terms"] = offset_terms(blocks)
    result["gain_terms"] = gain_terms(blocks)
    result["vos_sigma"] = mismatch.rss(result["offset_terms"].values())
    result["gain_sigma"] = 100.0 * mismatch.rss(result["gain_terms"].values())
    cm_sigma = mismatch.rss(common_mode_terms(blocks).values())
    result["cmrr_3sigma"] = amp.cmrr_db(result["cm_span"], result["offset_span"] + 3 * cm_sigma)
    result["out_error"] = amp.output_error(VIN_BUDGET, result["gain_error"], result["vos_proof"], blocks.gain)
    result["out_error_sigma"] = blocks.gain * math.hypot(VIN_BUDGET * result["gain_sigma"] / 100.0,
                                                         result["vos_sigma"])
    return result


# Noise

def noise_model(blocks):
    """Each block's density referred to the input, fitted as white plus flicker."""
    g_in, g_fb = transconductances(blocks)
    referred = {
        "core": 1.0 / abs(g_in),
        "summing": 1.0 / abs(g_in),
        "divider": abs(g_fb / g_in),
    }
    fits = {}
    for name, scale in referred.items():
        if name not in blocks.noise:
            raise ModelError(f"no noise table of the {name} block")
        frequency, values = blocks.noise[name]
        white, flicker, exponent, worst = nz.fit_white_flicker(frequency, scale * np.asarray(values))
        fits[name] = {"white": white, "flicker": flicker, "exponent": exponent, "fit_error": worst}
    return fits


def block_density(fit, frequency):
    return nz.density(frequency, fit["white"], fit["flicker"], fit["exponent"])


def model_density(fits, frequency):
    return nz.combined(block_density(fit, frequency) for fit in fits.values())
