#!/usr/bin/env python3
# Datasheet plots from the tables of a bitshuntamp signoff run

import argparse
import csv
import importlib.util
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

CORNER_ORDER = ["tt", "ss_3v0_m40", "ss_3v0_125", "ff_3v6_125"]
SIZE = (5.0, 3.5)
DPI = 100
NOMINAL = 50.0
# closed-loop testbench of each other gain, and its line in the plots
GAIN_BENCHES = {20: "ac_g20", 100: "ac_g100", 200: "ac_g200"}
LINES = {50: "-", 20: "--", 100: "-.", 200: ":"}
LIMITS = {"noise_10k_nv": 30.0, "gain_error_pct": 2.0, "vlin_mv": 50.0, "within_pct": 2.0}
BUDGET_COLUMNS = ("temp", "gain_error_pct", "gain_error_sigma_pct", "vos_sys_mv", "vos_sigma_mv",
                  "cmrr_db", "out_error_mv")


class DatasheetError(Exception):
    pass


# Run folder

class Run:
    def __init__(self, folder, command):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        if not self.spec.is_dir():
            raise DatasheetError(f"{self.spec}: no such folder; make a run first "
                                 "(signoff run signoff/bitshuntamp.toml)")
        self.command = command or self._command()
        self.netlist = self._netlist()

    def _command(self):
        # Only a whole run leaves report.json, so any other folder must say what made it.
        if (self.folder / "report.json").is_file():
            return "signoff run signoff/bitshuntamp.toml"
        raise DatasheetError(f"{self.folder} has no report.json, so it is not from signoff run; "
                             "give the command that made it with --command")

    def _netlist(self):
        netlists = self.folder / "netlists"
        if (netlists / "gm_core.schematic.spice").is_file():
            return "schematic"
        if (netlists / "gm_core.spice").is_file():
            # a drawn block's netlist has no .schematic in its name
            if (netlists / "summing_stage.spice").is_file():
                return "extracted core and summing stage"
            return "extracted core"
        raise DatasheetError(f"{netlists}: no gm_core netlist, so the source of the figures is unknown")

    def caption(self, source=None):
        return f"{source or self.netlist}, from {self.command}"

    def corners(self, bench):
        folder = self.spec / bench
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no such folder; the {bench} testbench was not run")
        found = [path.name for path in folder.iterdir() if path.is_dir() and "_sample_" not in path.name]
        if not found:
            raise DatasheetError(f"{folder}: no corner run without mismatch")
        return sorted(found, key=corner_key)

    def table(self, bench, corner, name, *wanted):
        path = self.spec / bench / corner / name
        if not path.is_file():
            raise DatasheetError(f"{path}: missing; the {bench} testbench at {corner} wrote no {name}")
        try:
            names, _ = measure.read_table(path)
            if names[0].lower() != wanted[0]:
                raise measure.MeasureError(f"{path}: first column is {names[0]!r}, not {wanted[0]!r}")
            found = measure.load(path, *wanted[1:])
        except measure.MeasureError as error:
            raise DatasheetError(str(error)) from None
        return found

    def levels(self, bench, corner, wanted):
        # one table an output level, named as the ac and loop testbenches name them
        folder = self.spec / bench / corner
        prefix = "loop" if bench == "loop" else "ac"
        paths = sorted(folder.glob(f"{prefix}_*.dat"))
        if not paths:
            raise DatasheetError(f"{folder}: no {prefix}_*.dat; the {bench} testbench at {corner} wrote no table")
        levels = []
        for path in paths:
            try:
                frequency, response, out_dc, out_set = measure.load(path, wanted, "out_dc", "out_set")
                level = measure.operating_level(out_dc, out_set, 0.003)
            except measure.MeasureError as error:
                raise DatasheetError(f"{path}: {error}") from None
            levels.append((level, frequency, response))
        return sorted(levels, key=lambda entry: entry[0])

    def rows(self):
        # every figure of values.csv as (row, where, value, netlist)
        path = self.spec / "values.csv"
        if not path.is_file():
            raise DatasheetError(f"{path}: missing")
        found = []
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: header is not row,where,value,unit,netlist")
            for entry in reader:
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}: row {entry['row']} has {entry['value']!r}, "
                                         "not a number") from None
                if not np.isfinite(value):
                    raise DatasheetError(f"{path}: row {entry['row']} has {value}")
                found.append((entry["row"], entry["where"], value, entry["netlist"]))
        return found

    def worst_corner(self, row, lowest):
        entries = [(value, where) for name, where, value, _ in self.rows() if name == row]
        if not entries:
            raise DatasheetError(f"{self.spec / 'values.csv'}: no figures of row {row}")
        value, where = (min if lowest else max)(entries)
        return where.split()[0]

    def values(self, row):
        samples = {}
        for name, where, value, _ in self.rows():
            if name != row:
                continue
            match = re.fullmatch(r"(\S+) sample (\d+)", where or "")
            if not match:
                raise DatasheetError(f"{self.spec / 'values.csv'}: row {row} at {where!r}, not a mismatch sample")
            samples.setdefault(match.group(1), []).append((int(match.group(2)), value))
        if not samples:
            raise DatasheetError(f"{self.spec / 'values.csv'}: no mismatch samples of row {row}")
        return {corner: sorted(samples[corner]) for corner in sorted(samples, key=corner_key)}


