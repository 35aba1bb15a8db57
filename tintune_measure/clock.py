"""Clock figures: floor, mid, core, macro, top, main, push, wake, pulse and ramp."""

import numpy as np

from .raw import MeasureError
from .run import TIME_SLACK, Result, Run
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


def cycle_falls(trace, clock, edges, level):
    """The one falling crossing inside each cycle between rising edges."""
    falls = crossings(trace.time, clock, level, rising=False)
    inside = []
    for rise, next_rise in zip(edges[:-1], edges[1:]):
        fall = falls[(falls > rise) & (falls < next_rise)]
        if fall.size != 1:
            raise MeasureError(f"{trace.source}: the cycle from {rise * 1e9:.3f} ns has {fall.size} falling "
                               "edges of v(clk) instead of one")
        inside.append(fall[0])
    return np.array(inside)


def transition_times(trace, clock, middles, first, last, rising):
    """Time from the last crossing of level first before each middle crossing to the first crossing
    of level last after it."""
    starts = crossings(trace.time, clock, first, rising)
    ends = crossings(trace.time, clock, last, rising)
    spans = []
    for middle in middles:
        before = starts[starts <= middle]
        after = ends[ends >= middle]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"{trace.source}: the clk edge at {middle * 1e9:.3f} ns does not cross both "
                               f"{first:.3f} V and {last:.3f} V")
        spans.append(after[0] - before[-1])
    return np.array(spans)


def shape(result, trace, clock, edges, vdd):
    """Duty cycle and 10 % to 90 % edges of the rail-to-rail clock, each averaged over the cycles.

    Every level is interpolated linearly between the raw points, which lie at most one time step
    apart.
    """
    falls = cycle_falls(trace, clock, edges, vdd / 2)
    duty = (falls - edges[:-1]) / np.diff(edges)
    low, high = 0.1 * vdd, 0.9 * vdd
    rises = transition_times(trace, clock, edges[:-1], low, high, rising=True)
    drops = transition_times(trace, clock, falls, high, low, rising=False)
    result.note(f"duty cycle {duty.min() * 100:.2f} % to {duty.max() * 100:.2f} %, rise {rises.min() * 1e12:.2f} ps "
                f"to {rises.max() * 1e12:.2f} ps, fall {drops.min() * 1e12:.2f} ps to {drops.max() * 1e12:.2f} ps")
    result.figure("duty_pct", duty.mean() * 100)
    result.figure("rise_ps", rises.mean() * 1e12)
    result.figure("fall_ps", drops.mean() * 1e12)
    return falls


# the drawn macro, read on its clock into the divider
def macro(run, start, end):
    result = Result()
    trace = run.transient("macro.raw")
    rate, edges, clock = clock_edges(run, trace, start, end)
    result.note(f"{len(edges) - 1} cycles from {edges[0] * 1e9:.3f} ns to {edges[-1] * 1e9:.3f} ns")
    result.figure("f_mhz", rate / 1e6)
    shape(result, trace, clock, edges, run.vdd)
    return result


top = single("top.raw")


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
    falls = cycle_falls(trace, clock, edges, run.vdd / 2)
    highs = np.array([at(time, clock, (rise + fall) / 2) for rise, fall in zip(edges[:-1], falls)])
    lows = np.array([at(time, clock, (fall + rise) / 2) for fall, rise in zip(falls, edges[1:])])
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
    rates, currents = [], []
    for filename, factor in PUSH_FILES:
        trace = run.transient(filename)
        rate, edges, _ = clock_edges(run, trace, start, end, supply=factor * run.vdd)
        current = -mean(trace.time, trace.vector("i(vdd)"), edges[0], edges[-1])
        rates.append(rate)
        currents.append(current)
        result.note(f"{filename} at {factor * run.vdd:.4f} V: {rate / 1e6:.4f} MHz, {current * 1e6:.3f} uA")

    low, nominal, high = rates
    # the two outer files are 4 % of supply apart
    result.figure("pct_per_pct", abs(high - low) / nominal * 100 / 4)
    result.figure("df_mhz_per_mv", (high - low) / 1e6 / (0.04 * run.vdd * 1e3))

    # charge that the supply gives each cycle at the nominal supply
    result.figure("idd_ua", currents[1] * 1e6)
    result.figure("charge_fc", currents[1] / nominal * 1e15)
    return result


