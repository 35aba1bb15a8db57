"""Jitter estimate at VIN = 0.6 V from .noise of the ring's bias and the fitted ring law (make noise)."""

import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tintune_measure.raw import MeasureError, read_raw

from . import equations, parameters, spice

RING = spice.ROOT / "design" / "tintune_ring.sp"
BENCH = spice.ROOT / "benches" / "noise.sp"
JOBS = 2

VIN = 0.6
SPECTRA = ("n1", "p1", "n5", "p5", "mean")
SPAN = (1e3, 1e9)
STAGES = 5
VIN_TOLERANCE = 1e-6
CONTRIBUTION_SLACK = 0.01
WHITE_SHARE = 0.5

# record
OFFSETS = (100e3, 1e6, 10e6)
BAND = (1e6, 100e6)
WHITE_AT = 20e6
CONTRIBUTION_AT = 1e6
CONTRIBUTORS = 3
BLOCKS = {"xbias": "ring bias", "xconverter": "converter", "xreference": "reference",
          "xsource": "VIN source"}

# total noise of one device in ngspice's contribution names, e.g. onoise_n.xbias.xdiode.nsg13_lv_nmos
DEVICE_TOTAL = re.compile(r"onoise_[a-z]\.(.+)\.(nsg13_lv_[np]mos|nr1|r1)")


@dataclass
class Bias:
    control: float
    mean: float

    @property
    def mirror(self):
        """Mean starving current over the control current."""
        return self.mean / self.control


@dataclass
class Spectra:
    frequency: np.ndarray
    density: dict


# inputs
def read_bias(path):
    """Control current and mean starving current at the DC point VIN = 0.6 V."""
    plots = [plot for plot in read_raw(path) if not plot.complex and plot.name.lower().startswith("dc")]
    if not plots:
        raise MeasureError(f"{path.name}: holds no DC sweep")
    plot = plots[-1]
    vin = plot.checked(0, "the VIN sweep")
    if vin.size != 1 or abs(vin[0] - VIN) > VIN_TOLERANCE:
        raise MeasureError(f"{path.name}: the DC point is at {np.round(vin, 6).tolist()} V, "
                           f"not at {VIN} V alone")
    bias = Bias(float(plot.vector("ictl")[0]), float(plot.vector("mean")[0]))
    if not (bias.control > 0 and bias.mean > 0):
        raise MeasureError(f"{path.name}: a control or starving current is not positive, "
                           "so the bias is off")
    return bias


def noise_plot(path):
    plots = [plot for plot in read_raw(path) if plot.scale_name.lower() == "frequency"]
    if not plots:
        raise MeasureError(f"{path.name}: holds no noise spectrum")
    plot = plots[-1]
    if plot.complex:
        raise MeasureError(f"{path.name}: the noise spectrum is complex")
    frequency = plot.checked(0, "frequency")
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path.name}: the frequencies do not rise from above zero")
    if frequency[0] > SPAN[0] * (1 + 1e-6) or frequency[-1] < SPAN[1] * (1 - 1e-6):
        raise MeasureError(f"{path.name}: the spectrum runs from {frequency[0]:.4g} Hz to "
                           f"{frequency[-1]:.4g} Hz, not over {SPAN[0]:g} Hz to {SPAN[1]:g} Hz")
    return plot, frequency


def read_spectra(path):
    """Noise current densities (A per root Hz) of the starving-current read-outs."""
    plot, frequency = noise_plot(path)
    density = {}
    for name in SPECTRA:
        values = plot.vector(name)
        if np.any(values <= 0):
            raise MeasureError(f"{path.name}: {name} holds a density that is not positive")
        density[name] = values
    return Spectra(frequency, density)


