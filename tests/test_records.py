"""Measurements of the model records: tuning gain, loop design, settling and lock, parameter folders."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from tintune_measure.raw import MeasureError  # noqa: E402
from tintune_model import parameters, records, spice  # noqa: E402

VDD = 1.2


def synthetic_clock(levels, rates, sample=5e-12):
    """Sine clock whose frequency steps to rates[i] at the start of level i."""
    stop = records.tuning_stop(len(levels))
    time = np.arange(0, stop + sample / 2, sample)
    index = np.clip(((time - records.FIRST) // records.DWELL).astype(int), 0, len(levels) - 1)
    phase = np.concatenate(([0.0], np.cumsum(rates[index][:-1] * np.diff(time))))
    return time, VDD / 2 * (1 + np.sin(2 * np.pi * phase))


# tuning gain
def test_stepped_clock_gives_its_gain():
    levels = records.tuning_levels(VDD)[:6]
    rates = 120e6 + 300e6 * levels
    time, clock = synthetic_clock(levels, rates)
    measured = records.level_rates(time, clock, VDD, len(levels))
    assert measured == pytest.approx(rates, rel=1e-6)
    assert records.gain(levels, measured) == pytest.approx(np.full(len(levels), 300e6), rel=1e-3)


def test_stopped_clock_fails():
    levels = records.tuning_levels(VDD)[:3]
    rates = np.array([100e6, 100e6, 0.0])
    time, clock = synthetic_clock(levels, rates)
    with pytest.raises(MeasureError, match="level 2"):
        records.level_rates(time, clock, VDD, len(levels))


@pytest.mark.parametrize("curvature", [-150e6, 150e6])
def test_gain_extremes_in_both_orders(curvature):
    # K = 300 MHz/V + 2 c VIN exactly, by central differences of a parabola
    levels = records.tuning_levels(VDD)
    rates = 100e6 + 300e6 * levels + curvature * levels ** 2
    figures = records.tuning_figures(levels, rates, VDD)
    low, top = 300e6 + 2 * curvature * 0.05, 300e6 + 2 * curvature * 1.05
    assert figures["k_low"] == pytest.approx(low)
    assert figures["k_mid"] == pytest.approx(300e6 + 2 * curvature * 0.6)
    assert figures["k_top"] == pytest.approx(top)
    assert figures["k_max"] == pytest.approx(max(low, top))
    assert figures["k_min"] == pytest.approx(min(low, top))
    assert figures["k_ratio"] == pytest.approx(min(low, top) / max(low, top))
    assert figures["k_min_at"] == pytest.approx(0.05 if curvature > 0 else 1.05)
    assert figures["f_top"] == pytest.approx(100e6 + 300e6 * 1.05 + curvature * 1.05 ** 2)


def test_falling_curve_fails():
    levels = records.tuning_levels(VDD)
    with pytest.raises(MeasureError, match="does not rise"):
        records.tuning_figures(levels, 500e6 - 300e6 * levels, VDD)


def test_level_source_holds_each_level_over_its_window():
    levels = records.tuning_levels(1.14)
    assert len(levels) == 229 and levels[-1] == pytest.approx(1.14)
    text = records.level_source(levels)
    fields = text.replace("vin vin 0 pwl(", "").replace("+", "").replace(")", "").split()
    times = np.array([float(field.rstrip("n")) * 1e-9 for field in fields[0::2]])
    values = np.array([float(field) for field in fields[1::2]])
    assert np.all(np.diff(times) > 0)
    for level, (begin, end) in zip(levels, records.level_windows(len(levels))):
        assert np.interp([begin, end], times, values) == pytest.approx([level, level], abs=1e-9)


# loop design
def test_loop_filter_values():
    # 20 uA, 392 MHz/V, N = 8, 2.5 MHz and 60 degrees: C_total = 14.82 pF, spread b = 13.93
    values = records.loop_filter(20e-6, 392e6, 8, 2.5e6, 60)
    assert values["c1"] + values["c2"] == pytest.approx(14.823e-12, rel=1e-3)
    assert values["c1"] / values["c2"] == pytest.approx(12.928, rel=1e-3)
    assert values["r"] == pytest.approx(17.268e3, rel=1e-3)


def test_loop_filter_meets_its_crossover_and_margin():
    values = records.loop_filter(20e-6, 392e6, 8, 2.5e6, 60)
    found, margin = records.crossover(20e-6, 392e6, 8, **values)
    assert found == pytest.approx(2.5e6, rel=1e-6)
    assert margin == pytest.approx(60, abs=1e-6)

    # a lower gain moves the crossover down and off the phase peak
    lower, smaller = records.crossover(20e-6, 196e6, 8, **values)
    assert lower < 0.6 * found
    assert smaller < margin - 3


# settling and lock
@pytest.mark.parametrize("start", [0.9, 0.3])
def test_settling_of_an_exponential(start):
    # from 0.9 V or 0.3 V to 0.6 V with tau = 200 ns: within 1 mV after tau ln(300)
    tau = 200e-9
    time = np.linspace(0, 6e-6, 60001)
    values = 0.6 + (start - 0.6) * np.exp(-time / tau)
    final, settled = records.settling(time, values, 1e-3, 1e-6)
    assert final == pytest.approx(0.6, abs=1e-9)
    assert settled == pytest.approx(tau * np.log(300), rel=1e-4)


def test_settling_fails_while_the_tail_moves():
    time = np.linspace(0, 6e-6, 6001)
    values = 0.6 + 0.3 * np.exp(-time / 2e-6)
    assert records.settling(time, values, 1e-3, 1e-6)[1] is None


def test_phase_error_sign_and_pairing():
    reference = np.arange(10) * 40e-9
    lagging = reference + 50e-12
    leading = reference[::-1] - 30e-12
    assert records.phase_errors(reference, lagging) == pytest.approx(np.full(10, 50e-12))
    assert records.phase_errors(reference, np.sort(leading)) == pytest.approx(np.full(10, -30e-12))
    with pytest.raises(MeasureError, match="no edge"):
        records.phase_errors(reference, np.array([]))


def test_stays_within():
    times = np.arange(6.0)
    assert records.stays_within(times, np.array([5, -4, 3, 0.5, -0.5, 0.2]), 1) == 3.0
    assert records.stays_within(times, np.array([0.5, 0.5, 3, 0.5, -0.5, 2]), 1) is None
    assert records.stays_within(times, np.zeros(6), 1) == 0.0


def test_lock_is_the_later_of_phase_and_input():
    # VIN settles 1 mV after tau ln(300) from the release, the phase 2 us after it
    tau = 200e-9
    release = records.RELEASE
    time = np.linspace(0, 10e-6, 100001)
    control = 0.5 - 0.2 * np.exp(-np.maximum(time - release, 0) / tau)
    reference = np.arange(5e-9, 10e-6, 40e-9)
    errors = np.where(reference < release + 2e-6, 1e-9, 10e-12)
    lock = records.lock_figures(time, control, reference, reference + errors)
    assert lock.locked
    assert lock.final == pytest.approx(0.5, abs=1e-9)
    assert lock.time == pytest.approx(reference[reference >= release + 2e-6][0] - release)
    assert lock.phase_error == pytest.approx(10e-12)

    slow = records.lock_figures(time, control, reference, reference + np.where(reference < 9.9e-6, 0, 1e-9))
    assert not slow.locked and slow.time is None


# parameter folders
def corner_folder(tmp_path, lines=None, skip=()):
    body = [line for line in (CASES / "model_tt.params").read_text().splitlines() if not line.startswith("#")]
    for name, vdd in ((corner.name, corner.vdd) for corner in spice.corners()):
        if name in skip:
            continue
        folder = tmp_path / name
        folder.mkdir()
        head = (lines or {}).get(name, f"# fitted at {name}, {vdd:g} V")
        (folder / "tintune.params").write_text("\n".join([head] + body) + "\n")
    return tmp_path


def test_four_corner_files_read(tmp_path):
    corners = records.read_corners(corner_folder(tmp_path))
    assert [corner.name for corner in corners] == ["tt", "ss_hot", "ss_cold", "ff_hot"]
    assert corners[2].line == "# fitted at ss_cold, 1.14 V"
    assert corners[3].vdd == 1.32


def test_missing_corner_file_is_named(tmp_path):
    folder = corner_folder(tmp_path, skip=("ss_cold",))
    with pytest.raises(parameters.ParameterError, match=r"ss_cold/tintune\.params"):
        records.read_corners(folder)


def test_garbled_corner_file_fails(tmp_path):
    folder = corner_folder(tmp_path)
    path = folder / "ff_hot" / "tintune.params"
    path.write_text(path.read_text().replace("alpha = 0.93206542", "alpha = 0.93.2"))
    with pytest.raises(parameters.ParameterError, match="'alpha' is not a number"):
        records.read_corners(folder)


@pytest.mark.parametrize("line, message", [
    ("# fitted at tt, 1.2 V", "stands for ss_hot"),
    ("# fitted at ss_hot, 1.2 V", "stands for ss_hot"),
    ("# copied by hand", "first line"),
])
def test_wrong_corner_line_fails(tmp_path, line, message):
    folder = corner_folder(tmp_path, {"ss_hot": line})
    with pytest.raises(parameters.ParameterError, match=message):
        records.read_corners(folder)


# records are written only after runs that succeeded
OLD = "an older record\n"


def record_options(tmp_path, params, handler):
    record, plot = tmp_path / "record.md", tmp_path / "record.png"
    record.write_text(OLD)
    plot.write_bytes(b"an older plot")
    return SimpleNamespace(params=str(params), record=str(record), plot=str(plot), work=str(tmp_path / "work"),
                           command_line="make test-record", command="tuning-record", handler=handler)


def test_record_without_a_signoff_run(tmp_path, capsys):
    options = record_options(tmp_path, tmp_path / "absent", records.tuning_record)
    assert records.main(options) == 1
    assert "run 'make signoff' first" in capsys.readouterr().err
    assert Path(options.record).read_text() == OLD


@pytest.mark.parametrize("handler, patched", [(records.tuning_record, "tuning_run"),
                                              (records.loop_record, "loop_run")])
def test_failed_run_leaves_the_record(tmp_path, monkeypatch, capsys, handler, patched):
    def failing(corner, *arguments):
        raise spice.SpiceError(f"{corner.name}: ngspice failed: exit status 1")

    monkeypatch.setattr(records, patched, failing)
    (tmp_path / "params").mkdir()
    options = record_options(tmp_path, corner_folder(tmp_path / "params"), handler)
    assert records.main(options) == 1
    error = capsys.readouterr().err
    assert "ss_cold: ngspice failed" in error and "left as they were" in error
    assert Path(options.record).read_text() == OLD
    assert Path(options.plot).read_bytes() == b"an older plot"
