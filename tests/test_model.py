"""The compiled model against its own equations, and its parameter files."""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from tintune_measure.run import Run  # noqa: E402
from tintune_measure.waveform import crossings, frequency, within  # noqa: E402
from tintune_model import equations, parameters, spice  # noqa: E402

VDD = 1.2
GOOD = CASES / "model_tt.params"


def simulate(folder, vin, pd_level=0.0, pd_again=1.0):
    """The compiled model alone at a constant input, with pd released at 20 ns."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    card = folder / "card.sp"
    card.write_text(parameters.model_card(parameters.read(GOOD)))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    raw = spice.run(folder, CASES / "model_clock.sp", "model_clock.raw", [card],
                    {"vin_level": vin, "pd_level": pd_level, "pd_again": pd_again}, model=True,
                    environment=environment)
    run = Run(folder, VDD, 600e-9)
    return run.transient(raw.name)


# parameter files
def test_good_file_reads_every_parameter():
    values = parameters.read(GOOD)
    assert set(values) == set(parameters.NAMES)
    assert values["alpha"] == pytest.approx(0.93206542)


def mutated(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "mutated.params"
    path.write_text(text.replace(old, new))
    return path


# (text in the good file, its replacement, what the error must say)
BAD_FILES = {
    "missing": ("tau_wake = 1.93726391e-08  # s\n", "", "missing tau_wake"),
    "non_numeric": ("alpha = 0.93206542", "alpha = fast", "'alpha' is not a number"),
    "empty_value": ("alpha = 0.93206542", "alpha =", "expected 'name = value'"),
    "infinite": ("i_q = 1.96090883e-05", "i_q = inf", "i_q"),
    "unknown": ("alpha = 0.93206542", "alpha = 0.93206542\nbeta = 1", "unknown parameter 'beta'"),
    "repeated": ("alpha = 0.93206542", "alpha = 0.93206542\nalpha = 0.9", "given twice"),
    "negative_f_unit": ("f_unit = 18003443.5", "f_unit = -18003443.5", r"'f_unit' is -1.80034e\+07, outside"),
    "zero_tau_wake": ("tau_wake = 1.93726391e-08", "tau_wake = 0", r"'tau_wake' is 0, outside the range \(0:inf\)"),
    "alpha_above_range": ("alpha = 0.93206542", "alpha = 2.5", r"outside the range \(0:2\]"),
    "negative_i_q": ("i_q = 1.96090883e-05", "i_q = -1e-6", "'i_q' is -1e-06, outside"),
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_entry_fails(tmp_path, case):
    old, new, message = BAD_FILES[case]
    path = mutated(tmp_path, old, new)
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.read(path)


def test_range_edges_follow_the_model(tmp_path):
    # i_off may be zero, tau_wake may not
    assert parameters.read(mutated(tmp_path, "i_off = 1.81432403e-06", "i_off = 0"))["i_off"] == 0
    assert parameters.read(mutated(tmp_path, "alpha = 0.93206542", "alpha = 2"))["alpha"] == 2


def test_model_without_a_declaration_fails(tmp_path):
    source = tmp_path / "tintune.va"
    source.write_text(parameters.SOURCE.read_text().replace("parameter real alpha", "real alpha"))
    with pytest.raises(parameters.ParameterError, match="declares no parameter alpha"):
        parameters.declared_ranges(source)


def test_absent_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="cannot be read"):
        parameters.read(tmp_path / "none.params")


# the compiled model
@pytest.mark.parametrize("vin", [0.05, 0.6, 1.05])
def test_constant_input_gives_the_fitted_frequency(tmp_path, vin):
    trace = simulate(tmp_path / f"vin_{vin}", vin)
    edges = within(crossings(trace.time, trace.vector("v(clk)"), VDD / 2), 300e-9, 600e-9)
    measured = frequency(edges, f"model at {vin} V")
    expected = equations.frequency(vin, parameters.read(GOOD))
    assert measured == pytest.approx(expected, rel=0.01)


def test_supply_current_follows_the_equations(tmp_path):
    trace = simulate(tmp_path / "supply", 0.6)
    late = trace.time >= 300e-9
    drawn = -np.mean(trace.vector("i(vdd)")[late])
    expected = equations.supply_current(0.6, VDD, parameters.read(GOOD))
    assert drawn == pytest.approx(expected, rel=0.02)


def test_pd_high_holds_clk_low(tmp_path):
    trace = simulate(tmp_path / "asleep", 0.6, pd_level=VDD)
    assert np.max(np.abs(trace.vector("v(clk)"))) < 0.01 * VDD


def test_pd_asserted_while_running_holds_clk_low(tmp_path):
    trace = simulate(tmp_path / "stopped", 0.6, pd_again=300e-9)
    clock = trace.vector("v(clk)")
    assert np.max(clock[trace.time < 300e-9]) > 0.9 * VDD
    assert np.max(np.abs(clock[trace.time > 310e-9])) < 0.01 * VDD


def test_wake_settles_as_its_time_constant(tmp_path):
    # 1 % of the final frequency within 4.6 time constants, and not within 3
    values = parameters.read(GOOD)
    trace = simulate(tmp_path / "wake", 0.6)
    edges = crossings(trace.time, trace.vector("v(clk)"), VDD / 2)
    rates = 1 / np.diff(edges)
    final = equations.frequency(0.6, values)
    early = edges[1:] < 20e-9 + 3 * values["tau_wake"]
    late = edges[:-1] > 20e-9 + 4.6 * values["tau_wake"]
    assert np.all(np.abs(rates[late] / final - 1) < 0.01)
    assert np.any(np.abs(rates[early] / final - 1) > 0.01)


@pytest.mark.parametrize("vin", [0.05, 1.05])
def test_vin_capacitance_is_the_parameter(tmp_path, vin):
    folder = tmp_path / f"input_{vin}"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    card = folder / "card.sp"
    values = parameters.read(GOOD)
    card.write_text(parameters.model_card(values))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    raw = spice.run(folder, CASES / "model_input.sp", "model_input.raw", [card], {"vin_level": vin},
                    model=True, environment=environment)
    plot = Run(folder, VDD, 0).small_signal(raw.name)
    admittance = -plot.vector("i(vin)")
    frequency = plot.scale.real
    assert frequency.size == 3
    assert admittance.imag / (2 * np.pi * frequency) == pytest.approx(values["c_vin"], rel=1e-6)
    assert np.abs(admittance.real) == pytest.approx(0, abs=1e-12)


def test_missing_model_library_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "OSDI", tmp_path / "absent.osdi")
    with pytest.raises(spice.SpiceError, match="make model"):
        simulate(tmp_path / "absent", 0.6)