def contributions(path, at):
    """Share of each device in the output noise power at one frequency, largest first."""
    plot, frequency = noise_plot(path)
    total = log_interpolate(frequency, plot.vector("onoise_spectrum") ** 2, at)
    shares = {}
    for index, (name, _) in enumerate(plot.variables):
        match = DEVICE_TOTAL.fullmatch(name)
        if match:
            power = plot.checked(index, name) ** 2
            shares[match.group(1)] = np.exp(np.interp(np.log(at), np.log(frequency),
                                                      np.log(np.maximum(power, 1e-300)))) / total
    # the device totals must add up to the output, or the names were not read as intended
    if abs(sum(shares.values()) - 1) > CONTRIBUTION_SLACK:
        raise MeasureError(f"{path.name}: the device contributions add up to "
                           f"{sum(shares.values()):.3f} of the output noise at {at:.4g} Hz, not 1")
    return sorted(shares.items(), key=lambda item: -item[1])


# noise arithmetic
def current_psd(spectra):
    """Effective power density (A^2/Hz) of the charging current, with its common and own parts.

    One starving device carries the common bias noise c and its own noise o, and a mean of
    five carries c + o/5, so o = 5/4 (one - five). Every ring transition is driven by one
    starving device, so a device's own noise counts in full while it conducts, and the own
    parts enter as the mean of the NMOS and PMOS densities. The common part is the mean of all
    ten read-outs less their own share, o/20 for each type.
    """
    power = {name: values ** 2 for name, values in spectra.density.items()}
    own_nmos = STAGES / (STAGES - 1) * (power["n1"] - power["n5"])
    own_pmos = STAGES / (STAGES - 1) * (power["p1"] - power["p5"])
    for label, own in (("NMOS", own_nmos), ("PMOS", own_pmos)):
        if np.any(own < 0):
            where = spectra.frequency[np.argmax(own < 0)]
            raise MeasureError(f"the mean of five {label} read-outs is noisier than one at "
                               f"{where:.4g} Hz, so the stages are not alike")
    common = power["mean"] - (own_nmos + own_pmos) / (4 * STAGES)
    if np.any(common < 0):
        where = spectra.frequency[np.argmax(common < 0)]
        raise MeasureError(f"the common bias noise comes out negative at {where:.4g} Hz")
    own = (own_nmos + own_pmos) / 2
    return common + own, common, own


def ring_slope(current, parameters):
    """Frequency and df/dI (Hz/A) of the ring law at a control current, the slope analytic.

    With f = f_unit (I/1 uA)^alpha / (1 + I/i_sat), d ln f / dI = alpha/I - 1/(I + i_sat).
    """
    rate = float(equations.ring_frequency(current, parameters))
    slope = rate * (parameters["alpha"] / current - 1 / (current + parameters["i_sat"]))
    if not (rate > 0 and slope > 0):
        raise MeasureError(f"the ring law gives {rate / 1e6:.4g} MHz and a slope of "
                           f"{slope / 1e12:.4g} MHz/uA at {current * 1e6:.4g} uA, "
                           "so the clock does not speed up with the control current")
    return rate, slope


def log_interpolate(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the spectrum ({frequency[0]:.4g} Hz to "
                           f"{frequency[-1]:.4g} Hz)")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(values))))


def phase_noise_dbc(frequency, frequency_power, offset):
    """L(offset) = S_f(offset) / (2 offset^2), in dBc/Hz."""
    return 10 * np.log10(log_interpolate(frequency, frequency_power, offset) / (2 * offset ** 2))


def white_level(frequency, frequency_power, at):
    """S_f at `at` less the flicker part, which is scaled as 1/f from the lowest frequency.

    The white part must be most of S_f there, or `at` is no place to read it.
    """
    total = log_interpolate(frequency, frequency_power, at)
    white = total - frequency_power[0] * frequency[0] / at
    if not white > WHITE_SHARE * total:
        raise MeasureError(f"no white part dominates at {at:.4g} Hz: the flicker part is "
                           f"{(1 - white / total) * 100:.0f} % of S_f there")
    return white


