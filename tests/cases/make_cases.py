"""Generates the synthetic raw files under tests/cases/ (run: python3 tests/cases/make_cases.py).

Every file written here is generated test input, not a simulation result. The waveforms are
piecewise linear with a sample exactly at each VDD/2 crossing, so the known answers hold to
round-off. A case is a set of files named CASE.FILE.raw, which the tests copy into a folder of
their own as FILE.raw. The tests import the truth tables below to compute their expected figures.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
GENERATOR = "tests/cases/make_cases.py"
VDD = 1.2
EDGE = 20e-12

# truth tables
SINE = {"rate": 97.3e6, "stop": 200e-9, "start": 20e-9}
SQUARE = {"rate": 150e6, "duty": 0.3, "stop": 100e-9, "start": 10e-9}
STOPPED = {"rate": 200e6, "stop": 100e-9, "start": 5e-9}
CORE = {"out_rate": 302.4e6, "clk_rate": 151.2e6, "stop": 400e-9, "start": 150e-9}

MAIN = {"rate": 400e6, "first_rise": 1e-9, "stop": 80e-9, "start": 19.2e-9, "end": 70.4e-9,
        "base": 0.25e-3, "spike": 2e-3, "low": 0.02, "high": 1.18}
RAIL = {
    "main_ok": {},
    "rail_low_first": {"cycle": 8, "low": 0.15},
    "rail_low_last": {"cycle": 26, "low": 0.15},
    "rail_high_first": {"cycle": 8, "high": 1.08},
    "rail_high_last": {"cycle": 26, "high": 1.08},
}

LEVELS = {"start": 20e-9, "dwell": 30e-9, "settle": 10e-9}
# each level held its own time, longest at the bottom, as the benches size them from the cycles
UNEVEN = {"case": "sweep_uneven", "dwells": [e * 1e-9 for e in (60, 52, 47, 43, 40, 37, 35, 33, 31, 30, 28, 27, 26)]}
SWEEP = {
    "sweep_early": {"base": 300e6, "gains": [50e6] + [250e6] * 9},
    "sweep_late": {"base": 300e6, "gains": [250e6] * 9 + [100e6]},
    "sweep_bump_low": {"base": 300e6, "gains": [250e6] * 10, "bump_low": 12e6},
    "sweep_bump_high": {"base": 300e6, "gains": [250e6] * 10, "bump_high": -8e6},
    "sweep_falling": {"base": 560e6, "gains": [-200e6] * 10},
    "sweep_flat_step": {"base": 300e6, "gains": [250e6] * 2 + [0.0] * 2 + [250e6] * 6},
    "sweep_flat": {"base": 400e6, "gains": [0.0] * 10},
    "sweep_vdd114": {"base": 300e6, "gains": [150e6 + 20e6 * index for index in range(10)],
                     "vdd": 1.14},
    "sweep_uneven": {"base": 300e6, "gains": [50e6] + [250e6] * 9},
}
DEADBAND = {
    # 37.5 MHz/V is 15 % of the largest gain and counts as low, 62.5 MHz/V is 25 % and does not
    "deadband_three": {"base": 300e6, "gains": [20e6, 37.5e6, 20e6] + [250e6] * 7},
    "deadband_none": {"base": 300e6, "gains": [250e6] + [20e6] * 2 + [250e6] * 7},
    "deadband_gap": {"base": 300e6, "gains": [20e6, 62.5e6, 20e6, 20e6] + [250e6] * 6},
}

# One run for each input: released, a reference stretch, power-down from the running ring, released
# again. Each input has its own final rate, a delay to the first edge and a list of cycle rates over
# the final one before it runs at that rate.
WAKE = {"high": 1e-9, "stop": 600e-9, "first_release": 20e-9, "reference_start": 100e-9,
        "reference_end": 250e-9, "entry": 250.3e-9, "release": 300e-9,
        "rates": {"low": 100e6, "mid": 250e6, "top": 400e6},
        "inputs": {"low": 0.05, "mid": 0.6, "top": VDD - 0.15}}
WAKE_RAMP = [2.0, 1.6, 1.2, 1.05, 1.004, 0.998, 1.001]
WAKE_RUNS = {
    # first edge 14 ns, 5 ns and 3 ns after the release, peak in the first or third cycle
    "wake_ramp": {"low": {"delay": 14e-9, "ramp": WAKE_RAMP},
                  "mid": {"delay": 5e-9, "ramp": [1.3, 1.45, 1.5, 1.2, 1.1, 0.995, 1.02, 1.0005]},
                  "top": {"delay": 3e-9, "ramp": [1.2, 1.1, 1.0]}},
    "wake_inverted": {"inverted": True,
                      "low": {"delay": 14e-9, "ramp": WAKE_RAMP},
                      "mid": {"delay": 5e-9, "ramp": [1.3, 1.45, 1.5, 1.2, 1.1, 0.995, 1.02, 1.0005]},
                      "top": {"delay": 3e-9, "ramp": [1.2, 1.1, 1.0]}},
    # the largest phase is a loss at the low input in one case and a gain at the top input in the other
    "wake_lag": {"low": {"delay": 35e-9, "ramp": [1.5, 1.2]},
                 "mid": {"delay": 4e-9, "ramp": [1.5, 1.4, 1.2]},
                 "top": {"delay": 2e-9, "ramp": [1.8, 1.6, 1.4, 1.2]}},
    "wake_lead": {"low": {"delay": 8e-9, "ramp": [1.5, 1.2]},
                  "mid": {"delay": 6e-9, "ramp": [1.5, 1.4, 1.2]},
                  "top": {"delay": 2e-9, "ramp": [2.2, 2.0, 1.8, 1.6, 1.4, 1.2]}},
    "wake_never": {"low": {"delay": 14e-9, "ramp": WAKE_RAMP},
                   "mid": {"delay": 5e-9, "ramp": [1.3, 1.2], "final": 0.97},
                   "top": {"delay": 3e-9, "ramp": [1.2, 1.1]}},
    # the mid input's ring stops 50 ns before power-down is entered
    "wake_stopped": {"low": {"delay": 14e-9, "ramp": WAKE_RAMP},
                     "mid": {"delay": 5e-9, "ramp": [1.3, 1.2], "stops": 200e-9},
                     "top": {"delay": 3e-9, "ramp": [1.2, 1.1]}},
    # the run ends three cycles after the mid input settles
    "wake_late": {"low": {"delay": 14e-9, "ramp": WAKE_RAMP},
                  "mid": {"delay": 5e-9, "ramp": [0.9] * 60, "tail": 3},
                  "top": {"delay": 3e-9, "ramp": [1.2, 1.1]}},
}

PD = {"stop": 300e-9, "start": 200e-9, "end": 300e-9, "spike_half": 1e-9}
PD_RUNS = {
    "pd_first": {"pd_low": (140e-9, 160e-9, 1000e-9, 0.0), "pd_mid": (60e-9, 70e-9, 0.0, 0.02),
                 "pd_high": (30e-9, 50e-9, 500e-9, 0.08)},
    "pd_last": {"pd_low": (30e-9, 50e-9, 500e-9, 0.07), "pd_mid": (60e-9, 70e-9, 0.0, 0.02),
                "pd_high": (150e-9, 170e-9, 1000e-9, 0.0)},
}

RAMP = {"stop": 300e-9, "start": 150e-9, "end": 300e-9, "ramp": 50e-9}
RAMP_RUNS = {
    # (DC run, ramped run) as (rate before the window, rate in the window)
    "ramp_slow": ((150e6, 150e6), (80e6, 148.5e6)),
    "ramp_fast": ((150e6, 150e6), (80e6, 153e6)),
    "ramp_late": ((200e6, 150e6), (150e6, 150e6)),
}

PUSH = {"stop": 100e-9, "start": 20e-9,
        "files": {"push_low": (0.98, 390e6, 100e-6), "push_nom": (1.00, 400e6, 110e-6),
                  "push_high": (1.02, 406e6, 120e-6)}}

# a clock with unequal linear edges, each drawn over its whole 0 % to 100 % time, and one whose
# high level stays under 90 % of VDD
SHAPE = {"rate": 500e6, "duty": 0.45, "rise": 75e-12, "fall": 50e-12, "stop": 100e-9, "start": 20e-9}
SHAPE_RUNS = {"shape_ok": VDD, "shape_weak": 0.85 * VDD}

# supply current of each sweep level, a fixed part and a part in proportion to the frequency, and a
# larger current over each level's settling time, which the measurement must skip
SWEEP_SUPPLY = {"base": 50e-6, "charge": 0.3e-12, "settling": 2.0}

# small-signal inputs: capacitance and conductance of each run's driven input
INPUT = {"frequencies": [1e6, 3.16e6, 10e6, 31.6e6, 100e6]}
INPUT_RUNS = {"vin_low": ("vvin", 21e-15, 1e-9), "vin_mid": ("vvin", 24e-15, 2e-9),
              "vin_top": ("vvin", 22.5e-15, 0.0), "vin_off": ("vvin", 18e-15, 0.0),
              "pd_run": ("vpd", 35e-15, 5e-9), "pd_off": ("vpd", 30e-15, 0.0)}

STARTUP = {
    "stop": 15e-6, "at": [4e-6, 8.5e-6, 14e-6],
    "startup_first": {
        "load": [(0, 0), (0.1e-6, 2.5e-6), (2e-6, 2.4e-6), (3.5e-6, 1.6e-6), (4.5e-6, 2.0e-6),
                 (6e-6, 0.2e-6), (7e-6, 3.0e-6), (10e-6, 3.0e-6), (12e-6, 0.0), (13e-6, 2.6e-6),
                 (15e-6, 2.6e-6)],
        "kick": [(0, 0.9), (2e-6, -0.2), (4e-6, -0.25), (8e-6, -0.3), (13.5e-6, -0.4),
                 (14.5e-6, -0.2), (15e-6, -0.2)],
        "names": ("i(vload)", "current", "kick", "notype"),
    },
    "startup_last": {
        "load": [(0, 0), (0.1e-6, 2.5e-6), (3.5e-6, 2.6e-6), (4.5e-6, 2.8e-6), (6e-6, 0.2e-6),
                 (7e-6, 3.0e-6), (10e-6, 3.0e-6), (12e-6, 0.0), (13e-6, 1.4e-6), (15e-6, 1.8e-6)],
        "kick": [(0, 0.9), (2e-6, -0.2), (13e-6, -0.1), (15e-6, -0.2)],
        "names": ("vload#branch", "current", "v(kick)", "voltage"),
    },
}

HANDOVER = {"lift": -0.1, "gain": 0.85, "clip": 0.56, "vgs1": 0.44, "resistor": 20e3,
            "below_zero": 20e-6}
HANDOVER_RUNS = {
    "handover_ok": {"low": -0.3, "high": 1.2, "step": 0.005},
    "handover_bare": {"low": -0.3, "high": 1.2, "step": 0.005, "bare": True},
    "handover_coarse": {"low": -0.3, "high": 1.2, "step": 0.020},
    "handover_short": {"low": -0.3, "high": 1.0, "step": 0.005},
}


# raw writer
def target(case, filename):
    # flat names, because the tests copy each case into a folder of its own
    return HERE / f"{case}.{filename}"


def write_raw(path, case, variables, columns, binary=True, plotname="Transient Analysis",
              complex_data=False):
    columns = [np.asarray(column) for column in columns]
    points = len(columns[0])
    lines = [f"Title: {case}, synthetic input generated by {GENERATOR}",
             f"Command: {GENERATOR}",
             f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(variables)}",
             f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    lines.append("Binary:" if binary else "Values:")
    header = ("\n".join(lines) + "\n").encode("ascii")

    if binary:
        table = np.column_stack(columns).astype("<f8")
        body = table.tobytes()
    else:
        def text(value):
            if complex_data:
                return f"{value.real:.15e},{value.imag:.15e}"
            return f"{value:.15e}"
        rows = []
        for number in range(points):
            values = [text(column[number]) for column in columns]
            rows.append(f" {number}\t{values[0]}\n" + "".join(f"\t{item}\n" for item in values[1:]) + "\n")
        body = "".join(rows).encode("ascii")

    path.write_bytes(header + body)


# waveforms
def clock_points(edges, stop, initial=0.0, vdd=VDD):
    """Breakpoints of a clock from (time, level after) edges, with a sample at vdd/2."""
    times = [0.0]
    values = [initial]
    level = initial
    for when, after in edges:
        if not 2 * EDGE < when < stop - 2 * EDGE:
            continue
        times += [when - EDGE, when, when + EDGE]
        values += [level, vdd / 2, after]
        level = after
    times.append(stop)
    values.append(level)
    return np.array(times), np.array(values)


def square_edges(rises, high_time, low=0.0, high=VDD):
    edges = []
    for when in rises:
        edges += [(when, high), (when + high_time, low)]
    return edges


def phase_edges(segments, duty=0.5, phase=0.25):
    """Rising and falling edge times of a clock whose rate is constant over each segment."""
    rises, falls = [], []
    for begin, end, rate in segments:
        after = phase + rate * (end - begin)
        for target, store in ((0.0, rises), (duty, falls)):
            count = np.arange(np.floor(phase - target) + 1, np.floor(after - target) + 1)
            store += list(begin + (count + target - phase) / rate)
        phase = after
    return np.array(rises), np.array(falls)


def merge(*waves):
    grid = np.unique(np.concatenate([times for times, _ in waves]))
    return grid, [np.interp(grid, times, values) for times, values in waves]


def inverted(wave, vdd=VDD):
    times, values = wave
    return times, vdd - values


def rise_fall_edges(rises, falls, low=0.0, high=VDD):
    edges = [(when, high) for when in rises] + [(when, low) for when in falls]
    return sorted(edges)


# truth helpers used by the tests as well
def even_points(vdd):
    return np.array([0.05 + index * (vdd - 0.2) / 10 for index in range(11)])


def curve(truth, vdd):
    """Frequencies at the eleven even points and at 0.1 V and VDD - 0.2 V."""
    even = even_points(vdd)
    rates = truth["base"] + np.concatenate(([0.0], np.cumsum(np.array(truth["gains"]) * np.diff(even))))
    low = np.interp(0.1, even, rates) + truth.get("bump_low", 0.0)
    high = np.interp(vdd - 0.2, even, rates) + truth.get("bump_high", 0.0)
    return even, rates, low, high


def sweep_levels(truth, vdd, extras=True):
    even, rates, low, high = curve(truth, vdd)
    points = list(zip(even, rates))
    if extras:
        points += [(0.1, low), (vdd - 0.2, high)]
    return sorted(points)


def wake_edges(run, label):
    """Rising edges after the release of one input's run."""
    wake = run[label]
    rate = WAKE["rates"][label]
    periods = [1 / (rate * ratio) for ratio in wake["ramp"]]
    if "tail" in wake:
        periods += [1 / rate] * wake["tail"]
    else:
        count = int((WAKE["stop"] - WAKE["release"]) * rate * 1.2)
        periods += [1 / (rate * wake.get("final", 1.0))] * count
    return WAKE["release"] + wake["delay"] + np.concatenate(([0.0], np.cumsum(periods)))