# wake inputs: file label and VIN, the top one below the supply
WAKE_INPUTS = (("low", lambda vdd: 0.05), ("mid", lambda vdd: 0.6), ("top", lambda vdd: vdd - 0.15))
WAKE_LEVELS = dict(WAKE_INPUTS)
INPUT_SLACK = 1e-3


def check_input(trace, vin):
    source = trace.vector("v(src)")
    if np.max(np.abs(source - vin)) > INPUT_SLACK:
        raise MeasureError(f"{trace.source}: v(src) runs from {source.min():.4f} V to {source.max():.4f} V, "
                           f"not at {vin:.4f} V")


def wake_input(run, label, vin, reference_start, reference_end, after=None):
    """Figures of one input from a run that is released, enters power-down from the running ring
    and is released again. The clock before the entry is the reference. A run whose stop follows
    its hold gives the time that it must go on after the release instead of a stop."""
    level = run.vdd / 2
    trace = run.transient(f"wake_{label}.raw")
    check_input(trace, vin)
    pd = trace.vector("v(pd)")
    clock = trace.vector("v(clk)")
    falls = crossings(trace.time, pd, level, rising=False)
    rises = crossings(trace.time, pd, level)
    if len(falls) != 2 or len(rises) != 1 or not falls[0] < rises[0] < falls[1]:
        raise MeasureError(f"{trace.source}: pd falls {len(falls)} times and rises {len(rises)} times, "
                           "but the run must be released, enter power-down and leave it")
    entry, release = rises[0], falls[1]
    if after is not None and trace.time[-1] < release + after - TIME_SLACK:
        raise MeasureError(f"{trace.source}: ends at {trace.time[-1] * 1e9:.4f} ns, before "
                           f"{after * 1e9:.4f} ns after the release at {release * 1e9:.4f} ns")
    if not falls[0] < reference_start < reference_end <= entry:
        raise MeasureError(f"{trace.source}: the reference window {reference_start * 1e9:.3f} ns to "
                           f"{reference_end * 1e9:.3f} ns must lie between the first release at "
                           f"{falls[0] * 1e9:.3f} ns and the entry into power-down at {entry * 1e9:.3f} ns")

    # reference, the ring before it ever enters power-down
    target, reference_edges, _ = clock_edges(run, trace, reference_start, reference_end)

    # power-down entered from the running ring
    edges = crossings(trace.time, clock, level)
    before = edges[edges < entry]
    if entry - before[-1] > 2 / target:
        raise MeasureError(f"{trace.source}: the last rising clk edge comes {(entry - before[-1]) * 1e9:.3f} ns "
                           "before power-down is entered, so the ring has stopped by then")

    # cycles after the release
    edges = edges[edges > release]
    rates = 1 / np.diff(edges)
    if rates.size == 0:
        raise MeasureError(f"{trace.source}: the ring does not restart after the release")
    outside = np.nonzero(np.abs(rates - target) > SETTLE_BAND * target)[0]
    first = outside[-1] + 1 if outside.size else 0
    if first == rates.size:
        raise MeasureError(f"{trace.source}: the last cycle is {rates[-1] / target * 100 - 100:+.2f} % "
                           "from the reference, so the ring never settles")
    if rates.size - first < LEAST_SETTLED_CYCLES:
        raise MeasureError(f"{trace.source}: only {rates.size - first} cycles follow the settling point, "
                           f"fewer than {LEAST_SETTLED_CYCLES}")

    # An ideal clock restarted at once at the final frequency completes its first cycle one period
    # after the release, so edge k after the release ends its cycle k.
    phase = edges.size - target * (edges[-1] - release)
    peak = int(np.argmax(rates))
    worst = np.max(np.abs(rates[first:] / target - 1)) * 100
    return {
        "f_mhz": target / 1e6,
        "reference_cycles": len(reference_edges) - 1,
        "entry_ns": entry * 1e9,
        "release_ns": release * 1e9,
        "hold_ns": (release - entry) * 1e9,
        "cycles": rates.size,
        "settled_from": first,
        "worst_pct": worst,
        "first_edge_ns": (edges[0] - release) * 1e9,
        "settle_ns": (edges[first] - release) * 1e9,
        "peak": rates[peak] / target,
        "peak_cycle": peak + 1,
        "phase_cycles": phase,
    }


