"""Relations of the indirect current feedback loop, in the architecture's symbols."""
import math

NOMINAL_GAIN = 50.0


class ModelError(Exception):
    pass


def _finite(name, value):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite ({value})")
    return value


# Transconductors

def slope(high, low, step):
    if step == 0:
        raise ModelError("zero step")
    return (high - low) / step


def gm1(dxa_dvin, dxb_dvin):
    # INP up takes current from XA and gives it to XB
    return dxb_dvin - dxa_dvin


def gm2(dxa_dvfb, dxb_dvfb):
    # FBP up takes current from XB, so T2 adds to XA
    return dxa_dvfb - dxb_dvfb


def y_current(a_xa, a_xb, i_xa, i_xb):
    """Current into Y from currents into XA and XB, through the summing stage."""
    return a_xa * i_xa + a_xb * i_xb


def gm_ratio(g_in, g_fb):
    """Gm1/Gm2 as the loop sees it: the FBP swing per volt of input."""
    if g_fb == 0:
        raise ModelError("feedback transconductance is zero")
    return _finite("gm_ratio", -g_in / g_fb)


# Divider and loop

def divider_ratio(r3, r4):
    return r4 / (r3 + r4)


def loop_gain(beta, g_fb, r_y, a_out):
    """T0: FBP current into the resistance at Y, then through the output stage."""
    return abs(beta * g_fb * r_y * a_out)


def crossover(beta, g_fb, cm):
    """Unity-gain frequency of T, the Miller capacitance integrating the Y current."""
    if cm <= 0:
        raise ModelError(f"Miller capacitance must be positive, got {cm}")
    return abs(beta * g_fb) / (2 * math.pi * cm)


def closed_loop_gain(ratio, beta, t0):
    """G = (Gm1/Gm2) (1/beta) T0 / (1 + T0)."""
    if beta <= 0 or t0 <= 0:
        raise ModelError(f"beta and T0 must be positive, got {beta} and {t0}")
    if ratio <= 0:
        raise ModelError(f"Gm1/Gm2 is {ratio:.4g}: T1 and T2 reach Y with the same sign, so the loop is positive")
    return ratio / beta * t0 / (1 + t0)


def gain_error_pct(gain, nominal=NOMINAL_GAIN):
    return 100.0 * (gain / nominal - 1.0)


def gain_error_parts_pct(ratio, beta, t0, nominal=NOMINAL_GAIN):
    """First-order shares of the gain error: Gm ratio, divider, finite loop gain."""
    return {
        "gm_ratio": 100.0 * (ratio - 1.0),
        "divider": 100.0 * (1.0 / (nominal * beta) - 1.0),
        "loop": -100.0 / (1.0 + t0),
    }


# Offset and common mode

def offset_current(i_summing, a_xa, a_xb, i_xa, i_xb, feed):
    """Current left at Y with the inputs shorted.

    The summing stage was run with `feed` into XA and XB, so the core's
    departure from that feed is carried through the stage's current gains.
    """
    return i_summing + y_current(a_xa, a_xb, i_xa - feed, i_xb - feed)


def input_referred(current, g_in):
    if g_in == 0:
        raise ModelError("input transconductance is zero")
    return current / g_in


def cmrr_db(common_mode_span, offset_span):
    if offset_span <= 0:
        raise ModelError("the offset does not move with the common mode")
    return 20.0 * math.log10(common_mode_span / offset_span)


def cmrr_from_sweep(vcm, vos):
    """CMRR as the CMRR testbench takes it: the sweep's span over the offset's peak to peak."""
    if len(vcm) != len(vos) or len(vcm) < 2:
        raise ModelError("common-mode sweep and offsets differ in length or hold one point")
    return cmrr_db(max(vcm) - min(vcm), max(vos) - min(vos))


def output_error(vin, gain_error_pct_value, vos, nominal=NOMINAL_GAIN):
    """OUT - (REF + G vin) for an input vin, from the gain error and offset."""
    return nominal * (vin * gain_error_pct_value / 100.0 + vos)