def period_jitter(white_power, rate):
    """rms period jitter for white frequency noise: sqrt(S_f / (2 f0^3))."""
    return float(np.sqrt(white_power / (2 * rate ** 3)))


def power_law_integral(frequency, values, low, high):
    """Integral of values over [low, high], exact where values follow a power law between points."""
    if not low < high:
        raise MeasureError(f"the band {low:.4g} Hz to {high:.4g} Hz is empty")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    levels = np.array([log_interpolate(frequency, values, point) for point in points])
    start, end = points[:-1], points[1:]
    exponents = np.log(levels[1:] / levels[:-1]) / np.log(end / start)
    total = 0.0
    for first, last, level, exponent in zip(start, end, levels[:-1], exponents):
        if abs(exponent + 1) < 1e-9:
            total += level * first * np.log(last / first)
        else:
            total += level * first / (exponent + 1) * ((last / first) ** (exponent + 1) - 1)
    return float(total)


def integrated_jitter(frequency, frequency_power, rate, low, high):
    """rms jitter over [low, high]: sqrt(integral of S_f / f^2) / (2 pi f0)."""
    phase_power = frequency_power / frequency ** 2
    return float(np.sqrt(power_law_integral(frequency, phase_power, low, high)) / (2 * np.pi * rate))


# bench copy of the ring bias
def devices(path, subcircuit):
    """Model and sizes of every instance in one subcircuit, by instance name."""
    found = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subcircuit
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            sizes = [word for word in words if "=" in word]
            model = [word for word in words if "=" not in word][-1]
            found[words[0].lower()] = (model, sorted(sizes))
    return found


def check_copy():
    """Every device of the bench's bias copy has the model and sizes of the same device in the ring."""
    ring = devices(RING, "tintune_ring")
    copy = devices(BENCH, "tintune_ring_bias")
    if not copy:
        return ["the bench holds no tintune_ring_bias devices"]
    errors = []
    for name, (model, sizes) in copy.items():
        if name not in ring:
            errors.append(f"{name} of the bench's bias copy is not in the ring")
        elif ring[name] != (model, sizes):
            errors.append(f"{name} is {model} {' '.join(sizes)} in the bench but "
                          f"{ring[name][0]} {' '.join(ring[name][1])} in the ring")
    return errors


# model parameters
def model_parameters(folder, corner):
    """Fitted parameters of one corner and the corner line at the top of their file."""
    return parameters.read_fitted(Path(folder) / corner.name / parameters.FILE, corner.name, corner.vdd)


# runs
def run_corner(corner, folder):
    """The noise bench at one corner, on one thread, in its own folder, emptied first."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = spice.kit_folder()
    spiceinit = ["set num_threads=1"]
    spiceinit += [f"osdi {kit / 'osdi'}/{model}.osdi" for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    spiceinit.append(f"setcs sourcepath = ( $sourcepath '{spice.ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    header = folder / "corner.sp"
    header.write_text(spice.corner_header(corner))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    spice.run(folder, BENCH, "noise_spectra.raw", [header], {"vdd": corner.vdd}, environment=environment)


def runs(corners, work):
    """Runs every corner, two at a time, and returns the error of each corner that failed."""
    def one(corner):
        try:
            run_corner(corner, Path(work) / corner.name / "bias")
        except spice.SpiceError as error:
            return f"bias: {error}"
        return None

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        errors = list(pool.map(one, corners))
    return {corner.name: error for corner, error in zip(corners, errors) if error}


# figures of one corner
def figures(folder, model):
    bias = read_bias(folder / "bias" / "noise_dc.raw")
    spectra = read_spectra(folder / "bias" / "noise_spectra.raw")

    rate, slope = ring_slope(bias.control, model)
    current, _, own = current_psd(spectra)
    frequency = spectra.frequency
    frequency_power = slope ** 2 * current / bias.mirror ** 2
    white = white_level(frequency, frequency_power, WHITE_AT)

    result = {
        "rate": rate,
        "control": bias.control,
        "mean": bias.mean,
        "mirror": bias.mirror,
        "slope": slope,
        "phase_noise": [phase_noise_dbc(frequency, frequency_power, offset) for offset in OFFSETS],
        "white": white,
        "period_jitter": period_jitter(white, rate),
        "integrated_jitter": integrated_jitter(frequency, frequency_power, rate, *BAND),
        "own_share": log_interpolate(frequency, own, CONTRIBUTION_AT) /
        log_interpolate(frequency, current, CONTRIBUTION_AT),
    }
    for name, value in result.items():
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"{name} came out as {value}")
    result["contributors"] = contributions(folder / "bias" / "noise_contributions.raw",
                                                 CONTRIBUTION_AT)[:CONTRIBUTORS]
    return result


# record
TEMPLATE = """\
# Jitter estimate

