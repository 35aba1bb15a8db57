"""Records of the fitted model at every corner: its tuning curve, and a closed loop locking to it."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from tintune_measure.raw import MeasureError
from tintune_measure.run import Run
from tintune_measure.waveform import crossings, frequency, largest, mean, smallest, within

from . import equations, parameters, spice

BENCHES = spice.ROOT / "benches" / "records"

# tuning range that the design guarantees
RANGE_LOW = 0.05
RANGE_MARGIN = 0.15

# tuning levels: pd falls at 20 ns, and the wake has settled to under 1 ppm when the first window opens
STEP = 5e-3
FIRST = 400e-9
DWELL = 200e-9
SETTLE = 10e-9
RAMP = 0.1e-9

# loop
REFERENCE = 25e6
RATIOS = {200e6: 8, 250e6: 10}
PUMP = 20e-6
BANDWIDTH = REFERENCE / 10
MARGIN_DEG = 60.0
DESIGN_CORNER = "tt"
DESIGN_TARGET = 200e6
RELEASE = 100e-9
START_VOLTAGE = 0.3
LOOP_STOP = 10e-6
TAIL = 1e-6
PHASE_BOUND = 0.01 / REFERENCE
VIN_BAND = 1e-3
PLOT_SPAN = 4e-6


class RecordError(Exception):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    path: Path
    line: str
    values: dict

    @property
    def top(self):
        return self.vdd - RANGE_MARGIN


# parameter files
def read_corners(folder):
    folder = Path(folder)
    table = spice.corners()
    missing = [folder / corner.name / parameters.FILE for corner in table
               if not (folder / corner.name / parameters.FILE).is_file()]
    if missing:
        raise parameters.ParameterError(
            "missing fitted parameters: " + ", ".join(str(path) for path in missing)
            + " (run 'make signoff' first, or pass PARAMS=<folder>)")

    corners = []
    for corner in table:
        path = folder / corner.name / parameters.FILE
        values, first = parameters.read_fitted(path, corner.name, corner.vdd)
        corners.append(Corner(corner.name, corner.vdd, path, first, values))
    return corners


def run_deck(folder, deck, raw, corner, extra_includes=(), values=None):
    """One ngspice run of the fitted model, on one thread, in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    card = folder / "card.sp"
    card.write_text(parameters.model_card(corner.values))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    return spice.run(folder, BENCHES / deck, raw, [card, *extra_includes], values, model=True,
                     environment=environment)


# tuning curve
def tuning_levels(vdd):
    count = int(round(vdd / STEP)) + 1
    return np.round(np.arange(count) * STEP, 9)


def tuning_stop(count):
    return FIRST + count * DWELL


def level_windows(count):
    for index in range(count):
        begin = FIRST + index * DWELL
        yield begin + SETTLE, begin + DWELL - RAMP


