#!/usr/bin/env python3
# Figures of merit from the wrdata tables of the bitshuntamp benches, and a check of their ngspice logs

import argparse
import math
import os
import sys
from pathlib import Path

# The model, the datasheet script and the tests load this file by its path,
# so we put its own folder on the path to find the measure modules beside it.
BENCHES = str(Path(__file__).resolve().parent)
if BENCHES not in sys.path:
    sys.path.insert(0, BENCHES)
from measure_ac import run_ac, run_loop  # noqa: E402
from measure_common import MeasureError, check_log  # noqa: E402
from measure_dc import run_cmdepth, run_cmrr, run_gain, run_swing  # noqa: E402
from measure_tran import run_function, run_startup, run_step, run_switch  # noqa: E402

# read from here by the model, the datasheet script and the tests
from measure_ac import closed_loop, loop_margin, operating_level  # noqa: E402,F401
from measure_common import FALLBACK, load, read_table  # noqa: E402,F401
from measure_dc import cm_depth, cmrr_db, gain_error_pct, swing_floor  # noqa: E402,F401
from measure_tran import function_gain  # noqa: E402,F401


# Kinds

def run_log(directory, options):
    return []


KINDS = {
    "log": run_log,
    "function": run_function,
    "gain": run_gain,
    "cmrr": run_cmrr,
    "loop": run_loop,
    "ac": run_ac,
    "startup": run_startup,
    "swing": run_swing,
    "cmdepth": run_cmdepth,
    "switch": run_switch,
    "step": run_step,
}


# Command line

def build_parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="folder of run.log and the .dat files (default: $SIGNOFF_DIR, else .)")

    parser = argparse.ArgumentParser(description="Print figures from bench wrdata tables.")
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")

    kinds.add_parser("log", parents=[common], help="only the check of run.log that every kind makes")

    function = kinds.add_parser("function", parents=[common], help="signed gain from function.dat")
    function.add_argument("--freq", type=float, default=1000.0, help="test frequency in Hz")
    function.add_argument("--periods", type=int, default=4, help="whole periods at the end of the record")

    gain = kinds.add_parser("gain", parents=[common], help="gain error from gain_*.dat")
    gain.add_argument("--nominal", type=float, default=50.0)

    cmrr = kinds.add_parser("cmrr", parents=[common], help="DC and AC CMRR from cmrr.dat and cmrr_ac.dat")
    cmrr.add_argument("--nominal", type=float, default=50.0)
    cmrr.add_argument("--low", type=float, default=-0.1, help="bottom of the common-mode range in V")
    cmrr.add_argument("--high", type=float, default=1.5, help="top of the common-mode range in V")
    cmrr.add_argument("--window", type=float, default=0.05, help="width of the window at each end in V")
    cmrr.add_argument("--freq", type=float, nargs="+", default=[1e3, 1e4], help="AC frequencies in Hz")

    loop = kinds.add_parser("loop", parents=[common], help="phase margin from loop_*.dat")
    ac = kinds.add_parser("ac", parents=[common], help="closed-loop bandwidth from ac_*.dat")
    for parser_of_kind in (loop, ac):
        parser_of_kind.add_argument("--tolerance", type=float, default=0.003,
                                    help="allowed distance of OUT from its set level in V")

    startup = kinds.add_parser("startup", parents=[common], help="settling time from startup_*.dat")
    startup.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp in s")
    startup.add_argument("--band", type=float, default=0.01, help="settling band in V")
    startup.add_argument("--expect", action="append", required=True, metavar="CASE=VOLTS",
                         help="expected vout - vref of startup_CASE.dat, once for each case")
    startup.add_argument("--tolerance", type=float, default=0.05, help="allowed error of the final vout in V")

    swing = kinds.add_parser("swing", parents=[common], help="low end of the linear output from swing.dat")
    swing.add_argument("--nominal", type=float, default=50.0)
    swing.add_argument("--within", type=float, default=2.0, help="allowed gain deviation in percent")
    swing.add_argument("--upto", type=float, default=1.0, help="top of the checked output range in V")

    cmdepth = kinds.add_parser("cmdepth", parents=[common], help="common-mode depth below ground from cmdepth.dat")
    cmdepth.add_argument("--nominal", type=float, default=50.0)
    cmdepth.add_argument("--within", type=float, default=2.0, help="allowed gain deviation in percent")
    cmdepth.add_argument("--level", type=float, default=-0.1, help="common mode at which the gain is printed, in V")

    switch = kinds.add_parser("switch", parents=[common], help="settling after a gain change from switch_*.dat")
    switch.add_argument("--band", type=float, default=0.01,
                        help="settling band about the ideal output and OUT's own offset, in V")
    switch.add_argument("--spread", type=float, default=0.5e-3,
                        help="largest difference of the input offsets seen at the two gains, in V")

    step = kinds.add_parser("step", parents=[common], help="delay, overshoot and kick of a step from step_*.dat")
    step.add_argument("--band", type=float, default=0.02,
                      help="band about the asked output in which OUT must end, in V")
    return parser


def main(argv=None):
    options = build_parser().parse_args(argv)
    directory = Path(options.dir if options.dir is not None else os.environ.get("SIGNOFF_DIR") or ".")

    # Figures are printed only once every one of them is known and finite.
    try:
        if not directory.is_dir():
            raise MeasureError(f"{directory} is not a folder")
        check_log(directory / "run.log")
        figures = KINDS[options.kind](directory, options)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure.py {options.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