def wake_phase(run, label):
    """Phase at the end against a clock that first rises one period after the release: each ramp
    cycle gains 1 - 1/ratio of a cycle, and the delay to the first edge loses rate * delay - 1."""
    wake = run[label]
    gained = sum(1 - 1 / ratio for ratio in wake["ramp"])
    return 1 + gained - WAKE["rates"][label] * wake["delay"]


def handover_truth(vin):
    truth = HANDOVER
    v3 = np.clip(truth["gain"] * (vin - truth["lift"]), 0, truth["clip"])
    v1 = np.clip(truth["gain"] * (vin - truth["vgs1"]), 0, truth["clip"])
    iconv = (v1 + v3) / truth["resistor"] + truth["below_zero"] * np.maximum(0, -vin)
    return v1, v3, iconv


# cases
def clock_cases():
    # sine, binary and ascii alike
    rng = np.random.default_rng(7)
    period = 1 / SINE["rate"]
    steps = period / 40 * rng.uniform(0.5, 1.5, size=int(SINE["stop"] / period * 40 * 1.1))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < SINE["stop"]], SINE["stop"])
    clock = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * SINE["rate"] * time + 0.4)
    variables = [("time", "time"), ("v(clk)", "voltage")]
    write_raw(target("sine_binary", "floor.raw"), "sine_binary", variables, [time, clock])
    write_raw(target("sine_ascii", "floor.raw"), "sine_ascii", variables, [time, clock],
              binary=False)

    # NaN in the clock, and in a vector the bench does not use
    spoiled = clock.copy()
    spoiled[300] = np.nan
    write_raw(target("nan_clock", "floor.raw"), "nan_clock", variables, [time, spoiled])
    write_raw(target("nan_spare", "floor.raw"), "nan_spare", variables + [("v(spare)", "voltage")],
              [time, clock, spoiled])

    # square clock at 30 % duty and its inverse
    rises, falls = phase_edges([(0.0, SQUARE["stop"], SQUARE["rate"])], duty=SQUARE["duty"])
    wave = clock_points(rise_fall_edges(rises, falls), SQUARE["stop"])
    write_raw(target("square", "floor.raw"), "square", variables, list(wave))
    write_raw(target("square_inverted", "floor.raw"), "square_inverted", variables,
              list(inverted(wave)))

    # ring that stops after three cycles
    rises = 2e-9 + np.arange(3) / STOPPED["rate"]
    wave = clock_points(square_edges(rises, 0.5 / STOPPED["rate"]), STOPPED["stop"])
    write_raw(target("stopped", "floor.raw"), "stopped", variables, list(wave))

    # complex plot
    frequency = np.array([1e6, 1e7, 1e8])
    write_raw(target("complex", "floor.raw"), "complex", [("frequency", "frequency"), ("v(clk)",
              "voltage")],
              [frequency + 0j, np.array([1.0 + 0j, 0.5 - 0.5j, 0.1 - 0.3j])], binary=False,
              plotname="AC Analysis", complex_data=True)