def level_source(levels):
    """PWL on vin: level i from FIRST + i DWELL, with a RAMP to the next one."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        begin = FIRST + index * DWELL
        if index:
            points.append((begin, level))
        points.append((begin + DWELL - RAMP, level))
    fields = [f"{time * 1e9:.4f}n {level:.6g}" for time, level in points]
    lines = ["vin vin 0 pwl("] + ["+ " + " ".join(fields[index:index + 6]) for index in range(0, len(fields), 6)]
    return "\n".join(lines + ["+ )"]) + "\n"


def level_rates(time, clock, vdd, count):
    edges = crossings(time, clock, vdd / 2)
    rates = []
    for index, (begin, end) in enumerate(level_windows(count)):
        if end > time[-1]:
            raise MeasureError(f"level {index} ends at {end * 1e9:.1f} ns, after the data")
        rates.append(frequency(within(edges, begin, end), f"level {index}"))
    return np.array(rates)


def gain(levels, rates):
    """K_VCO at each level from its neighbours (Hz/V)."""
    return np.gradient(rates, levels)


def at_level(levels, values, vin):
    index = np.flatnonzero(np.abs(levels - vin) < 1e-9)
    if not index.size:
        raise MeasureError(f"no level at {vin:.3f} V")
    return float(values[index[0]])


def tuning_figures(levels, rates, vdd):
    levels = np.asarray(levels, dtype=float)
    rates = np.asarray(rates, dtype=float)
    slope = gain(levels, rates)
    top = vdd - RANGE_MARGIN
    inside = (levels >= RANGE_LOW - 1e-9) & (levels <= top + 1e-9)
    steepest = float(np.max(slope[inside]))
    if steepest <= 0:
        raise MeasureError("the frequency does not rise over the tuning range")
    flattest = float(np.min(slope[inside]))
    return {
        "f_low": at_level(levels, rates, RANGE_LOW),
        "f_top": at_level(levels, rates, top),
        "k_low": at_level(levels, slope, RANGE_LOW),
        "k_mid": at_level(levels, slope, 0.6),
        "k_top": at_level(levels, slope, top),
        "k_max": steepest,
        "k_max_at": float(levels[inside][np.argmax(slope[inside])]),
        "k_min": flattest,
        "k_min_at": float(levels[inside][np.argmin(slope[inside])]),
        "k_ratio": flattest / steepest,
    }


def tuning_run(corner, folder):
    levels = tuning_levels(corner.vdd)
    stop = tuning_stop(len(levels))
    source = Path(folder) / "levels.sp"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(level_source(levels))
    raw = run_deck(folder, "tuning.sp", "tuning.raw", corner, [source], {"vdd": corner.vdd, "stop": stop})
    trace = Run(raw.parent, corner.vdd, stop).transient(raw.name)
    rates = level_rates(trace.time, trace.vector("v(clk)"), corner.vdd, len(levels))
    return levels, rates


# loop design, continuous-time approximation
def loop_filter(pump, gain_hz, ratio, bandwidth, margin_deg):
    """R, C1 and C2 of the series R-C1 with C2 across, for the phase margin at the crossover.

    The zero and the pole sit a factor sqrt(b) either side of the crossover, which puts the
    largest phase there, and C_total sets the loop gain to one at the crossover.
    """
    margin = np.radians(margin_deg)
    spread = np.tan(margin) + 1 / np.cos(margin)
    omega = 2 * np.pi * bandwidth
    total = pump * gain_hz * spread / (ratio * omega ** 2)
    c2 = total / spread ** 2
    c1 = total - c2
    return {"r": spread / (omega * c1), "c1": c1, "c2": c2}


def open_loop(freq, pump, gain_hz, ratio, r, c1, c2):
    """PFD and pump (I/2 pi), filter, VCO (2 pi K/s) and divider."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    total = c1 + c2
    impedance = (1 + s * r * c1) / (s * total * (1 + s * r * c1 * c2 / total))
    return pump * gain_hz * impedance / (ratio * s)


def crossover(pump, gain_hz, ratio, r, c1, c2):
    """Unity-gain frequency (Hz) and phase margin (degrees)."""
    def excess(log_freq):
        return np.log(np.abs(open_loop(np.exp(log_freq), pump, gain_hz, ratio, r, c1, c2)))
    found = np.exp(brentq(excess, np.log(1.0), np.log(1e12)))
    phase = np.degrees(np.angle(open_loop(found, pump, gain_hz, ratio, r, c1, c2)))
    return float(found), float(180 + phase)


def model_gain(vin, values):
    return float((equations.frequency(vin + 1e-4, values) - equations.frequency(vin - 1e-4, values)) / 2e-4)


def model_input(target, values, vdd):
    """VIN at which the equations give the target frequency, or None outside 0 V to VDD."""
    def excess(vin):
        return float(equations.frequency(vin, values)) - target
    if excess(0.0) > 0 or excess(vdd) < 0:
        return None
    return brentq(excess, 0.0, vdd, xtol=1e-7)


def loop_design(corners):
    design = next(corner for corner in corners if corner.name == DESIGN_CORNER)
    lock = model_input(DESIGN_TARGET, design.values, design.vdd)
    if lock is None:
        raise RecordError(f"the {DESIGN_CORNER} equations never reach {DESIGN_TARGET / 1e6:g} MHz")
    k = model_gain(lock, design.values)
    values = loop_filter(PUMP, k, RATIOS[DESIGN_TARGET], BANDWIDTH, MARGIN_DEG)
    return dict(values, gain=k, vin=lock)


