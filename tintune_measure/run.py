"""Raw files of one bench run, checked against the deck's stop time."""

from pathlib import Path

import numpy as np

from .raw import MeasureError, read_raw

TIME_SLACK = 1e-12


def number(value):
    # positional notation, because signoff reads 9e-10 as a missing unit prefix
    return np.format_float_positional(round(value, 9), precision=9, unique=False, fractional=False,
                                      trim="-")


class Result:
    def __init__(self):
        self.notes = []
        self.figures = {}

    def note(self, text):
        # signoff reads every "name = number" line as a figure
        if "=" in text:
            raise ValueError(f"information line holds '=': {text}")
        self.notes.append(text)

    def figure(self, name, value):
        value = float(value) + 0.0  # no "-0" in the output
        if not np.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
        self.figures[name] = value

    def print(self):
        for line in self.notes:
            print(line)
        for name, value in self.figures.items():
            print(f"{name} = {number(value)}")


class Trace:
    def __init__(self, plot, time):
        self.plot = plot
        self.time = time
        self.source = plot.source

    def vector(self, name):
        return self.plot.vector(name)


class Run:
    def __init__(self, directory, vdd, stop):
        self.directory = Path(directory)
        self.vdd = vdd
        self.stop = stop

    def _plot(self, filename, wanted, analysis, complex_data=False):
        plots = read_raw(self.directory / filename)
        chosen = [plot for plot in plots if plot.complex == complex_data and wanted(plot)]
        if not chosen:
            found = ", ".join(f"{plot.name} ({'complex' if plot.complex else 'real'})" for plot in plots)
            kind = "complex" if complex_data else "real"
            raise MeasureError(f"{filename}: holds no {kind} {analysis} plot, only {found}")
        plot = chosen[-1]
        if plot.points < 2:
            raise MeasureError(f"{filename}: the {analysis} plot holds {plot.points} points")
        return plot

    def transient(self, filename):
        plot = self._plot(filename, lambda plot: plot.scale_name.lower() == "time", "transient")
        time = plot.checked(0, "time")
        if np.any(np.diff(time) < 0):
            raise MeasureError(f"{filename}: time runs backwards (garbled file)")
        if time[-1] < self.stop - TIME_SLACK:
            raise MeasureError(f"{filename}: ends at {time[-1] * 1e9:.4f} ns, before the stop time "
                               f"{self.stop * 1e9:.4f} ns")
        return Trace(plot, time)

    def sweep(self, filename):
        return self._plot(filename, lambda plot: plot.name.lower().startswith("dc"), "DC sweep")

    def small_signal(self, filename):
        return self._plot(filename, lambda plot: plot.name.lower().startswith("ac"), "AC",
                          complex_data=True)

    def window(self, trace, start, end):
        if not start < end:
            raise MeasureError(f"window {start:g} s to {end:g} s is empty")
        if end > self.stop + TIME_SLACK:
            raise MeasureError(f"window end {end * 1e9:.4f} ns lies after the stop time")
        if start < trace.time[0]:
            raise MeasureError(f"{trace.source}: window start {start * 1e9:.4f} ns lies before the data")