def core_cases():
    # the core's own output beside a clock at half its rate, so that reading v(clk) is caught
    time = np.linspace(0.0, CORE["stop"], 4001)
    out = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * CORE["out_rate"] * time + 0.3)
    clock = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * CORE["clk_rate"] * time + 1.1)
    write_raw(target("core_ok", "core.raw"), "core_ok",
              [("time", "time"), ("v(clk)", "voltage"), ("v(out)", "voltage")], [time, clock, out])


def main_cases():
    period = 1 / MAIN["rate"]
    count = int((MAIN["stop"] - MAIN["first_rise"]) / period)
    rises = MAIN["first_rise"] + period * np.arange(count)
    for case, bad in RAIL.items():
        lows = np.full(count, MAIN["low"])
        highs = np.full(count, MAIN["high"])
        if case == "main_ok":
            # bad cycles just outside the window
            lows[[3, 27]] = 0.5
            highs[[3, 27]] = 0.8
        else:
            lows[bad["cycle"]] = bad.get("low", MAIN["low"])
            highs[bad["cycle"]] = bad.get("high", MAIN["high"])
        edges = []
        for index, when in enumerate(rises):
            edges += [(when, highs[index]), (when + period / 2, lows[index])]
        clock = clock_points(edges, MAIN["stop"], initial=MAIN["low"])

        # supply current with a triangle at every rising edge
        times = [0.0]
        values = [MAIN["base"]]
        for when in rises:
            times += [when - EDGE, when, when + EDGE]
            values += [MAIN["base"], MAIN["base"] + MAIN["spike"], MAIN["base"]]
        times.append(MAIN["stop"])
        values.append(MAIN["base"])
        grid, (clk, current) = merge(clock, (np.array(times), np.array(values)))
        write_raw(target(case, "main.raw"), case,
                  [("time", "time"), ("v(clk)", "voltage"), ("i(vdd)", "current")],
                  [grid, clk, -current])