This file is written by `make noise` (tintune_model/noise.py) and is not edited by hand.

Every figure here is an estimate. ngspice has no periodic noise analysis and its devices are silent
in transient, so the noise of the running ring cannot be simulated. Instead the noise of the
currents that charge the ring nodes is taken from a `.noise` analysis of the converter, the reference and the
ring's bias at VIN = 0.6 V, simulated on the schematic, and referred to the control current through
the mirror ratio of the same DC point. The ring law of the behavioural model then turns it into
frequency noise. That law is fitted to the extracted core at each corner, so the centre frequency
f0 and the tuning slope are those of the drawn ring, which runs well below the schematic ring (see
the band table in the README).

## Results

{results}

{contributors}

## Model parameters

f0 and df/dI_ctl come from the parameter files below, read from `{params}`. The agreement bench
of `signoff run signoff/tintune.toml` writes them when it fits the model to the extracted core. The
first line of each file names the corner and supply of its fit, and a file fitted at another corner
or supply is refused.

{parameter_files}

## What was run

`benches/noise.sp` holds the reference and converter schematics, fed from VIN through the bench
fixture's source network (the 2 kOhm rppd resistor and the 1 pF MIM pin capacitor, both in). Their
sum `ictl` drives a copy of the ring's bias as drawn in `design/tintune_ring.sp`: xdiode, xcopy with
its switch, xpdiode and the power-down devices, together with the five starving NMOS and the five
starving PMOS of the stages. The switching devices are left out, because a running ring has no
operating point to linearise, and every starving drain is held through a meter at VDD/2, where a
ring node crosses the threshold of the next stage. The deck takes the control current and the mean
starving current at the DC point VIN = {vin} V and runs `.noise` there from 1 kHz to 1 GHz at 20
points a decade, once for each of five outputs: one starving NMOS (n1), one starving PMOS (p1), the
mean of the five NMOS (n5), the mean of the five PMOS (p5) and the mean of all ten.

No transient is run. The ring law is evaluated at the control current of the bench's DC point,
which the converter and the reference set and which a capacitance-only extraction does not change.

{corners}

Every run is one ngspice thread with seed 1, in its own folder under `build/noise/`.

## Formulas

Densities S are one-sided power densities. The own noise of one starving device follows from one
device against the mean of five, S_own,n = 5/4 (S_n1 - S_n5), and the same for the PMOS. Each ring
transition is driven by one starving device, so its own noise counts in full while it conducts.
The common bias noise is the mean of all ten less their own share. The model's ring law takes the
control current, so the starving-current noise is divided by the square of the mirror ratio before
the slope is applied.

