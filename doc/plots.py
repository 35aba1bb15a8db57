#!/usr/bin/env python3
"""Datasheet plots from the raw files of a signoff run (make plots)."""

import argparse
import shlex
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tintune_measure import MeasureError  # noqa: E402
from tintune_measure.__main__ import build_parser  # noqa: E402
from tintune_measure.run import Run  # noqa: E402
from tintune_measure.tuning import level_frequencies, sweep_points  # noqa: E402
from tintune_model import spice  # noqa: E402


def sweep_timeline(config):
    # the sweep bench's own post arguments, so that the plot reads the levels as signoff does
    benches = tomllib.loads(Path(config).read_text())["bench"]
    post = next(bench["post"] for bench in benches if bench["name"] == "sweep")
    words = shlex.split(post)
    return build_parser().parse_args(words[words.index("tintune_measure") + 1:])


def finish(figure, axes, ylabel, title):
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()


def tuning(spec, timeline, corners):
    figure, (frequency_axes, gain_axes) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for corner, vdd in corners.items():
        run = Run(spec / "sweep" / corner, vdd, timeline.stop)
        trace = run.transient("sweep.raw")
        vins = np.array(sweep_points(vdd))
        rates = level_frequencies(run, trace, vins, timeline.start, timeline.dwell, timeline.settle)
        label = f"{corner}, {vdd:.2f} V"
        frequency_axes.plot(vins, rates / 1e6, marker="o", markersize=4, label=label)

        # gain between adjacent points, drawn at their middle
        gain = np.diff(rates) / np.diff(vins)
        gain_axes.plot((vins[1:] + vins[:-1]) / 2, gain / 1e6, marker="o", markersize=4, label=label)
    frequency_axes.axhline(250, color="grey", linestyle=":", label="250 MHz")
    frequency_axes.set_ylabel("clk frequency (MHz)")
    frequency_axes.set_title("Tuning curve")
    gain_axes.set_ylabel("K_VCO (MHz/V)")
    gain_axes.set_title("Tuning gain between sweep points")
    gain_axes.set_ylim(bottom=0)
    for axes in (frequency_axes, gain_axes):
        axes.set_xlabel("VIN (V)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle("Extracted core, sweep bench", fontsize=10)
    figure.tight_layout()
    return figure


def handover(spec, corners):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, vdd in corners.items():
        run = Run(spec / "handover" / corner, vdd, vdd)
        plot = run.sweep("handover.raw")
        vin = plot.vector("v(vin)")
        keep = (vin >= 0) & (vin <= vdd)
        axes.plot(vin[keep], plot.vector("i(iconv)")[keep] * 1e6, label=f"{corner}, {vdd:.2f} V")
    finish(figure, axes, "converter output current (uA)", "Converter output, schematic, handover bench")
    return figure


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/tintune/spec", type=Path,
                        help="spec folder of the signoff run")
    parser.add_argument("--output", default="doc", type=Path)
    parser.add_argument("--config", default="signoff/tintune.toml", help="configuration holding the sweep bench")
    options = parser.parse_args()

    # both plots are drawn before either file is written, so that a failed run leaves the old ones
    if not options.spec.is_dir():
        print(f"plots: {options.spec} is missing, so there is no sign-off run to plot "
              "(run 'make signoff' first, or pass --spec)", file=sys.stderr)
        return 1
    try:
        corners = {corner.name: corner.vdd for corner in spice.corners()}
        figures = {"tuning.png": tuning(options.spec, sweep_timeline(options.config), corners),
                   "converter.png": handover(options.spec, corners)}
    except (MeasureError, spice.SpiceError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name, figure in figures.items():
        figure.savefig(options.output / name)
        print(f"plots: wrote {options.output / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