def level_holds(levels, dwells=None):
    holds = [LEVELS["dwell"]] * len(levels) if dwells is None else dwells
    assert len(holds) == len(levels)
    ends = LEVELS["start"] + np.cumsum(holds)
    return ends - np.array(holds), ends


def level_clock(levels, vdd, stop, dwells=None):
    settle = LEVELS["settle"]
    begins, ends = level_holds(levels, dwells)
    segments = [(0.0, LEVELS["start"], levels[0][1] * 0.5)]
    for (_, rate), begin, end in zip(levels, begins, ends):
        # a fast start on every level, which the settle time must skip
        segments += [(begin, begin + settle, rate * 1.3), (begin + settle, end, rate)]
    segments.append((ends[-1], stop, levels[-1][1]))
    rises, falls = phase_edges(segments)
    return clock_points(rise_fall_edges(rises, falls, high=vdd), stop, vdd=vdd)


def level_source(levels, stop, dwells=None):
    """The deck's source: each level up to the end of its hold, then a 1 ns step to the next."""
    _, ends = level_holds(levels, dwells)
    times, values = [0.0], [levels[0][0]]
    for (vin, _), (after, _), end in zip(levels[:-1], levels[1:], ends[:-1]):
        times += [end, end + 1e-9]
        values += [vin, after]
    times.append(stop)
    values.append(levels[-1][0])
    return np.array(times), np.array(values)