# lock measurement
def phase_errors(reference, divided):
    """Nearest divided edge less each reference edge (s), positive when the divider lags."""
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if len(divided) == 0:
        raise MeasureError("the divider gives no edge")
    index = np.searchsorted(divided, reference)
    before = divided[np.clip(index - 1, 0, len(divided) - 1)]
    after = divided[np.clip(index, 0, len(divided) - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    return nearest - reference


def stays_within(times, values, bound):
    """First time from which every later value lies within the bound, or None if the last one does not."""
    outside = np.flatnonzero(np.abs(values) > bound)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == len(values) - 1:
        return None
    return float(times[outside[-1] + 1])


def settling(time, values, band, tail):
    """Final value (mean of the last `tail` seconds), and the time from which the values stay within
    `band` of it, or None when they leave the band inside the tail."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    end = time[-1]
    start = end - tail
    if start <= time[0]:
        raise MeasureError(f"the run holds {(end - time[0]) * 1e9:.1f} ns, not more than the {tail * 1e9:.0f} ns tail")
    final = mean(time, values, start, end)
    if largest(time, values, start, end) - final > band or final - smallest(time, values, start, end) > band:
        return final, None
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return final, float(time[0])

    # band edge between the last sample outside and the next
    last = outside[-1]
    edge = final + np.sign(values[last] - final) * band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return final, float(time[last] + fraction * (time[last + 1] - time[last]))


@dataclass
class Lock:
    final: float
    settled: float
    phase_locked: float
    phase_error: float

    @property
    def locked(self):
        return self.settled is not None and self.phase_locked is not None

    @property
    def time(self):
        return max(self.settled, self.phase_locked) - RELEASE if self.locked else None


def lock_figures(time, control, reference, divided):
    reference = np.asarray(reference, dtype=float)
    reference = reference[reference > RELEASE]
    errors = phase_errors(reference, divided)
    awake = time >= RELEASE
    final, settled = settling(time[awake], control[awake], VIN_BAND, TAIL)
    late = reference >= time[-1] - TAIL
    return Lock(final, settled, stays_within(reference, errors, PHASE_BOUND), float(np.mean(errors[late])))


def loop_run(corner, target, design, folder):
    values = {"vdd": corner.vdd, "ratio": RATIOS[target], "fref": REFERENCE, "icp": PUMP, "r": design["r"],
              "c1": design["c1"], "c2": design["c2"], "vstart": START_VOLTAGE, "release": RELEASE,
              "stop": LOOP_STOP}
    raw = run_deck(folder, "loop.sp", "loop.raw", corner, values=values)
    trace = Run(raw.parent, corner.vdd, LOOP_STOP).transient(raw.name)
    reference = crossings(trace.time, trace.vector("v(refa)"), 0.5)
    divided = crossings(trace.time, trace.vector("v(diva)"), 0.5)
    control = trace.vector("v(vctl)")
    return lock_figures(trace.time, control, reference, divided), trace.time, control


# records
def header(title, command, target_name, plot, corners):
    lines = [f"# {title}", "",
             f"`make {target_name}` writes this record and `{plot}` with `python3 -m tintune_model {target_name}` "
             "(tintune_model/records.py). Every figure here comes from the behavioural model with its fitted "
             "parameters, not from the transistors.", "",
             f"This copy was made by `{command}`, which read these parameter files:", "",
             "| corner | VDD (V) | file | corner line |", "| --- | --- | --- | --- |"]
    for corner in corners:
        lines.append(f"| {corner.name} | {corner.vdd:g} | `{corner.path}` | `{corner.line}` |")
    return lines + [""]


def failure_lines(failures):
    lines = ["## Failures", ""]
    if not failures:
        return lines + ["Every run finished and was measured.", ""]
    return lines + [f"- {text}" for text in failures] + [""]


def cell(value, scale, digits):
    return "failed" if value is None else f"{value * scale:.{digits}f}"


def tuning_record(options):
    corners = read_corners(options.params)
    work = Path(options.work)
    results, failures = {}, []
    for corner in corners:
        try:
            levels, rates = tuning_run(corner, work / corner.name)
            figures = tuning_figures(levels, rates, corner.vdd)
            expected = equations.frequency(levels, corner.values)
            figures["difference"] = float(np.max(np.abs(rates / expected - 1)))
            results[corner.name] = (levels, rates, figures)
        except (spice.SpiceError, MeasureError) as error:
            failures.append(f"{corner.name}: {error}")

    if failures:
        return failures, False

    rows = (("f at 0.05 V (MHz)", "f_low", 1e-6, 1), ("f at VDD − 0.15 V (MHz)", "f_top", 1e-6, 1),
            ("K_VCO at 0.05 V (MHz/V)", "k_low", 1e-6, 0), ("K_VCO at 0.6 V (MHz/V)", "k_mid", 1e-6, 0),
            ("K_VCO at VDD − 0.15 V (MHz/V)", "k_top", 1e-6, 0),
            ("largest K_VCO (MHz/V)", "k_max", 1e-6, 0), ("at VIN (V)", "k_max_at", 1, 3),
            ("smallest K_VCO (MHz/V)", "k_min", 1e-6, 0), ("at VIN (V)", "k_min_at", 1, 3),
            ("smallest over largest K_VCO", "k_ratio", 1, 2),
            ("largest difference from the equations (%)", "difference", 100, 4))
    names = [corner.name for corner in corners]
    slowest = min((float(np.min(rates)) for _, rates, _ in results.values()), default=0.0)
    fewest = int(slowest * (DWELL - SETTLE - RAMP))
    lines = header("Tuning record of the model", options.command_line, "tuning-record", options.plot, corners)
    lines += [
        "## Method", "",
        "A lean deck holds the compiled model alone with plain sources and 10 fF on `clk`. `pd` is released at "
        f"20 ns, and VIN steps from 0 V to VDD in {STEP * 1e3:g} mV levels, the first held until "
        f"{(FIRST + DWELL) * 1e9:.0f} ns and every later one for {DWELL * 1e9:.0f} ns. Each level's frequency "
        f"comes from the rising `clk` edges at VDD/2 after the first {SETTLE * 1e9:.0f} ns of its window, "
        f"which holds {fewest} cycles or more at the slowest level. K_VCO at a level is the "
        "central difference of its two neighbours. ngspice runs on one thread, with its internal step held to "
        "50 ps or less by `.tran 50p`.", "",
        "The last row compares each simulated level with the numpy equations of the same parameters "
        "(tintune_model/equations.py). It checks the simulation and the edge measurement, and says nothing about "
        "the circuit.", "",
        "## Results", "",
        f"The tuning range is {RANGE_LOW:g} V to VDD − {RANGE_MARGIN:g} V, and the largest and smallest K_VCO "
        "are taken over it.", "",
        "| figure | " + " | ".join(names) + " |", "| --- |" + " --- |" * len(names)]
    for label, key, scale, digits in rows:
        values = [cell(results[name][2][key], scale, digits) if name in results else "failed" for name in names]
        lines.append(f"| {label} | " + " | ".join(values) + " |")
    lines += ["", f"![Tuning curve and K_VCO of the model]({Path(options.plot).name})", ""]
    lines += failure_lines(failures)

    plot_tuning(results, corners, options.plot)
    Path(options.record).write_text("\n".join(lines))
    return failures, True


def loop_record(options):
    corners = read_corners(options.params)
    design = loop_design(corners)
    work = Path(options.work)
    rows, traces, failures, errors = [], {}, [], []
    for target in RATIOS:
        for corner in corners:
            k = None
            lock_point = model_input(target, corner.values, corner.vdd)
            if lock_point is not None:
                k = model_gain(lock_point, corner.values)
            try:
                lock, time, control = loop_run(corner, target, design, work / f"{corner.name}_{target / 1e6:.0f}")
                traces[(corner.name, target)] = (time, control)
            except (spice.SpiceError, MeasureError) as error:
                errors.append(f"{corner.name} at {target / 1e6:g} MHz: {error}")
                continue
            rows.append((corner, target, lock_point, k, lock))
            inside = RANGE_LOW <= lock.final <= corner.top
            if not lock.locked:
                failures.append(f"{corner.name} at {target / 1e6:g} MHz: no lock by {LOOP_STOP * 1e6:g} µs")
            elif not inside:
                failures.append(f"{corner.name} at {target / 1e6:g} MHz: settles at {lock.final:.3f} V, outside "
                                f"{RANGE_LOW:g} V to {corner.top:.2f} V")

    if errors:
        return errors, False

    lines = header("Loop record of the model", options.command_line, "loop-record", options.plot, corners)
    lines += loop_design_lines(design)
    lines += ["## Results", "",
              "The fitted model runs in the loop above at each corner, with VIN starting at "
              f"{START_VOLTAGE:g} V and `pd` released at {RELEASE * 1e9:.0f} ns. The lock time runs from the "
              "release to the later of two moments: the first reference edge after which every divided edge "
              f"lies within {PHASE_BOUND * 1e12:.0f} ps (1 % of the reference period) of it, and the time after "
              f"which VIN stays within {VIN_BAND * 1e3:g} mV of its settled value. The settled VIN is the mean of "
              f"the last {TAIL * 1e6:g} µs of a {LOOP_STOP * 1e6:g} µs run, and the static phase error is the mean "
              "divided edge less reference edge over the same time. K_VCO, the crossover and the phase margin "
              "are computed from the equations at the lock point, with the continuous-time loop gain.", "",
              "| corner | target (MHz) | N | K_VCO (MHz/V) | crossover (MHz) | phase margin (°) | lock time (µs) "
              "| settled VIN (V) | VIN from the equations (V) | static phase error (ps) | in 0.05 V to "
              "VDD − 0.15 V | status |",
              "| --- |" + " --- |" * 11]
    for corner, target, lock_point, k, lock in rows:
        ratio = RATIOS[target]
        if k is not None:
            found, margin = crossover(PUMP, k, ratio, design["r"], design["c1"], design["c2"])
            design_cells = [f"{k / 1e6:.0f}", f"{found / 1e6:.2f}", f"{margin:.1f}"]
        else:
            design_cells = ["out of range"] * 3
        point = "none" if lock_point is None else f"{lock_point:.4f}"
        inside = RANGE_LOW <= lock.final <= corner.top
        settled = f"{lock.final:.4f}" if lock.settled is not None else f"{lock.final:.4f}, still moving"
        run_cells = ["none" if lock.time is None else f"{lock.time * 1e6:.2f}", settled, point, f"{lock.phase_error * 1e12:.1f}",
                     "yes" if inside else "no"]
        status = ("locked" if inside else "locked outside the range") if lock.locked else "no lock"
        lines.append(f"| {corner.name} | {target / 1e6:g} | {ratio} | " + " | ".join(design_cells + run_cells)
                     + f" | {status} |")
    lines += ["", f"The plot shows VIN over the first {PLOT_SPAN * 1e6:g} µs of each run. The spikes are the "
              "pump current through R and into C2 during acquisition. The dip just after the release comes from the "
              "first divided edge, which arrives before the first reference edge, so the pump first pulls VIN "
              "down for up to one reference period.", "",
              f"![VIN against time in the loop]({Path(options.plot).name})", ""]
    lines += failure_lines(failures)

    plot_loop(traces, corners, options.plot)
    Path(options.record).write_text("\n".join(lines))
    return failures, True


def loop_design_lines(design):
    targets = " and ".join(f"{target / 1e6:g} MHz (N = {ratio})" for target, ratio in RATIOS.items())
    return [
        "## Loop", "",
        f"One {REFERENCE / 1e6:g} MHz reference serves both targets, {targets}, as in a clock generator whose "
        "divider ratio is programmed. Both ratios are small, so the loop bandwidth can be a tenth of the reference "
        "and a lock takes a few microseconds of simulated time.", "",
        "The phase-frequency detector is two XSPICE flip-flops reset by an AND of their outputs, with 100 ps in "
        "the reset path, and it is held in reset while `pd` is high. The divider is an XSPICE `d_fdiv` on the "
        "model's `clk`, and `clk` rests low in power-down, so the divider starts from the same state in every "
        "run. The charge pump is an ideal current of ±I_CP into the loop-filter node (a controlled source with "
        "no compliance limit). The filter is R in series with C1, and C2 across both. Every XSPICE delay is set "
        "in the deck.", "",
        f"The filter is sized at {DESIGN_CORNER}, {DESIGN_TARGET / 1e6:g} MHz, for a crossover of "
        f"{BANDWIDTH / 1e6:g} MHz and a phase margin of {MARGIN_DEG:g}°, with K_VCO from the fitted "
        "equations at the lock point. The same values then serve every corner and target.", "",
        "| quantity | value |", "| --- | --- |",
        f"| reference | {REFERENCE / 1e6:g} MHz |",
        f"| I_CP | {PUMP * 1e6:g} µA |",
        f"| K_VCO at the design point ({design['vin']:.3f} V) | {design['gain'] / 1e6:.0f} MHz/V |",
        f"| R | {design['r'] / 1e3:.2f} kΩ |",
        f"| C1 | {design['c1'] * 1e12:.2f} pF |",
        f"| C2 | {design['c2'] * 1e12:.3f} pF |",
        f"| zero, 1/(2π R C1) | {1 / (2 * np.pi * design['r'] * design['c1']) / 1e6:.3f} MHz |",
        f"| pole, (C1 + C2)/(2π R C1 C2) | "
        f"{(design['c1'] + design['c2']) / (2 * np.pi * design['r'] * design['c1'] * design['c2']) / 1e6:.2f} MHz |",
        ""]


# plots
def plot_tuning(results, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner in corners:
        if corner.name not in results:
            continue
        levels, rates, _ = results[corner.name]
        upper.plot(levels, rates / 1e6, label=f"{corner.name}, {corner.vdd:g} V", linewidth=1.2)
        lower.plot(levels, gain(levels, rates) / 1e6, linewidth=1.2)
    for axis in (upper, lower):
        axis.axvline(RANGE_LOW, color="grey", linestyle=":", linewidth=0.8)
        axis.grid(alpha=0.3)
    upper.set_ylabel("f (MHz)")
    upper.legend(fontsize=8)
    upper.set_title("Model tuning curve (fitted parameters, not transistors)", fontsize=10)
    lower.set_ylabel("K_VCO (MHz/V)")
    lower.set_xlabel("VIN (V)")
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def plot_loop(traces, corners, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(RATIOS), figsize=(7.2, 3.4), sharey=True)
    for axis, target in zip(axes, RATIOS):
        for corner in corners:
            if (corner.name, target) not in traces:
                continue
            time, control = traces[(corner.name, target)]
            shown = time <= PLOT_SPAN
            axis.plot(time[shown] * 1e6, control[shown], label=corner.name, linewidth=0.8)
        axis.set_title(f"{target / 1e6:g} MHz (N = {RATIOS[target]})", fontsize=10)
        axis.set_xlabel("time (µs)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VIN (V)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


# command line
def add_commands(commands):
    for name, handler, text in (("tuning-record", tuning_record, "tuning curve of the model at every corner"),
                                ("loop-record", loop_record, "the model locking in a behavioural loop")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--params", required=True, help="folder holding <corner>/tintune.params")
        command.add_argument("--record", required=True, help="Markdown record to write")
        command.add_argument("--plot", required=True, help="PNG to write")
        command.add_argument("--work", required=True, help="folder for the ngspice runs")
        command.add_argument("--command-line", required=True, help="command named in the record")
        command.set_defaults(handler=handler)


def main(options):
    """A record is written only when every run of it finished and was measured. A loop that runs but
    does not lock is a result, and its record is written with it."""
    try:
        failures, written = options.handler(options)
    except (parameters.ParameterError, RecordError, spice.SpiceError) as error:
        print(f"{options.command}: {error}", file=sys.stderr)
        return 1
    if written:
        print(f"{options.command}: wrote {options.record} and {options.plot}")
    else:
        print(f"{options.command}: {options.record} and {options.plot} are left as they were", file=sys.stderr)
    for text in failures:
        print(f"{options.command}: {text}", file=sys.stderr)
    return 1 if failures else 0
