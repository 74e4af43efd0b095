"""Command bench of the model: block runs at the corner, the model, and the whole amplifier's .noise at each gain."""
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import noise as nz
from .amplifier import NOMINAL_GAIN, ModelError
from .blocks import at_gain, run_amplifier, run_blocks
from .budget import block_density, budget, model_density, noise_model
from .decks import PINS
from .spice import Deck

TEMPS = (-40.0, 0.0, 27.0, 85.0, 125.0)

# figures that move with the gain, printed for every other gain with its suffix
BY_GAIN = ("noise_error_pct", "en_10k_nv", "en_10k_tr_nv", "en_100_nv", "en_100_tr_nv",
           "vn_int_uv", "vn_int_tr_uv", "divider_white_nv",
           "share_core_pct", "share_summing_pct", "share_divider_pct",
           "divider_ratio", "t0_db", "t0_tr_db", "fc_khz", "fc_tr_khz", "vos_tr_mv",
           "gain_error_pct", "gain_error_divider_pct", "gain_error_loop_pct", "gain_error_sigma_pct")
UNITS = ("pct", "nv", "uv", "mv", "khz", "db", "ms")


def figure_lines(corner, tr, fits):
    en_10k = float(model_density(fits, [10e3])[0])
    en_100 = float(model_density(fits, [100.0])[0])
    frequency, density = tr["frequency"], tr["density"]
    tr_10k = float(np.exp(np.interp(math.log(10e3), np.log(frequency), np.log(density))))
    tr_100 = float(np.exp(np.interp(math.log(100.0), np.log(frequency), np.log(density))))
    vn_int = math.sqrt(sum(nz.integrated(f["white"], f["flicker"], f["exponent"]) ** 2 for f in fits.values()))
    shares = nz.shares_pct({name: block_density(fit, [10e3])[0] for name, fit in fits.items()})

    lines = [
        ("noise_error_pct", 100.0 * abs(en_10k - tr_10k) / tr_10k),
        ("en_10k_nv", 1e9 * en_10k),
        ("en_10k_tr_nv", 1e9 * tr_10k),
        ("en_100_nv", 1e9 * en_100),
        ("en_100_tr_nv", 1e9 * tr_100),
        ("vn_int_uv", 1e6 * vn_int),
        ("vn_int_tr_uv", 1e6 * nz.integrated_table(frequency, density)),
    ]
    for name, fit in fits.items():
        lines += [(f"{name}_white_nv", 1e9 * fit["white"]),
                  (f"{name}_flicker_1hz_nv", 1e9 * math.sqrt(fit["flicker"])),
                  (f"{name}_flicker_exponent", fit["exponent"]),
                  (f"share_{name}_pct", shares[name])]
    lines.append(("fit_error_pct", max(f["fit_error"] for f in fits.values())))

    lines += [
        ("gm1_ms", 1e3 * corner["gm1"]),
        ("gm2_ms", 1e3 * corner["gm2"]),
        ("gm_ratio", corner["gm_ratio"]),
        ("divider_ratio", corner["beta"]),
        ("t0_db", 20 * math.log10(corner["t0"])),
        ("t0_tr_db", tr["t0_db"]),
        ("fc_khz", corner["fc"] / 1e3),
        ("fc_tr_khz", tr["fc"] / 1e3),
        ("gain_error_pct", corner["gain_error"]),
        ("gain_error_gm_pct", corner["gain_parts"]["gm_ratio"]),
        ("gain_error_divider_pct", corner["gain_parts"]["divider"]),
        ("gain_error_loop_pct", corner["gain_parts"]["loop"]),
        ("gain_error_sigma_pct", corner["gain_sigma"]),
        ("vos_sys_mv", 1e3 * corner["vos"]),
        ("vos_core_mv", 1e3 * corner["vos_core"]),
        ("vos_summing_mv", 1e3 * corner["vos_summing"]),
        ("vos_tr_mv", 1e3 * tr["vos"]),
        ("vos_sigma_mv", 1e3 * corner["vos_sigma"]),
        ("cmrr_sys_db", corner["cmrr"]),
        ("cmrr_3sigma_db", corner["cmrr_3sigma"]),
        ("out_error_mv", 1e3 * corner["out_error"]),
        ("out_error_sigma_mv", 1e3 * corner["out_error_sigma"]),
    ]
    for name, value in lines:
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    return lines


def suffixed(name, gain):
    """A figure's name at another gain: en_10k_nv at gain 200 is en_10k_g200_nv."""
    stem, _, unit = name.rpartition("_")
    if unit in UNITS:
        return f"{stem}_g{gain:g}_{unit}"
    return f"{name}_g{gain:g}"


def noise_table_name(gain):
    return "model_noise.dat" if gain == NOMINAL_GAIN else f"model_noise_g{gain:g}.dat"


def write_noise_table(path, fits, tr):
    frequency = np.asarray(tr["frequency"], dtype=float)
    columns = {"en_nv": 1e9 * model_density(fits, frequency)}
    for name, fit in fits.items():
        columns[f"{name}_nv"] = 1e9 * block_density(fit, frequency)
    columns["en_tr_nv"] = 1e9 * np.asarray(tr["density"], dtype=float)
    rows = ["frequency " + " ".join(columns)]
    for index, f in enumerate(frequency):
        rows.append(f"{f:.6g} " + " ".join(f"{values[index]:.6g}" for values in columns.values()))
    path.write_text("\n".join(rows) + "\n")


def write_budget_table(path, budgets):
    header = ("temp gain_error_pct gain_error_sigma_pct vos_sys_mv vos_sigma_mv cmrr_db "
              "out_error_mv out_error_sigma_mv")
    rows = [header]
    for temp, b in budgets:
        rows.append(f"{temp:g} {b['gain_error']:.6g} {b['gain_sigma']:.6g} {1e3 * b['vos']:.6g} "
                    f"{1e3 * b['vos_sigma']:.6g} {b['cmrr']:.6g} {1e3 * b['out_error']:.6g} "
                    f"{1e3 * b['out_error_sigma']:.6g}")
    path.write_text("\n".join(rows) + "\n")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {' '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise ModelError(f"SIGNOFF_TEMP={os.environ['SIGNOFF_TEMP']} is not a number") from None
    return Deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]), temp


def main():
    try:
        deck, corner_temp = environment()

        # gain 50 over temperature
        temps = sorted(set(TEMPS) | {corner_temp})
        budgets = []
        for temp in temps:
            blocks = run_blocks(deck, temp, NOMINAL_GAIN, noise=(temp == corner_temp))
            budgets.append((temp, budget(blocks)))
            if temp == corner_temp:
                corner_blocks = blocks
        write_budget_table(deck.folder / "model_budget.dat", budgets)

        # every gain at the corner
        lines = []
        for gain in PINS:
            blocks = corner_blocks if gain == NOMINAL_GAIN else at_gain(deck, corner_blocks, gain)
            fits = noise_model(blocks)
            tr = run_amplifier(deck, corner_temp, gain)
            write_noise_table(deck.folder / noise_table_name(gain), fits, tr)
            figures = figure_lines(budget(blocks), tr, fits)
            if gain == NOMINAL_GAIN:
                lines += figures
            else:
                lines += [(suffixed(name, gain), value) for name, value in figures if name in BY_GAIN]
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