def level_current(rate):
    return SWEEP_SUPPLY["base"] + SWEEP_SUPPLY["charge"] * rate


def level_supply(levels, stop, dwells=None):
    """The supply current: each level's own current after its settling time, more before it."""
    settle = LEVELS["settle"]
    begins, ends = level_holds(levels, dwells)
    times, values = [0.0], [level_current(levels[0][1])]
    for (_, rate), begin, end in zip(levels, begins, ends):
        current = level_current(rate)
        times += [begin, begin + EDGE, begin + settle - EDGE, begin + settle]
        values += [values[-1], SWEEP_SUPPLY["settling"] * current, SWEEP_SUPPLY["settling"] * current, current]
    times.append(stop)
    values.append(values[-1])
    return np.array(times), np.array(values)


def tuning_cases():
    variables = [("time", "time"), ("v(clk)", "voltage"), ("v(src)", "voltage")]
    for case, truth in SWEEP.items():
        vdd = truth.get("vdd", VDD)
        levels = sweep_levels(truth, vdd)
        dwells = UNEVEN["dwells"] if case == UNEVEN["case"] else None
        stop = level_holds(levels, dwells)[1][-1]
        grid, (clk, src, supply) = merge(level_clock(levels, vdd, stop, dwells), level_source(levels, stop, dwells),
                                         level_supply(levels, stop, dwells))
        write_raw(target(case, "sweep.raw"), case, variables + [("i(vdd)", "current")], [grid, clk, src, -supply])
    for case, truth in DEADBAND.items():
        levels = sweep_levels(truth, VDD, extras=False)
        stop = level_holds(levels)[1][-1]
        grid, (clk, src) = merge(level_clock(levels, VDD, stop), level_source(levels, stop))
        write_raw(target(case, "deadband.raw"), case, variables, [grid, clk, src])