def corner_key(name):
    return (CORNER_ORDER.index(name), name) if name in CORNER_ORDER else (len(CORNER_ORDER), name)


# Drawing

def figure(title, caption):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    style(fig, title, caption)
    return fig, axes


def style(fig, title, caption):
    fig.suptitle(title, fontsize=9)
    fig.text(0.01, 0.01, caption, fontsize=6, color="0.3")


def finish(fig, path):
    for axes in fig.axes:
        axes.tick_params(labelsize=7)
        axes.grid(True, which="both", linewidth=0.3, color="0.85")
        if axes.get_legend_handles_labels()[0]:
            axes.legend(fontsize=6)
        axes.xaxis.label.set_size(7)
        axes.yaxis.label.set_size(7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


def level_label(level):
    return f"OUT {1e3 * level:.0f} mV" if level < 0.5 else f"OUT {level:.2f} V"


# Plots

def plot_noise(run, out, model):
    caption = run.caption() + ("; dashed: model, same run" if model else "")
    fig, axes = figure("Input noise density", caption)
    for index, corner in enumerate(run.corners("noise")):
        frequency, density = run.table("noise", corner, "noise_density.dat", "frequency", "en")
        axes.loglog(frequency, 1e9 * density, color=f"C{index}", label=corner)
        if model:
            frequency, density = run.table("model", corner, "model_noise.dat", "frequency", "en_nv")
            axes.loglog(frequency, density, color=f"C{index}", linestyle="--")
    axes.plot([1e4], [LIMITS["noise_10k_nv"]], "kv", markersize=5, label="limit at 10 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    finish(fig, out / "noise_density.png")


def plot_loop(run, out):
    corner = run.worst_corner("phase_margin", lowest=True)
    fig, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    style(fig, f"Loop gain at {corner}, the corner of the lowest phase margin", run.caption())
    for level, frequency, loop_gain in run.levels("loop", corner, "T"):
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), label=level_label(level))
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop_gain))))
    magnitude.axhline(0, color="k", linewidth=0.6)
    magnitude.set_xlim(right=1e8)
    magnitude.set_ylim(-60, 100)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylim(-300, 30)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    finish(fig, out / "loop_gain.png")


