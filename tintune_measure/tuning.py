"""Tuning curve figures: sweep and deadband."""

import numpy as np

from .raw import MeasureError
from .run import TIME_SLACK, Result
from .waveform import at, crossings, frequency, mean, within

LINEAR_LOW = 0.1
LINEAR_MARGIN = 0.2
LEVEL_SLACK = 1e-3
# the decks step their source from one level to the next in 1 ns
SOURCE_STEP = 1e-9
DEAD_GAIN = 0.2

# Steps under 1 ppm of the top frequency are taken as flat, so that round-off in a
# synthetic flat stretch cannot turn into a positive gain.
FLAT_STEP = 1e-6


def even_points(vdd):
    return [0.05 + index * (vdd - 0.2) / 10 for index in range(11)]


def sweep_points(vdd):
    return sorted(even_points(vdd) + [LINEAR_LOW, vdd - LINEAR_MARGIN])


def level_spans(levels, start, dwell, settle):
    """Measured span of each level: the levels follow each other from start, level k held for
    dwell[k] (one value holds every level alike), and the first settle of each is skipped."""
    holds = np.atleast_1d(np.asarray(dwell, dtype=float))
    if holds.size == 1:
        holds = np.full(len(levels), holds[0])
    if holds.size != len(levels):
        raise MeasureError(f"{holds.size} dwell times for {len(levels)} levels")
    if np.any(holds <= settle) or settle < 0:
        raise MeasureError("--settle must lie between 0 and every --dwell")
    ends = start + np.cumsum(holds)
    return [(end - hold + settle, end) for hold, end in zip(holds, ends)]


def level_frequencies(run, trace, levels, start, dwell, settle):
    spans = level_spans(levels, start, dwell, settle)
    finish = spans[-1][1]
    if finish > run.stop + TIME_SLACK:
        raise MeasureError(f"the {len(levels)} levels end at {finish * 1e9:.3f} ns, after the stop time")

    clock = trace.vector("v(clk)")
    source = trace.vector("v(src)")
    edges = crossings(trace.time, clock, run.vdd / 2)
    rates = []
    for index, (vin, (begin, end)) in enumerate(zip(levels, spans)):
        run.window(trace, begin, end)
        label = f"{trace.source} level {index} ({vin:.3f} V)"

        # the deck's source must sit on this level over the whole window
        inside = (trace.time >= begin) & (trace.time <= end)
        held = source[inside]
        if held.size == 0 or np.max(np.abs(held - vin)) > LEVEL_SLACK:
            low, high = (held.min(), held.max()) if held.size else (np.nan, np.nan)
            raise MeasureError(f"{label}: v(src) runs from {low:.4f} V to {high:.4f} V over "
                               f"{begin * 1e9:.3f} ns to {end * 1e9:.3f} ns, off the level")
        if index + 1 < len(levels) and abs(at(trace.time, source, end + SOURCE_STEP) - vin) <= LEVEL_SLACK:
            raise MeasureError(f"{label}: v(src) stays on the level past the end of its hold at "
                               f"{end * 1e9:.3f} ns")
        rates.append(frequency(within(edges, begin, end), label))
    return np.array(rates)


def level_currents(run, trace, levels, start, dwell, settle):
    """Mean supply current of each level over the whole cycles of its measured span, once
    level_frequencies has found enough cycles in every span."""
    supply = trace.vector("i(vdd)")
    edges = crossings(trace.time, trace.vector("v(clk)"), run.vdd / 2)
    currents = []
    for begin, end in level_spans(levels, start, dwell, settle):
        inside = within(edges, begin, end)
        currents.append(-mean(trace.time, supply, inside[0], inside[-1]))
    return np.array(currents)


def gains(vins, rates):
    steps = np.diff(rates)
    steps[np.abs(steps) <= FLAT_STEP * np.max(np.abs(rates))] = 0.0
    return steps / np.diff(vins)


def points(run, result, filename, vins, start, dwell, settle):
    trace = run.transient(filename)
    rates = level_frequencies(run, trace, vins, start, dwell, settle)
    for vin, rate in zip(vins, rates):
        result.note(f"point {vin:.3f} V: {rate / 1e6:.4f} MHz")
    return rates


def sweep(run, start, dwell, settle):
    result = Result()
    vins = np.array(sweep_points(run.vdd))
    rates = points(run, result, "sweep.raw", vins, start, dwell, settle)
    currents = level_currents(run, run.transient("sweep.raw"), vins, start, dwell, settle)
    for vin, current in zip(vins, currents):
        result.note(f"supply {vin:.3f} V: {current * 1e6:.3f} uA")

    # gain over the even points
    even = np.array(even_points(run.vdd))
    picked = [int(np.argmin(np.abs(vins - vin))) for vin in even]
    gain = gains(even, rates[picked])
    for index, value in enumerate(gain):
        result.note(f"gain {even[index]:.3f} V to {even[index + 1]:.3f} V: {value / 1e6:.2f} MHz/V")
    steepest = np.max(np.abs(gain))
    if steepest == 0:
        raise MeasureError("sweep.raw: the frequency does not change over the sweep")

    # linearity over the inner points
    inner = (vins >= LINEAR_LOW - LEVEL_SLACK) & (vins <= run.vdd - LINEAR_MARGIN + LEVEL_SLACK)
    slope, offset = np.polyfit(vins[inner], rates[inner], 1)
    distance = np.abs(rates[inner] - (slope * vins[inner] + offset))
    span = np.max(rates[inner]) - np.min(rates[inner])
    if span == 0:
        raise MeasureError("sweep.raw: the frequency span over the linearity range is zero")
    worst = vins[inner][np.argmax(distance)]
    result.note(f"{np.count_nonzero(inner)} points in the linearity range, worst at {worst:.3f} V")

    result.figure("gain_ratio", np.min(gain) / steepest)
    result.figure("linearity_pct", np.max(distance) / span * 100)
    # the levels are sorted, so the first is 0.05 V
    result.figure("f_low_mhz", rates[0] / 1e6)
    return result


def deadband(run, start, dwell, settle):
    result = Result()
    even = np.array(even_points(run.vdd))
    rates = points(run, result, "deadband.raw", even, start, dwell, settle)

    gain = gains(even, rates)
    top = np.max(gain)
    if top <= 0:
        raise MeasureError("deadband.raw: no step of the sweep rises")

    # low steps counted from the bottom
    low = gain < DEAD_GAIN * top
    count = len(low) if low.all() else int(np.argmin(low))
    result.note(f"{count} low steps from 0.050 V, largest gain {top / 1e6:.2f} MHz/V")
    result.figure("width_v", even[count] - even[0])
    return result
