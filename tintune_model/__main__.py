"""Command line of the model's fit and records."""

import argparse
import os
import sys

from tintune_measure.raw import MeasureError

from . import agreement, fit, noise, parameters, records, spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tintune_model")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("agreement", help="fit the model to block runs and compare it with the circuit")
    bench.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    records.add_commands(commands)
    noise.add_command(commands)
    options = parser.parse_args(argv)
    if options.command == "noise":
        return noise.main(options)
    if options.command != "agreement":
        return records.main(options)

    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder: pass --dir or set SIGNOFF_DIR")
        supply = os.environ.get("SIGNOFF_VDD")
        if not supply:
            raise MeasureError("SIGNOFF_VDD is not set")
        result = agreement.agreement(folder, float(supply))
    except (MeasureError, fit.FitError, parameters.ParameterError, spice.SpiceError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    result.print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