def pd_edge(points, when, rising):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    points += [(when - 0.05e-9, low), (when, VDD / 2), (when + 0.05e-9, high)]


def wake_cases():
    high, stop = WAKE["high"], WAKE["stop"]
    variables = [("time", "time"), ("v(clk)", "voltage"), ("v(pd)", "voltage"), ("v(src)", "voltage")]
    for case, run in WAKE_RUNS.items():
        flip = inverted if run.get("inverted") else (lambda wave: wave)
        for label, rate in WAKE["rates"].items():
            # released, entered from the running ring, released again
            pd = [(0.0, VDD)]
            pd_edge(pd, WAKE["first_release"], rising=False)
            pd_edge(pd, WAKE["entry"], rising=True)
            pd_edge(pd, WAKE["release"], rising=False)
            pd.append((stop, 0.0))
            before = WAKE["first_release"] + 2e-9 + np.arange(int(stop * rate)) / rate
            before = before[before < run[label].get("stops", WAKE["entry"]) - high]
            after = wake_edges(run, label)
            after = after[after < stop - high]
            clock = clock_points(square_edges(np.concatenate((before, after)), high), stop)
            grid, (clk, enable) = merge(flip(clock), tuple(np.array(pd).T))
            source = np.full(grid.size, WAKE["inputs"][label])
            write_raw(target(case, f"wake_{label}.raw"), case, variables, [grid, clk, enable, source])


