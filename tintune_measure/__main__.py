"""Command line: python3 -m tintune_measure BENCH [options]."""

import argparse
import math
import os
import re
import sys

from . import clock, handover, inputs, supply, tuning
from .raw import MeasureError
from .run import Run

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# benches measured over one time window
WINDOWED = ("floor", "mid", "core", "macro", "top", "main", "pd", "push")

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")


def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    value = float(match.group(1)) * SCALES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def stop_value(text):
    # a DC sweep of VIN ends at the supply, which changes with the corner
    if text.strip().lower() == "vdd":
        return "vdd"
    return spice_number(text)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def reference_window(bench, each):
    """The wake and pulse benches' reference window, before power-down is entered."""
    bench.add_argument("--ref-from", dest="reference_start", type=spice_number, nargs="+", required=True,
                       help=f"start of the reference window, after the first release, {each}")
    bench.add_argument("--ref-to", dest="reference_end", type=spice_number, nargs="+", required=True,
                       help=f"end of the reference window, before power-down is entered, {each}")


def build_parser():
    located = Parser(add_help=False)
    located.add_argument("--dir", help="folder of the raw files (default $SIGNOFF_DIR, else here)")
    located.add_argument("--vdd", type=spice_number, help="supply in V (default $SIGNOFF_VDD)")

    # wake and ramp take a stop time for each of their analyses, every other bench one
    common = Parser(add_help=False, parents=[located])
    common.add_argument("--stop", type=stop_value, required=True,
                        help="stop time of the deck (the last VIN for handover, or vdd)")

    parser = Parser(prog="python3 -m tintune_measure",
                    description="Figures of a Tintune bench from its ngspice raw files.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH",
                                    parser_class=Parser)

    for name in WINDOWED:
        bench = benches.add_parser(name, parents=[common], help=f"{name} bench")
        bench.add_argument("--from", dest="start", type=spice_number, required=True)
        bench.add_argument("--to", dest="end", type=spice_number, help="window end (default --stop)")

    for name in ("sweep", "deadband"):
        bench = benches.add_parser(name, parents=[common], help=f"{name} bench")
        bench.add_argument("--start", type=spice_number, required=True, help="start of the first level")
        bench.add_argument("--dwell", type=spice_number, nargs="+", required=True,
                           help="time on each level, one value for all or one for each level")
        bench.add_argument("--settle", type=spice_number, required=True,
                           help="time skipped at the start of each level")

    bench = benches.add_parser("ramp", parents=[located], help="ramp bench")
    each = "one value for both runs, or one each for the DC run and the ramped run"
    bench.add_argument("--stop", type=spice_number, nargs="+", required=True, help=f"stop time, {each}")
    bench.add_argument("--from", dest="start", type=spice_number, nargs="+", required=True,
                       help=f"window start, {each}")
    bench.add_argument("--to", dest="end", type=spice_number, nargs="+", help=f"window end (default --stop), {each}")

    bench = benches.add_parser("wake", parents=[located], help="wake bench")
    each = "one value for every input, or one each for the low, mid and top inputs"
    bench.add_argument("--stop", type=spice_number, nargs="+", required=True,
                       help=f"stop time of each input's run, {each}")
    reference_window(bench, each)

    bench = benches.add_parser("pulse", parents=[located], help="wake after a power-down pulse of any hold")
    each = "one value for every input, or one for each input given"
    bench.add_argument("--inputs", nargs="+", required=True, choices=[label for label, _ in clock.WAKE_INPUTS],
                       help="inputs that the deck runs, in the order given")
    bench.add_argument("--after", type=spice_number, nargs="+", required=True,
                       help=f"time that each run goes on after its release, {each}")
    reference_window(bench, each)

    bench = benches.add_parser("startup", parents=[common], help="startup bench")
    bench.add_argument("--at", dest="times", type=spice_number, nargs="+", required=True)

    benches.add_parser("handover", parents=[common], help="handover bench (DC sweep)")
    benches.add_parser("input", parents=[located], help="input bench (AC)")
    return parser


def measure(options):
    directory = options.dir or os.environ.get("SIGNOFF_DIR") or "."
    vdd = options.vdd
    if vdd is None:
        if not os.environ.get("SIGNOFF_VDD"):
            raise MeasureError("no supply given: pass --vdd or set SIGNOFF_VDD")
        try:
            vdd = spice_number(os.environ["SIGNOFF_VDD"])
        except argparse.ArgumentTypeError as error:
            raise MeasureError(f"SIGNOFF_VDD: {error}") from None
    if not vdd > 0:
        raise MeasureError(f"supply {vdd:g} V is not positive")

    bench = options.bench
    if bench == "wake":
        return clock.wake(directory, vdd, options.stop, options.reference_start, options.reference_end)
    if bench == "pulse":
        return clock.pulse(directory, vdd, options.inputs, options.after, options.reference_start,
                           options.reference_end)
    if bench == "ramp":
        return clock.ramp(directory, vdd, options.stop, options.start, options.end or options.stop)

    if bench == "input":
        return inputs.inputs(Run(directory, vdd, 0))

    run = Run(directory, vdd, vdd if options.stop == "vdd" else options.stop)
    if bench in WINDOWED:
        end = options.stop if options.end is None else options.end
        action = {"floor": clock.floor, "mid": clock.mid, "core": clock.core, "macro": clock.macro,
                  "top": clock.top, "main": clock.main, "pd": supply.pd, "push": clock.push}[bench]
        return action(run, options.start, end)
    if bench in ("sweep", "deadband"):
        action = tuning.sweep if bench == "sweep" else tuning.deadband
        return action(run, options.start, options.dwell, options.settle)
    if bench == "startup":
        return supply.startup(run, options.times)
    return handover.handover(run)


def main(argv=None):
    name = "tintune_measure"
    try:
        options = build_parser().parse_args(argv)
        name = f"tintune_measure {options.bench}"
        result = measure(options)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    result.print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
