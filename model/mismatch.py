"""Random terms from the kit's mismatch parameters and measured sensitivities."""
import math

from .amplifier import ModelError

# kit mismatch, from the sg13_hv MOS and rppd model cards
# Each sigma is the coefficient over the square root of the drawn W L (um).
MOS = {
    "sg13_hv_pmos": {"vth": 4.5e-3, "beta": 4e-3},   # V um, relative um
    "sg13_hv_nmos": {"vth": 7.0e-3, "beta": 5e-3},
}
# W and L of each instance move by 3 nm, whatever its size. A device simulated
# as one instance of many fingers gets the whole shift, a drawn one a finger
# an instance averages it.
MOS_EDGE = 3e-3       # um
RPPD_SHEET = 1.5e-2   # relative, um
RPPD_EDGE = 0.01      # um^1.5, on each of W and L


def _mos(device):
    if device.model not in MOS:
        raise ModelError(f"{device.name} is not an sg13_hv MOS device")
    return MOS[device.model]


def sigma_vth(device):
    return _mos(device)["vth"] / math.sqrt(device.area)


def sigma_beta(device):
    """Relative sigma of the current factor (the kit's factuo)."""
    return _mos(device)["beta"] / math.sqrt(device.area)


def sigma_current(device, instances=1):
    """Relative sigma of the drain current at a fixed gate drive: factuo, W and L.

    `instances` is the number of separate instances the device is simulated as
    (its fingers, in an extraction), each with its own W and L draw.
    """
    if instances < 1:
        raise ModelError(f"{device.name}: {instances} instances")
    beta = sigma_beta(device)
    width = MOS_EDGE / (device.w / instances) / math.sqrt(instances)
    length = MOS_EDGE / device.l / math.sqrt(instances)
    return math.sqrt(beta ** 2 + width ** 2 + length ** 2)


def sigma_resistor(device):
    """Relative sigma of one rppd instance: sheet resistance, width and length."""
    if device.model != "rppd":
        raise ModelError(f"{device.name} is not rppd")
    sheet = RPPD_SHEET / math.sqrt(device.area)
    width = RPPD_EDGE / math.sqrt(device.l) / device.w
    length = RPPD_EDGE / math.sqrt(device.w) / device.l
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


def sigma_difference(sigma):
    """Sigma of the difference of two independent, equal devices."""
    return math.sqrt(2.0) * sigma


def divider_gain_sigma(divider, unit_sigma):
    """Relative sigma of 1 + R3/R4 for a string of independent units."""
    if divider.units_r3 <= 0 or divider.units_r4 <= 0:
        raise ModelError("each side of the divider needs a unit")
    sigma_r3 = unit_sigma * math.sqrt(divider.variance_r3) / divider.units_r3
    sigma_r4 = unit_sigma * math.sqrt(divider.variance_r4) / divider.units_r4
    share = divider.units_r3 / (divider.units_r3 + divider.units_r4)
    return share * math.hypot(sigma_r3, sigma_r4)


def rss(terms):
    return math.sqrt(sum(value ** 2 for value in terms))