def pd_cases():
    variables = [("time", "time"), ("i(vdd)", "current"), ("v(clk)", "voltage")]
    stop, start, end, half = PD["stop"], PD["start"], PD["end"], PD["spike_half"]
    for case, files in PD_RUNS.items():
        for name, (first, last, spike, bump) in files.items():
            # running clock until power-down, a late pulse before the window, then a bump inside
            rises = 2e-9 + np.arange(9) * 5e-9
            clock = list(zip(*clock_points(square_edges(rises, 2.5e-9), 50e-9)))[:-1]
            clock += [(195e-9, 0.0), (196e-9, 1.0), (198e-9, 1.0), (199e-9, 0.0),
                      (259e-9, 0.0), (260e-9, bump), (261e-9, 0.0), (stop, 0.0)]

            # current falls from the running value to a ramp with one spike in the window
            def ramp(when):
                return first + (last - first) * (when - start) / (end - start)

            centre = 250e-9
            current = [(0.0, 150e-6), (50e-9, 150e-6), (150e-9, first), (198.5e-9, first),
                       (199e-9, 5e-6), (199.5e-9, first), (start, first),
                       (centre - half, ramp(centre - half)), (centre, ramp(centre) + spike),
                       (centre + half, ramp(centre + half)), (end, last)]
            grid, (supply, clk) = merge(tuple(np.array(current).T), tuple(np.array(clock).T))
            write_raw(target(case, f"{name}.raw"), case, variables, [grid, -supply, clk])


def push_cases():
    variables = [("time", "time"), ("v(clk)", "voltage"), ("i(vdd)", "current")]
    for name, (factor, rate, current) in PUSH["files"].items():
        supply = factor * VDD
        rises, falls = phase_edges([(0.0, PUSH["stop"], rate)])
        times, clock = clock_points(rise_fall_edges(rises, falls, high=supply), PUSH["stop"], vdd=supply)
        write_raw(target("push", f"{name}.raw"), "push", variables,
                  [times, clock, np.full(times.size, -current)])


def shape_cases():
    period = 1 / SHAPE["rate"]
    rises = 1e-9 + period * np.arange(int((SHAPE["stop"] - 2e-9) / period))
    for case, high in SHAPE_RUNS.items():
        times, values = [0.0], [0.0]
        for rise in rises:
            fall = rise + SHAPE["duty"] * period
            times += [rise - SHAPE["rise"] / 2, rise + SHAPE["rise"] / 2,
                      fall - SHAPE["fall"] / 2, fall + SHAPE["fall"] / 2]
            values += [0.0, high, high, 0.0]
        times.append(SHAPE["stop"])
        values.append(0.0)
        write_raw(target(case, "macro.raw"), case, [("time", "time"), ("v(clk)", "voltage")],
                  [np.array(times), np.array(values)])


