#!/usr/bin/env python3
"""Datasheet plots from the raw files of a signoff run (make plots)."""

import argparse
import shlex
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from tintune_measure.__main__ import build_parser  # noqa: E402
from tintune_measure.run import Run  # noqa: E402
from tintune_measure.tuning import level_frequencies, sweep_points  # noqa: E402

CORNERS = {"tt": 1.2, "ss_hot": 1.14, "ss_cold": 1.14, "ff_hot": 1.32}



def sweep_timeline(config):
    # the sweep bench's own post arguments, so that the plot reads the levels as signoff does
    benches = tomllib.loads(Path(config).read_text())["bench"]
    post = next(bench["post"] for bench in benches if bench["name"] == "sweep")
    words = shlex.split(post)
    return build_parser().parse_args(words[words.index("tintune_measure") + 1:])


def finish(figure, axes, ylabel, title, path):
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def tuning(spec, output, timeline):
    figure, (frequency_axes, gain_axes) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for corner, vdd in CORNERS.items():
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
    figure.savefig(output / "tuning.png")


def handover(spec, output):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, vdd in CORNERS.items():
        run = Run(spec / "handover" / corner, vdd, vdd)
        plot = run.sweep("handover.raw")
        vin = plot.vector("v(vin)")
        keep = (vin >= 0) & (vin <= vdd)
        axes.plot(vin[keep], plot.vector("i(iconv)")[keep] * 1e6, label=f"{corner}, {vdd:.2f} V")
    finish(figure, axes, "converter output current (uA)", "Converter output, schematic, handover bench",
           output / "converter.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/tintune/spec", type=Path,
                        help="spec folder of the signoff run")
    parser.add_argument("--output", default="doc", type=Path)
    parser.add_argument("--config", default="signoff/tintune.toml", help="configuration holding the sweep bench")
    options = parser.parse_args()
    tuning(options.spec, options.output, sweep_timeline(options.config))
    handover(options.spec, options.output)


if __name__ == "__main__":
    main()
