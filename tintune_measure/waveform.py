"""Edges, windows and averages on unequally spaced samples."""

import numpy as np

from .raw import MeasureError

# least rising crossings for four whole cycles
LEAST_EDGES = 5


def crossings(time, values, level, rising=True):
    before, after = values[:-1], values[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def within(edges, start, end):
    return edges[(edges >= start) & (edges <= end)]


def frequency(edges, label):
    if len(edges) < LEAST_EDGES:
        raise MeasureError(
            f"{label}: {len(edges)} rising edges of v(clk), fewer than the {LEAST_EDGES} "
            "that four whole cycles need")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def at(time, values, when):
    return float(np.interp(when, time, values))


def segment(time, values, start, end):
    """Samples over [start, end] with interpolated end points."""
    inside = (time > start) & (time < end)
    span = np.concatenate(([start], time[inside], [end]))
    part = np.concatenate(([at(time, values, start)], values[inside], [at(time, values, end)]))
    return span, part


def mean(time, values, start, end):
    span, part = segment(time, values, start, end)
    area = np.sum(0.5 * (part[1:] + part[:-1]) * np.diff(span))
    return float(area / (end - start))


def largest(time, values, start, end):
    return float(np.max(segment(time, values, start, end)[1]))


def smallest(time, values, start, end):
    return float(np.min(segment(time, values, start, end)[1]))