def input_cases():
    frequency = np.array(INPUT["frequencies"])
    variables = [("frequency", "frequency"), ("i(vvin)", "current"), ("i(vpd)", "current")]
    for label, (source, capacitance, conductance) in INPUT_RUNS.items():
        # the driven source gives the input its current, and the other carries none
        drawn = -(conductance + 2j * np.pi * frequency * capacitance)
        idle = np.zeros(frequency.size, dtype=complex)
        columns = [frequency + 0j, drawn, idle] if source == "vvin" else [frequency + 0j, idle, drawn]
        write_raw(target("input_ok", f"input_{label}.raw"), "input_ok", variables, columns,
                  binary=False, plotname="AC Analysis", complex_data=True)


def ramp_cases():
    variables = [("time", "time"), ("v(clk)", "voltage")]
    stop, start, ramp = RAMP["stop"], RAMP["start"], RAMP["ramp"]
    for case, runs in RAMP_RUNS.items():
        for name, (before, inside) in zip(("ramp_dc", "ramp_up"), runs):
            # no clock during the supply ramp of the ramped run, another rate until the window
            first = ramp if name == "ramp_up" else 0.0
            rises, falls = phase_edges([(first, start, before), (start, stop, inside)])
            wave = clock_points(rise_fall_edges(rises, falls), stop)
            write_raw(target(case, f"{name}.raw"), case, variables, list(wave))

    # ramped run whose ring stops at the end of the ramp
    rises, falls = phase_edges([(0.0, stop, 150e6)])
    write_raw(target("ramp_stopped", "ramp_dc.raw"), "ramp_stopped", variables,
              list(clock_points(rise_fall_edges(rises, falls), stop)))
    rises = ramp + np.arange(3) / 150e6
    write_raw(target("ramp_stopped", "ramp_up.raw"), "ramp_stopped", variables,
              list(clock_points(square_edges(rises, 0.5 / 150e6), stop)))


def startup_cases():
    for case in ("startup_first", "startup_last"):
        truth = STARTUP[case]
        load_name, load_kind, kick_name, kick_kind = truth["names"]
        grid, (load, kick) = merge(tuple(np.array(truth["load"]).T), tuple(np.array(truth["kick"]).T))
        write_raw(target(case, "startup.raw"), case,
                  [("time", "time"), (load_name, load_kind), (kick_name, kick_kind)], [grid, load, kick])


def handover_cases():
    for case, run in HANDOVER_RUNS.items():
        count = int(round((run["high"] - run["low"]) / run["step"])) + 1
        vin = run["low"] + run["step"] * np.arange(count)
        v1, v3, iconv = handover_truth(vin)
        if run.get("bare"):
            variables = [("v(v-sweep)", "voltage"), ("v1", "notype"), ("v3", "notype"),
                         ("iconv", "notype")]
            columns = [vin, v1, v3, iconv]
        else:
            variables = [("v(v-sweep)", "voltage"), ("v(vin)", "voltage"), ("v(v1)", "voltage"),
                         ("v(v3)", "voltage"), ("i(iconv)", "current")]
            columns = [vin, vin, v1, v3, iconv]
        write_raw(target(case, "handover.raw"), case, variables, columns,
                  binary=not run.get("bare"), plotname="DC transfer characteristic")


if __name__ == "__main__":
    clock_cases()
    core_cases()
    main_cases()
    tuning_cases()
    wake_cases()
    pd_cases()
    push_cases()
    shape_cases()
    input_cases()
    ramp_cases()
    startup_cases()
    handover_cases()
