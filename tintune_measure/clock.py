"""Clock figures: floor, mid, core, main, push, wake and ramp."""

import numpy as np

from .raw import MeasureError
from .run import Result
from .waveform import at, crossings, frequency, largest, mean, within

PUSH_FILES = (("push_low.raw", 0.98), ("push_nom.raw", 1.00), ("push_high.raw", 1.02))
RAMP_FILES = ("ramp_dc.raw", "ramp_up.raw")
SETTLE_BAND = 0.01
LEAST_SETTLED_CYCLES = 4


def window_label(trace, start, end):
    return f"{trace.source} from {start * 1e9:.3f} ns to {end * 1e9:.3f} ns"


def clock_edges(run, trace, start, end, supply=None, vector="v(clk)"):
    run.window(trace, start, end)
    clock = trace.vector(vector)
    level = (run.vdd if supply is None else supply) / 2
    edges = within(crossings(trace.time, clock, level), start, end)
    return frequency(edges, window_label(trace, start, end)), edges, clock


def single(filename, vector="v(clk)"):
    def bench(run, start, end):
        result = Result()
        trace = run.transient(filename)
        rate, edges, _ = clock_edges(run, trace, start, end, vector=vector)
        result.note(f"{len(edges) - 1} cycles from {edges[0] * 1e9:.3f} ns to {edges[-1] * 1e9:.3f} ns")
        result.figure("f_mhz", rate / 1e6)
        return result
    return bench


floor = single("floor.raw")
mid = single("mid.raw")

# the drawn core alone, read on its own output before the buffer
core = single("core.raw", "v(out)")


def main(run, start, end):
    result = Result()
    trace = run.transient("main.raw")
    rate, edges, clock = clock_edges(run, trace, start, end)
    supply = trace.vector("i(vdd)")
    time = trace.time

    # supply current over whole cycles
    current = -mean(time, supply, edges[0], edges[-1])

    # one low and one high level per cycle, read in the middle of each phase
    # The extremes would include the overshoot that the divider's clock pin couples back at each
    # edge, which lies beyond the rails and is no level of the clock.
    falls = crossings(time, clock, run.vdd / 2, rising=False)
    highs, lows = [], []
    for rise, next_rise in zip(edges[:-1], edges[1:]):
        fall = falls[(falls > rise) & (falls < next_rise)]
        if fall.size != 1:
            raise MeasureError(f"main.raw: the cycle from {rise * 1e9:.3f} ns has {fall.size} falling "
                               "edges of v(clk) instead of one")
        highs.append(at(time, clock, (rise + fall[0]) / 2))
        lows.append(at(time, clock, (fall[0] + next_rise) / 2))
    highs, lows = np.array(highs), np.array(lows)
    low_gap = lows.max()
    high_gap = run.vdd - highs.min()

    result.note(f"{len(edges) - 1} cycles from {edges[0] * 1e9:.3f} ns to {edges[-1] * 1e9:.3f} ns")
    result.note(f"highest low level {low_gap:.4f} V in cycle {lows.argmax()}, "
                f"lowest high level {highs.min():.4f} V in cycle {highs.argmin()}")
    result.figure("f_mhz", rate / 1e6)
    result.figure("idd_ma", current * 1e3)
    result.figure("rail_gap_pct", max(low_gap, high_gap) / run.vdd * 100)
    return result


def push(run, start, end):
    result = Result()
    rates = []
    for filename, factor in PUSH_FILES:
        trace = run.transient(filename)
        rate, _, _ = clock_edges(run, trace, start, end, supply=factor * run.vdd)
        rates.append(rate)
        result.note(f"{filename} at {factor * run.vdd:.4f} V: {rate / 1e6:.4f} MHz")

    low, nominal, high = rates
    # the two outer files are 4 % of supply apart
    result.figure("pct_per_pct", abs(high - low) / nominal * 100 / 4)
    return result


def wake(run, reference_start):
    result = Result()
    level = run.vdd / 2

    # reference run
    reference = run.transient("wake_ref.raw")
    target, reference_edges, _ = clock_edges(run, reference, reference_start, run.stop)
    if largest(reference.time, reference.vector("v(pd)"), reference_start, run.stop) >= level:
        raise MeasureError("wake_ref.raw: pd rises after --ref-from, so the reference run "
                           "enters power-down")
    result.note(f"reference {target / 1e6:.4f} MHz over {len(reference_edges) - 1} cycles")

    # release of the power-down run
    trace = run.transient("wake_pd.raw")
    pd = trace.vector("v(pd)")
    clock = trace.vector("v(clk)")
    falls = crossings(trace.time, pd, level, rising=False)
    if len(falls) < 2:
        raise MeasureError(f"wake_pd.raw: pd falls {len(falls)} times, but the run must be released, "
                           "enter power-down and leave it")
    release = falls[-1]
    if np.any(crossings(trace.time, pd, level) > release):
        raise MeasureError("wake_pd.raw: the run ends in power-down")

    # cycles after the release
    edges = crossings(trace.time, clock, level)
    edges = edges[edges > release]
    rates = 1 / np.diff(edges)
    if rates.size == 0:
        raise MeasureError("wake_pd.raw: the ring does not restart after the release")
    outside = np.nonzero(np.abs(rates - target) > SETTLE_BAND * target)[0]
    first = outside[-1] + 1 if outside.size else 0
    if first == rates.size:
        raise MeasureError(f"wake_pd.raw: the last cycle is {rates[-1] / target * 100 - 100:+.2f} % "
                           "from the reference, so the ring never settles")
    if rates.size - first < LEAST_SETTLED_CYCLES:
        raise MeasureError(f"wake_pd.raw: only {rates.size - first} cycles follow the settling point, "
                           f"fewer than {LEAST_SETTLED_CYCLES}")

    worst = np.max(np.abs(rates[first:] / target - 1)) * 100
    result.note(f"release at {release * 1e9:.3f} ns, first edge {(edges[0] - release) * 1e9:.3f} ns later")
    result.note(f"settled from cycle {first} of {rates.size}, worst {worst:.3f} % after it")
    result.figure("settle_ns", (edges[first] - release) * 1e9)
    return result


def ramp(run, start, end):
    result = Result()
    rates = []
    for filename in RAMP_FILES:
        trace = run.transient(filename)
        rate, edges, _ = clock_edges(run, trace, start, end)
        rates.append(rate)
        result.note(f"{filename}: {rate / 1e6:.4f} MHz over {len(edges) - 1} cycles")

    steady, ramped = rates
    result.figure("f_dc_mhz", steady / 1e6)
    result.figure("f_ramp_mhz", ramped / 1e6)
    result.figure("error_pct", abs(ramped - steady) / steady * 100)
    return result
