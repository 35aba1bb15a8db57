"""The agreement bench: block runs, the fit, then the model against the whole circuit."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tintune_measure.raw import MeasureError, read_raw
from tintune_measure.run import Result, Run
from tintune_measure.tuning import even_points, level_frequencies
from tintune_measure.waveform import crossings, frequency, mean, within

from . import fit, parameters, spice

BENCHES = spice.ROOT / "benches" / "agreement"

# core run: the first input entered from power-down and held to 200 ns, then each for the cycles
# that ss_cold needs at it (benches/agreement/core.sp)
CORE_STOP = 580e-9
CORE_FIRST = 200e-9
CORE_HOLDS = (145e-9, 100e-9, 70e-9, 65e-9)
CORE_SETTLE = 40e-9

# agreement runs: eleven inputs from 100 ns on, held as in benches/agreement/levels.sp
START = 100e-9
HOLDS = tuple(value * 1e-9 for value in (115, 95, 85, 75, 70, 65, 60, 55, 50, 45, 45))
SETTLE = 20e-9
STOP = 860e-9


def ring_law_inputs(vdd):
    """Five inputs off the eleven: at 0 V, between the even points, and above the range."""
    step = (vdd - 0.2) / 10
    return [0.05 + 5.5 * step, 0.0, 0.05 + 2.5 * step, 0.05 + 8.5 * step, vdd - 0.05]


def core_windows():
    yield CORE_FIRST - 100e-9, CORE_FIRST
    end = CORE_FIRST
    for hold in CORE_HOLDS:
        end += hold
        yield end - hold + CORE_SETTLE, end


def environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: the agreement bench runs under signoff")
    if not Path(value).is_file():
        raise MeasureError(f"{name}: {value} is missing")
    return value


def converter_run(folder, header, netlist, vdd, result):
    raw = spice.run(folder / "converter", BENCHES / "converter.sp", "converter.raw", [header, netlist])
    plot = Run(raw.parent, vdd, 0).sweep(raw.name)
    vin = plot.vector("vin")
    offset = plot.vector("ioff")
    current = plot.vector("iconv")
    if vin[-1] < vdd - 1e-3:
        raise MeasureError(f"{raw}: the DC sweep ends at {vin[-1]:.3f} V, under VDD")

    # I1 hardly moves with VIN, so its mean stands for it
    i_off = float(np.mean(offset))
    if i_off <= 0 or np.ptp(offset) > 0.05 * i_off:
        raise MeasureError(f"{raw}: I1 runs from {np.min(offset) * 1e6:.3f} to {np.max(offset) * 1e6:.3f} uA")
    legs = plot.vector("leg1") + plot.vector("leg3")
    if np.any(legs <= 0):
        raise MeasureError(f"{raw}: neither follower conducts at some input")
    follower, worst = fit.converter(vin, current, i_off, plot.vector("leg1") / legs)
    result.note(f"converter fit: largest error {worst * 100:.2f} % of the control current")

    # the ring's input device alone: its voltage against its current
    device = Run(raw.parent, vdd, 0).sweep("diode.raw")
    law = (device.vector("v(device)"), device.vector("idevice"))
    if np.any(np.diff(law[0]) <= 0):
        raise MeasureError(f"{raw.parent / 'diode.raw'}: the input device's voltage does not rise with its current")
    return vin, offset + current, law, dict(follower, i_off=i_off)


def input_run(folder, header, netlist, vdd, result):
    """Capacitance of vin on the drawn core at 1 MHz, one AC plot for each even input, and its mean
    over them for the model."""
    raw = spice.run(folder / "input", BENCHES / "input.sp", "input.raw", [header, netlist])
    plots = [plot for plot in read_raw(raw) if plot.complex]
    levels = even_points(vdd)
    if len(plots) != len(levels):
        raise MeasureError(f"{raw}: holds {len(plots)} AC plots, not one for each of the {len(levels)} inputs")
    capacitance = []
    for plot in plots:
        # a source's current counts into its positive node, so the input draws the negative
        current = -plot.vector("i(vin)")[0]
        capacitance.append(current.imag / (2 * np.pi * plot.scale[0].real))
    capacitance = np.array(capacitance)
    if np.any(capacitance <= 0):
        raise MeasureError(f"{raw}: vin shows a capacitance of {capacitance.min() * 1e15:.2f} fF")
    low, high = int(np.argmin(capacitance)), int(np.argmax(capacitance))
    result.note(f"vin capacitance at 1 MHz: {capacitance[low] * 1e15:.2f} fF at {levels[low]:.3f} V to "
                f"{capacitance[high] * 1e15:.2f} fF at {levels[high]:.3f} V, mean {capacitance.mean() * 1e15:.2f} fF")
    return {"c_vin": float(capacitance.mean())}


def core_fit(raw, vdd, vin, control, device, result):
    """Ring law, supply and wake from the drawn core, at the current that its own ring carries.

    The core's ictl voltage, read through the input device's own DC law, gives the ring's current
    independently of the converter schematic, so a converter that differs from the drawn one shows
    up as a model error and is not fitted away by the ring law.
    """
    inputs = ring_law_inputs(vdd)
    run = Run(raw.parent, vdd, CORE_STOP)
    trace = run.transient(raw.name)
    edges = crossings(trace.time, trace.vector("v(out)"), vdd / 2)
    supply = -trace.vector("i(vdd)")
    bias = trace.vector("v(xcore.ictl)")

    rates, drawn, currents = [], [], []
    for value, (begin, end) in zip(inputs, core_windows()):
        run.window(trace, begin, end)
        inside = within(edges, begin, end)
        rates.append(frequency(inside, f"{raw} at {value:.3f} V"))
        drawn.append(mean(trace.time, supply, inside[0], inside[-1]))
        level = mean(trace.time, bias, inside[0], inside[-1])
        voltage, current = device
        if not voltage[0] <= level <= voltage[-1]:
            raise MeasureError(f"{raw}: ictl at {level:.4f} V lies outside the input device's DC run, "
                               f"{voltage[0]:.4f} V to {voltage[-1]:.4f} V")
        currents.append(np.interp(level, voltage, current))
    currents = np.array(currents)
    expected = np.interp(inputs, vin, control)
    for value, current, converter, rate, idd in zip(inputs, currents, expected, rates, drawn):
        offset = (current / converter - 1) * 100
        result.note(f"core at {value:.3f} V: {current * 1e6:.3f} uA in the ring ({offset:+.2f} % against the DC run), "
                    f"{rate / 1e6:.3f} MHz, {idd * 1e6:.2f} uA from vdd")

    law, worst = fit.ring_law(currents, rates)
    result.note(f"ring law fit: largest error {worst * 100:.2f} %")
    supply_fit, worst = fit.supply(currents, np.array(rates), vdd, drawn)
    result.note(f"supply fit: largest error {worst * 100:.2f} %")

    # wake from the 50 % point of the falling pd
    falls = crossings(trace.time, trace.vector("v(pd)"), vdd / 2, rising=False)
    if len(falls) == 0:
        raise MeasureError(f"{raw}: pd never falls")
    release = falls[0]
    tau, settle = fit.wake(within(edges, release, CORE_FIRST), release, rates[0], currents[0], law)
    result.note(f"wake: pd falls at {release * 1e9:.2f} ns, the core settles to 1 % in {settle * 1e9:.2f} ns")
    return dict(law, tau_wake=tau, **supply_fit)


def agreement(directory, vdd):
    folder = Path(directory)
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    result = Result()

    # The core and the whole circuit do not depend on each other, so they run side by side, one
    # ngspice thread each. The whole circuit is the longest run of the bench.
    with ThreadPoolExecutor(max_workers=2) as pool:
        laws = {f"law{index}": value for index, value in enumerate(ring_law_inputs(vdd))}
        core = pool.submit(spice.run, folder / "core", BENCHES / "core.sp", "core.raw", [header, netlist], laws)
        circuit = pool.submit(spice.run, folder / "circuit", BENCHES / "circuit.sp", "circuit.raw",
                              [header, netlist])

        # fit from block runs
        vin, control, device, values = converter_run(folder, header, netlist, vdd, result)
        values.update(input_run(folder, header, netlist, vdd, result))
        values.update(core_fit(core.result(), vdd, vin, control, device, result))
        corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
        parameters.write(folder / parameters.FILE, values, [parameters.fitted_line(corner, vdd)])

        # model against the whole circuit at the eleven inputs
        card = folder / "model" / "card.sp"
        card.parent.mkdir(parents=True, exist_ok=True)
        card.write_text(parameters.model_card(values))
        model_raw = spice.run(folder / "model", BENCHES / "model.sp", "model.raw", [header, card], model=True)
        circuit_raw = circuit.result()

    levels = even_points(vdd)
    rates = {}
    for name, raw in (("model", model_raw), ("circuit", circuit_raw)):
        run = Run(raw.parent, vdd, STOP)
        rates[name] = level_frequencies(run, run.transient(raw.name), levels, START, HOLDS, SETTLE)
    errors = (rates["model"] / rates["circuit"] - 1) * 100
    for value, model_rate, circuit_rate, error in zip(levels, rates["model"], rates["circuit"], errors):
        result.note(f"{value:.3f} V: model {model_rate / 1e6:.3f} MHz, circuit {circuit_rate / 1e6:.3f} MHz, "
                    f"{error:+.2f} %")

    result.figure("error_pct", np.max(np.abs(errors)))
    for name, value in parameters.figures(values):
        result.figure(name, value)
    return result