| quantity | formula |
| --- | --- |
| charging-current noise | S_I = S_mean - (S_own,n + S_own,p) / 20 + (S_own,n + S_own,p) / 2 |
| mirror ratio | m = I_mean / I_ctl, mean starving current over control current at VIN = {vin} V |
| noise referred to the control current | S_ctl = S_I / m² |
| ring law of the model | f(I) = f_unit (I / 1 µA)^α / (1 + I / i_sat) |
| centre frequency | f0 = f(I_ctl) |
| tuning slope (analytic) | df/dI_ctl = f0 (α / I_ctl - 1 / (I_ctl + i_sat)) |
| frequency noise | S_f = (df/dI_ctl)² S_ctl |
| phase noise | L(Δf) = S_f(Δf) / (2 Δf²) |
| white level | S_f,white = S_f({white}) - S_f(1 kHz) · 1 kHz / {white} |
| rms period jitter | σ_T = sqrt(S_f,white / (2 f0³)) |
| integrated rms jitter | σ_t = sqrt(∫ S_f / f² df) / (2π f0), from {band_low} to {band_high} |

The white level removes the flicker part, scaled as 1/f from 1 kHz. The integration assumes a power
law between the points of the spectrum. A loop closed around Tintune will suppress the VCO's noise
below its bandwidth, so the integrated figure only holds above that.

## What is included and what is not

Included are the thermal and flicker noise of every device in the reference, the converter and the
ring's bias mirrors as the kit's models give it, the noise of the VIN source resistor, the loading of
the bias lines by all ten starving gates, and the own noise of the starving devices. Counting that
own noise in full is right for its white part, which folds down from the harmonics while a device
conducts for one transition a period. It overstates their flicker noise by up to ten times.

Not included are the noise of the switching devices of the ring (xup, xdown, xgate) and of the
buffer, and noise on the supply, on pd and from the loop filter (their sources are ideal). The
noise bench has no wiring, because extraction is only available inside signoff. The extraction is
capacitance only, so it changes neither the DC point nor the noise sources, and the wiring it adds
to the bias lines can only filter their noise. The mirror ratio is taken with every starving drain
at VDD/2, while the drains swing in the running ring.

f0 and the slope are as good as the model's fit. The agreement row of the sign-off compares the
model's frequency with the extracted core, while the slope, its derivative, is not compared on its
own.

## Failures