def each_run(name, values, runs):
    if len(values) == 1:
        return list(values) * len(runs)
    if len(values) != len(runs):
        raise MeasureError(f"{name} takes one value or {len(runs)}, not {len(values)}")
    return list(values)


def note_input(result, label, vin, found):
    result.note(f"{label} input {vin:.3f} V: reference {found['f_mhz']:.4f} MHz over "
                f"{found['reference_cycles']} cycles, power-down from {found['entry_ns']:.3f} ns "
                f"to {found['release_ns']:.3f} ns")
    result.note(f"{label} input {vin:.3f} V: settled from cycle {found['settled_from']} of "
                f"{found['cycles']}, worst {found['worst_pct']:.3f} % after it")


def wake(directory, vdd, stops, reference_starts, reference_ends):
    result = Result()
    inputs = {}
    timing = zip(WAKE_INPUTS, each_run("--stop", stops, WAKE_INPUTS),
                 each_run("--ref-from", reference_starts, WAKE_INPUTS),
                 each_run("--ref-to", reference_ends, WAKE_INPUTS))
    for (label, input_level), stop, reference_start, reference_end in timing:
        vin = input_level(vdd)
        found = wake_input(Run(directory, vdd, stop), label, vin, reference_start, reference_end)
        inputs[label] = found
        note_input(result, label, vin, found)

    for label, found in inputs.items():
        for name in ("f_mhz", "first_edge_ns", "settle_ns", "peak", "peak_cycle", "phase_cycles"):
            result.figure(f"{label}_{name}", found[name])

    # the locked row keeps its figure at 0.6 V
    result.figure("settle_ns", inputs["mid"]["settle_ns"])
    worst = max(inputs, key=lambda label: abs(inputs[label]["phase_cycles"]))
    result.note(f"largest phase at the {worst} input")
    result.figure("phase_cycles", abs(inputs[worst]["phase_cycles"]))
    return result


def pulse(directory, vdd, labels, afters, reference_starts, reference_ends):
    """Wake after a power-down pulse at some of the inputs, judged at the slowest and the worst."""
    if len(set(labels)) != len(labels):
        raise MeasureError(f"inputs {' '.join(labels)} name one input twice")
    result = Result()
    inputs = {}
    timing = zip(labels, each_run("--after", afters, labels), each_run("--ref-from", reference_starts, labels),
                 each_run("--ref-to", reference_ends, labels))
    for label, after, reference_start, reference_end in timing:
        vin = WAKE_LEVELS[label](vdd)

        # the stop follows the hold, so the window is checked up to the entry and the end after the release
        run = Run(directory, vdd, reference_end)
        found = wake_input(run, label, vin, reference_start, reference_end, after)
        inputs[label] = found
        note_input(result, label, vin, found)

    for label, found in inputs.items():
        for name in ("f_mhz", "hold_ns", "first_edge_ns", "settle_ns", "peak", "peak_cycle", "phase_cycles"):
            result.figure(f"{label}_{name}", found[name])

    slowest = max(inputs, key=lambda label: inputs[label]["settle_ns"])
    result.note(f"slowest wake at the {slowest} input")
    result.figure("settle_ns", inputs[slowest]["settle_ns"])
    worst = max(inputs, key=lambda label: abs(inputs[label]["phase_cycles"]))
    result.note(f"largest phase at the {worst} input")
    result.figure("phase_cycles", abs(inputs[worst]["phase_cycles"]))
    return result


def ramp(directory, vdd, stops, starts, ends):
    result = Result()
    rates = []
    timing = zip(RAMP_FILES, each_run("--stop", stops, RAMP_FILES), each_run("--from", starts, RAMP_FILES),
                 each_run("--to", ends, RAMP_FILES))
    for filename, stop, start, end in timing:
        run = Run(directory, vdd, stop)
        trace = run.transient(filename)
        rate, edges, _ = clock_edges(run, trace, start, end)
        rates.append(rate)
        result.note(f"{filename}: {rate / 1e6:.4f} MHz over {len(edges) - 1} cycles")

    steady, ramped = rates
    result.figure("f_dc_mhz", steady / 1e6)
    result.figure("f_ramp_mhz", ramped / 1e6)
    result.figure("error_pct", abs(ramped - steady) / steady * 100)
    return result