def plot_closed_loop(run, out, gains):
    corner = run.worst_corner("bandwidth", lowest=True)
    benches = [("ac", 50)] + [(GAIN_BENCHES[gain], gain) for gain in gains]
    fig, axes = figure(f"Closed-loop response at {corner}, the corner of the lowest bandwidth",
                       run.caption())
    for bench, gain in benches:
        for index, (level, frequency, vout) in enumerate(run.levels(bench, corner, "vout")):
            axes.semilogx(frequency, 20 * np.log10(np.abs(vout)), color=f"C{index}",
                          linestyle=LINES[gain], label=f"gain {gain}, {level_label(level)}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    finish(fig, out / "closed_loop.png")


def plot_noise_gains(run, out, gains):
    corner = run.corners("model")[0]
    caption = run.caption() + "; solid: transistors, dashed: model"
    fig, axes = figure(f"Input noise density at each gain, {corner}", caption)
    for index, gain in enumerate([50] + list(gains)):
        name = "model_noise.dat" if gain == 50 else f"model_noise_g{gain}.dat"
        frequency, model, transistors = run.table("model", corner, name, "frequency", "en_nv", "en_tr_nv")
        axes.loglog(frequency, transistors, color=f"C{index}", label=f"gain {gain}")
        axes.loglog(frequency, model, color=f"C{index}", linestyle="--")
    axes.plot([1e4], [LIMITS["noise_10k_nv"]], "kv", markersize=5, label="limit at 10 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    finish(fig, out / "noise_gains.png")


def plot_gain_error(run, out):
    fig, axes = figure("Gain error over the mismatch run", run.caption())
    for index, (corner, entries) in enumerate(run.values("gain_error").items()):
        numbers, values = zip(*entries)
        axes.plot(numbers, values, "o", markersize=3, color=f"C{index}", label=corner)
    axes.axhline(LIMITS["gain_error_pct"], color="k", linewidth=0.8, linestyle=":", label="limit")
    axes.set_ylim(bottom=0)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("gain error, worst of three cases (%)")
    finish(fig, out / "gain_error.png")


def plot_linearity(run, out):
    fig, axes = figure("Output linearity near ground, REF 0 V", run.caption())
    for index, corner in enumerate(run.corners("swing")):
        _, vin, vout = run.table("swing", corner, "swing.dat", "v-sweep", "vin", "vout")
        if vin.size < 3 or not np.all(np.diff(vin) > 0):
            raise DatasheetError(f"swing.dat at {corner}: vin is not a rising ramp of 3 or more points")
        gain = (vout[2:] - vout[:-2]) / (vin[2:] - vin[:-2])
        axes.plot(1e3 * vout[1:-1], gain, color=f"C{index}", label=corner)
    band = NOMINAL * LIMITS["within_pct"] / 100
    axes.axhspan(NOMINAL - band, NOMINAL + band, color="0.9", label="50 within 2 %")
    axes.axvline(LIMITS["vlin_mv"], color="k", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 200)
    axes.set_ylim(0, 60)
    axes.set_xlabel("OUT (mV)")
    axes.set_ylabel("incremental gain (V/V)")
    finish(fig, out / "linearity.png")


def plot_budget(run, out):
    fig, grid = plt.subplots(2, 2, sharex=True, figsize=SIZE, dpi=DPI)
    style(fig, "Error budget over temperature (shaded: 3 sigma)", run.caption("model"))
    panels = [
        (grid[0][0], "gain_error_pct", "gain_error_sigma_pct", "gain error (%)"),
        (grid[0][1], "vos_sys_mv", "vos_sigma_mv", "input offset (mV)"),
        (grid[1][0], "cmrr_db", None, "CMRR (dB)"),
        (grid[1][1], "out_error_mv", None, "output error (mV)"),
    ]
    for index, corner in enumerate(run.corners("model")):
        temp, *columns = run.table("model", corner, "model_budget.dat", *BUDGET_COLUMNS)
        values = dict(zip(BUDGET_COLUMNS[1:], columns))
        for axes, name, sigma, label in panels:
            axes.plot(temp, values[name], color=f"C{index}", label=corner if axes is grid[0][0] else None)
            if sigma:
                axes.fill_between(temp, values[name] - 3 * values[sigma], values[name] + 3 * values[sigma],
                                  color=f"C{index}", alpha=0.15, linewidth=0)
            axes.set_ylabel(label)
    for axes in grid[1]:
        axes.set_xlabel("temperature (C)")
    finish(fig, out / "error_budget.png")


# Table of rows

TABLE_START = "<!-- rows: written by tools/datasheet.py from a signoff run, not by hand -->"
TABLE_END = "<!-- end of rows -->"


def spec_rows(config):
    # [[spec]] rows of a configuration and the files it includes, in order
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config}: cannot read ({error})") from None
    rows = []
    if "include" in data:
        rows += spec_rows(ROOT / data["include"])
    return rows + data.get("spec", [])


def report_items(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item["status"] for item in spec["items"]}
        # a stretch row is judged in a note, "stretch row NAME, met ..." or "missed ..."
        for note in spec.get("notes", []):
            match = re.match(r"stretch row (\w+), (met|missed)\b", note)
            if match:
                items[match.group(1)] = match.group(2)
        figures = {name[len("spec."):]: entry["value"] for name, entry in spec["figures"].items()
                   if name.startswith("spec.")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no spec check with items and figures ({error})") from None
    return items, figures


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def row_lines(run, config, label):
    items, figures = report_items(run.folder)
    where = {}
    for name, place, value, _ in run.rows():
        if name in figures and np.isclose(value, figures[name], rtol=1e-6, atol=0):
            where.setdefault(name, place)
    lines = ["| Row | Limit | Worst | Where | From | Status |", "|---|---|---|---|---|---|"]
    for row in spec_rows(config):
        name = row["name"]
        if name not in items:
            raise DatasheetError(f"{run.folder / 'report.json'}: row {name} was not judged")
        status = {"pass": "met", "fail": "missed"}.get(items[name], items[name])
        status += ", stretch" if row.get("stretch") else ""
        if name in figures:
            worst = f"{figures[name]:.5g}"
            place = where.get(name, "see the run")
        else:
            worst, place = "not measured", ""
        source = "model" if row["figure"].startswith("model.") else label
        lines.append(f"| {name}: {row.get('about', '')} | {limit_text(row)} | {worst} | {place} "
                     f"| {source} | {status} |")
    return lines


MODEL_START = "<!-- model: written by tools/datasheet.py from the model testbench's logs, not by hand -->"
MODEL_END = "<!-- end of model -->"
MODEL_FIGURES = [
    ("input noise at 10 kHz, model (nV/rtHz)", "en_10k_nv"),
    ("input noise at 10 kHz, transistors (nV/rtHz)", "en_10k_tr_nv"),
    ("model against transistors at 10 kHz (%)", "noise_error_pct"),
    ("input noise at 100 Hz, model (nV/rtHz)", "en_100_nv"),
    ("input noise at 100 Hz, transistors (nV/rtHz)", "en_100_tr_nv"),
    ("noise 0.1 Hz to 10 kHz, model (uV rms)", "vn_int_uv"),
    ("noise 0.1 Hz to 10 kHz, transistors (uV rms)", "vn_int_tr_uv"),
    ("share of the core at 10 kHz (%)", "share_core_pct"),
    ("share of the summing stage at 10 kHz (%)", "share_summing_pct"),
    ("share of the divider at 10 kHz (%)", "share_divider_pct"),
    ("Gm1 (mS)", "gm1_ms"),
    ("Gm1 / Gm2", "gm_ratio"),
    ("loop gain T0, model (dB)", "t0_db"),
    ("loop gain T0, transistors (dB)", "t0_tr_db"),
    ("crossover, model (kHz)", "fc_khz"),
    ("crossover, transistors (kHz)", "fc_tr_khz"),
    ("gain error, systematic (%)", "gain_error_pct"),
    ("gain error, one sigma (%)", "gain_error_sigma_pct"),
    ("offset, systematic, model (mV)", "vos_sys_mv"),
    ("offset, systematic, transistors (mV)", "vos_tr_mv"),
    ("offset, one sigma (mV)", "vos_sigma_mv"),
    ("CMRR, systematic (dB)", "cmrr_sys_db"),
    ("output error for 10 mV in, systematic (mV)", "out_error_mv"),
    ("output error, one sigma (mV)", "out_error_sigma_mv"),
]


def model_figures(run, corner):
    path = run.spec / "model" / corner / "command.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    missing = [name for _, name in MODEL_FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    try:
        return {name: float(figures[name]) for _, name in MODEL_FIGURES}
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None


def model_lines(run):
    corners = run.corners("model")
    figures = {corner: model_figures(run, corner) for corner in corners}
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for label, name in MODEL_FIGURES:
        lines.append(f"| {label} | " + " | ".join(f"{figures[c][name]:.4g}" for c in corners) + " |")
    return lines


def write_table(path, lines, heading, start=TABLE_START, end=TABLE_END):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if text.count(start) != 1 or text.count(end) != 1:
        raise DatasheetError(f"{path}: needs exactly one pair of markers {start} ... {end}")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    body = "\n".join([start, heading, ""] + lines + [end])
    path.write_text(head + body + tail)
    print(f"wrote a table into {path}")


# Command line

def build_parser():
    parser = argparse.ArgumentParser(
        description="Draw the datasheet plots from a signoff run folder: input noise density at each "
                    "corner, loop gain and phase at each corner and output level, closed-loop response "
                    "at each gain, gain error over the mismatch run, output linearity near ground and, "
                    "with the model, the error budget over temperature and the noise at each gain.")
    parser.add_argument("--run", default="build/signoff/bitshuntamp",
                        help="signoff run folder (default: %(default)s)")
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default: %(default)s)")
    parser.add_argument("--command", help="command that made the run folder, printed under every plot "
                                          "(default: signoff run signoff/bitshuntamp.toml when the "
                                          "folder has its report.json)")
    parser.add_argument("--model", choices=["auto", "yes", "no"], default="auto",
                        help="yes: draw the model's noise line and the error budget (error_budget.png) "
                             "from spec/model, and fail without them; no: leave both out; auto "
                             "(default): yes when the run has spec/model")
    parser.add_argument("--gains", choices=["auto", "yes", "no"], default="auto",
                        help="yes: add the responses at gains 20, 100 and 200 from spec/ac_g20, ac_g100 "
                             "and ac_g200 to the closed-loop plot and, with the model, draw the model's "
                             "noise at each gain (noise_gains.png), and fail without any of them; no: "
                             "leave them out; auto (default): each gain whose ac testbench the run has")
    parser.add_argument("--table", help="markdown file whose row table is written again from the run "
                                        "(between its two markers)")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "bitshuntamp.toml"),
                        help="configuration whose [[spec]] rows the table lists (default: %(default)s)")
    return parser