Every parameter file was read, every run finished and every figure was read, at all four corners.
"""

SOURCES = {"bench": "schematic", "model": "model (extracted core)", "both": "both"}


def hertz(value):
    if value >= 1e6:
        return f"{value / 1e6:g} MHz"
    return f"{value / 1e3:g} kHz"


def device(path):
    block, _, name = path.partition(".")
    return f"{name} ({BLOCKS.get(block, block)})"


def table(results):
    def row(label, source, cell):
        return f"| {label} | " + " | ".join(cell(result) for result in results.values()) + f" | {SOURCES[source]} |"

    lines = ["| figure | " + " | ".join(results) + " | source |",
             "| --- |" + " --- |" * (len(results) + 1)]
    lines.append(row("f0 at VIN = 0.6 V (MHz)", "model", lambda r: f"{r['rate'] / 1e6:.1f}"))
    lines.append(row("control current I_ctl (µA)", "bench", lambda r: f"{r['control'] * 1e6:.2f}"))
    lines.append(row("mean starving current I_mean (µA)", "bench", lambda r: f"{r['mean'] * 1e6:.2f}"))
    lines.append(row("mirror ratio m", "bench", lambda r: f"{r['mirror']:.3f}"))
    lines.append(row("df/dI_ctl (MHz/µA)", "model", lambda r: f"{r['slope'] / 1e12:.2f}"))
    for index, offset in enumerate(OFFSETS):
        lines.append(row(f"L({hertz(offset)}) (dBc/Hz)", "both",
                         lambda r, i=index: f"{r['phase_noise'][i]:.1f}"))
    lines.append(row(f"white S_f at {hertz(WHITE_AT)} (Hz²/Hz)", "both", lambda r: f"{r['white']:.0f}"))
    lines.append(row("rms period jitter, white part (ps)", "both",
                     lambda r: f"{r['period_jitter'] * 1e12:.2f}"))
    lines.append(row(f"rms jitter from {hertz(BAND[0])} to {hertz(BAND[1])} (ps)", "both",
                     lambda r: f"{r['integrated_jitter'] * 1e12:.1f}"))
    lines.append(row(f"own noise of the starving devices at {hertz(CONTRIBUTION_AT)} (%)", "bench",
                     lambda r: f"{r['own_share'] * 100:.0f}"))
    lines += ["", "The source column says where each figure comes from: the `.noise` bench on the "
              "schematic, the model fitted to the extracted core, or both."]
    return "\n".join(lines)


def contributor_table(results):
    intro = (f"The three devices with the largest share at {hertz(CONTRIBUTION_AT)} in the noise power "
             "of the mean of the ten starving currents, as `.noise` gives it before the own noise of "
             "the starving devices is weighted:")
    lines = [intro, "",
             "| corner | " + " | ".join(f"{rank + 1}." for rank in range(CONTRIBUTORS)) + " |",
             "| --- |" + " --- |" * CONTRIBUTORS]
    for corner, result in results.items():
        cells = [f"{device(path)} {share * 100:.0f} %" for path, share in result["contributors"]]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def parameter_table(lines):
    rows = ["| corner | file | first line |", "| --- | --- | --- |"]
    for corner, first in lines.items():
        rows.append(f"| {corner} | `{corner}/{parameters.FILE}` | `{first}` |")
    return "\n".join(rows)


def corner_table(corners):
    lines = ["| corner | MOS | supply (V) | temperature (°C) | resistors and capacitors |",
             "| --- | --- | --- | --- | --- |"]
    for corner in corners:
        passives = corner.res if corner.res == corner.cap else f"{corner.res}, {corner.cap}"
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {passives} |")
    return "\n".join(lines)


def record(results, params, first_lines, corners, path):
    text = TEMPLATE.format(
        results=table(results), contributors=contributor_table(results),
        params=params, parameter_files=parameter_table(first_lines),
        corners=corner_table(corners), vin=VIN,
        white=hertz(WHITE_AT), band_low=hertz(BAND[0]), band_high=hertz(BAND[1]))
    Path(path).write_text(text)


# command line
def add_command(commands):
    command = commands.add_parser("noise", help="jitter estimate at VIN = 0.6 V at every corner")
    command.add_argument("--params", required=True,
                         help="folder with CORNER/tintune.params, as the agreement bench writes it")
    command.add_argument("--record", required=True, help="Markdown record to write")
    command.add_argument("--work", required=True, help="folder for the ngspice runs")


def main(options):
    """Every parameter file is read and every corner run and measured before the record is written,
    so that a failed run leaves the last record in place."""
    try:
        corners = spice.corners()
        spice.kit_folder()
        errors = [f"bias copy: {error}" for error in check_copy()]
        models, first_lines = {}, {}
        for corner in corners:
            try:
                models[corner.name], first_lines[corner.name] = model_parameters(options.params, corner)
            except parameters.ParameterError as error:
                errors.append(f"{corner.name}: model parameters: {error}")
    except spice.SpiceError as error:
        errors = [str(error)]
    if errors:
        for error in errors:
            print(f"noise: {error}", file=sys.stderr)
        print(f"noise: {options.record} is left as it was", file=sys.stderr)
        return 1

    failed = runs(corners, options.work)
    results = {}
    for corner in corners:
        if corner.name in failed:
            continue
        try:
            results[corner.name] = figures(Path(options.work) / corner.name, models[corner.name])
        except MeasureError as error:
            failed[corner.name] = str(error)
    if failed:
        for name, error in failed.items():
            print(f"noise {name}: {error}", file=sys.stderr)
        print(f"noise: {options.record} is left as it was", file=sys.stderr)
        return 1

    record(results, options.params, first_lines, corners, options.record)
    print(f"noise: wrote {options.record}")
    return 0
