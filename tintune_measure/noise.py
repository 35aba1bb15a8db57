"""Jitter estimate from the bias noise of the ring and the tuning slope around VIN = 0.6 V."""

import re
from dataclasses import dataclass

import numpy as np

from .clock import clock_edges
from .raw import MeasureError, read_raw
from .run import Run

VIN_STEPS = (0.58, 0.6, 0.62)
SPECTRA = ("n1", "p1", "n5", "p5", "mean")
SPAN = (1e3, 1e9)
STAGES = 5
TRAN_STOP = 250e-9
TRAN_WINDOW = (100e-9, 250e-9)
VIN_TOLERANCE = 1e-6
CONTRIBUTION_SLACK = 0.01
WHITE_SHARE = 0.5

# total noise of one device in ngspice's contribution names, e.g. onoise_n.xbias.xdiode.nsg13_lv_nmos
DEVICE_TOTAL = re.compile(r"onoise_[a-z]\.(.+)\.(nsg13_lv_[np]mos|nr1|r1)")


@dataclass
class Bias:
    vin: np.ndarray
    control: np.ndarray
    mean: np.ndarray


@dataclass
class Spectra:
    frequency: np.ndarray
    density: dict


# inputs
def read_bias(path):
    """Control current and mean starving current at VIN = 0.58, 0.6 and 0.62 V."""
    plots = [plot for plot in read_raw(path) if not plot.complex and plot.name.lower().startswith("dc")]
    if not plots:
        raise MeasureError(f"{path.name}: holds no DC sweep")
    plot = plots[-1]
    vin = plot.checked(0, "the VIN sweep")
    if vin.size != len(VIN_STEPS) or np.any(np.abs(vin - VIN_STEPS) > VIN_TOLERANCE):
        raise MeasureError(f"{path.name}: the sweep runs over {np.round(vin, 6).tolist()} V, "
                           f"not {list(VIN_STEPS)} V")
    bias = Bias(vin, plot.vector("ictl"), plot.vector("mean"))
    if np.any(bias.control <= 0) or np.any(bias.mean <= 0):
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


def clock_rate(directory, vdd):
    """Clock frequency of one transient run, over the measurement window."""
    run = Run(directory, vdd, TRAN_STOP)
    trace = run.transient("noise_tran.raw")
    rate, _, _ = clock_edges(run, trace, *TRAN_WINDOW)
    return rate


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


def tuning_slope(low_rate, high_rate, bias):
    """df/dI in Hz/A, on the mean starving current."""
    slope = (high_rate - low_rate) / (bias.mean[-1] - bias.mean[0])
    if not slope > 0:
        raise MeasureError(f"the clock does not speed up with the starving current from "
                           f"VIN = {bias.vin[0]:g} V to {bias.vin[-1]:g} V "
                           f"({low_rate / 1e6:.3f} MHz to {high_rate / 1e6:.3f} MHz)")
    return slope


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