def wanted(choice, folder):
    return choice == "yes" or (choice == "auto" and folder.is_dir())


def main(argv=None):
    options = build_parser().parse_args(argv)
    out = Path(options.out)
    try:
        run = Run(options.run, options.command)
        model = wanted(options.model, run.spec / "model")
        gains = [gain for gain, bench in GAIN_BENCHES.items() if wanted(options.gains, run.spec / bench)]
        print(f"source: {run.caption()}")
        print(f"model: {'drawn' if model else 'left out'}, "
              f"other gains: {', '.join(str(gain) for gain in gains) or 'left out'}")
        out.mkdir(parents=True, exist_ok=True)
        plot_noise(run, out, model)
        plot_loop(run, out)
        plot_closed_loop(run, out, gains)
        plot_gain_error(run, out)
        plot_linearity(run, out)
        if model:
            plot_budget(run, out)
            if gains:
                plot_noise_gains(run, out, gains)
        if options.table:
            heading = (f"Figures from {run.command}. Transistor rows: {run.netlist} "
                       "(the other blocks from their schematics). Model rows: the model's own block runs.")
            write_table(options.table, row_lines(run, options.config, run.netlist), heading)
            if model:
                heading = (f"From the model testbench of {run.command}, with its block runs on the "
                           f"{run.netlist} and the other blocks' schematics.")
                write_table(options.table, model_lines(run), heading, MODEL_START, MODEL_END)
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
