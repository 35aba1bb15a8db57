"""Known-answer tests of tintune_measure on the generated cases in tests/cases/."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_cases as truth  # noqa: E402
from tintune_measure import read_raw  # noqa: E402
from tintune_measure.__main__ import main, spice_number  # noqa: E402

FIGURE = re.compile(r"[a-z0-9_]+ = -?\d+(\.\d+)?")
SWEEP_OPTIONS = ["--start", "20n", "--dwell", "30n", "--settle", "10n"]


# helpers
def measure(capsys, bench, directory, *options, vdd="1.2"):
    arguments = [bench, "--dir", str(directory), *options]
    if vdd is not None:
        arguments += ["--vdd", vdd]
    code = main(arguments)
    captured = capsys.readouterr()
    return code, captured


def passes(capsys, bench, directory, *options, vdd="1.2"):
    code, captured = measure(capsys, bench, directory, *options, vdd=vdd)
    assert code == 0, captured.err
    figures = {}
    for line in captured.out.splitlines():
        if "=" in line:
            assert FIGURE.fullmatch(line), line
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
    return figures


def fails(capsys, bench, directory, *options, vdd="1.2"):
    code, captured = measure(capsys, bench, directory, *options, vdd=vdd)
    assert code == 1
    assert "=" not in captured.out
    assert captured.err.strip()
    return captured.err


def folder(tmp_path, case, renames=None):
    """Run folder holding the files of one case under their bench names."""
    target = tmp_path / case
    target.mkdir(exist_ok=True)
    for source in CASES.glob(f"{case}.*.raw"):
        name = source.name[len(case) + 1:]
        shutil.copy(source, target / (renames or {}).get(name, name))
    assert any(target.iterdir()), f"no files for case {case}"
    return target


def inner_linearity(points, vdd):
    inner = [(vin, rate) for vin, rate in points if 0.1 - 1e-3 <= vin <= vdd - 0.2 + 1e-3]
    assert len(inner) == 11
    vins, rates = np.array(inner).T
    slope, offset = np.polyfit(vins, rates, 1)
    return np.max(np.abs(rates - slope * vins - offset)) / (rates.max() - rates.min()) * 100


# frequency
def test_sine_frequency(capsys, tmp_path):
    figures = passes(capsys, "floor", folder(tmp_path, "sine_binary"), "--stop", "200n", "--from",
                     "20n")
    assert figures["f_mhz"] == pytest.approx(truth.SINE["rate"] / 1e6, rel=1e-3)


def test_binary_and_ascii_alike(capsys, tmp_path):
    binary = passes(capsys, "floor", folder(tmp_path, "sine_binary"), "--stop", "200n", "--from",
                    "20n")
    text = passes(capsys, "floor", folder(tmp_path, "sine_ascii"), "--stop", "200n", "--from",
                  "20n")
    assert binary == text
    first = read_raw(CASES / "sine_binary.floor.raw")[0]
    second = read_raw(CASES / "sine_ascii.floor.raw")[0]
    assert first.variables == second.variables
    assert np.allclose(first.data, second.data, rtol=1e-14, atol=0)


@pytest.mark.parametrize("case", ["square", "square_inverted"])
def test_square_clock_either_sense(capsys, tmp_path, case):
    figures = passes(capsys, "floor", folder(tmp_path, case), "--stop", "100n", "--from", "10n")
    assert figures["f_mhz"] == pytest.approx(truth.SQUARE["rate"] / 1e6, rel=1e-9)


def test_mid_reads_its_own_file(capsys, tmp_path):
    directory = folder(tmp_path, "square", {"floor.raw": "mid.raw"})
    figures = passes(capsys, "mid", directory, "--stop", "100n", "--from", "10n")
    assert figures["f_mhz"] == pytest.approx(150, rel=1e-9)
    fails(capsys, "floor", directory, "--stop", "100n", "--from", "10n")


def test_core_reads_its_output(capsys, tmp_path):
    directory = folder(tmp_path, "core_ok")
    figures = passes(capsys, "core", directory, "--stop", "400n", "--from", "150n")
    assert figures["f_mhz"] == pytest.approx(truth.CORE["out_rate"] / 1e6, rel=1e-3)


def test_core_without_output_fails(capsys, tmp_path):
    directory = folder(tmp_path, "sine_binary", {"floor.raw": "core.raw"})
    error = fails(capsys, "core", directory, "--stop", "200n", "--from", "20n")
    assert "v(out)" in error


def test_macro_reads_its_clock(capsys, tmp_path):
    directory = folder(tmp_path, "core_ok", {"core.raw": "macro.raw"})
    figures = passes(capsys, "macro", directory, "--stop", "400n", "--from", "150n")
    assert figures["f_mhz"] == pytest.approx(truth.CORE["clk_rate"] / 1e6, rel=1e-3)
    fails(capsys, "core", directory, "--stop", "400n", "--from", "150n")


def test_top_reads_its_own_file(capsys, tmp_path):
    directory = folder(tmp_path, "core_ok", {"core.raw": "top.raw"})
    figures = passes(capsys, "top", directory, "--stop", "400n", "--from", "150n")
    assert figures["f_mhz"] == pytest.approx(truth.CORE["clk_rate"] / 1e6, rel=1e-3)
    fails(capsys, "macro", directory, "--stop", "400n", "--from", "150n")


def test_macro_clock_shape(capsys, tmp_path):
    figures = passes(capsys, "macro", folder(tmp_path, "shape_ok"), "--stop", "100n", "--from", "20n")
    assert figures["f_mhz"] == pytest.approx(truth.SHAPE["rate"] / 1e6, rel=1e-9)
    assert figures["duty_pct"] == pytest.approx(truth.SHAPE["duty"] * 100, rel=1e-6)
    # each edge is linear over its whole time, so 10 % to 90 % is 0.8 of it
    assert figures["rise_ps"] == pytest.approx(0.8 * truth.SHAPE["rise"] * 1e12, rel=1e-6)
    assert figures["fall_ps"] == pytest.approx(0.8 * truth.SHAPE["fall"] * 1e12, rel=1e-6)


def test_macro_clock_short_of_the_rail_fails(capsys, tmp_path):
    error = fails(capsys, "macro", folder(tmp_path, "shape_weak"), "--stop", "100n", "--from", "20n")
    assert "does not cross both" in error


def test_macro_without_its_file_fails(capsys, tmp_path):
    error = fails(capsys, "macro", folder(tmp_path, "core_ok"), "--stop", "400n", "--from", "150n")
    assert "macro.raw" in error


def test_stopped_ring_fails(capsys, tmp_path):
    error = fails(capsys, "floor", folder(tmp_path, "stopped"), "--stop", "100n", "--from", "1n")
    assert "four whole cycles" in error


def test_nan_in_clock_fails(capsys, tmp_path):
    error = fails(capsys, "floor", folder(tmp_path, "nan_clock"), "--stop", "200n", "--from", "20n")
    assert "NaN" in error


def test_nan_in_unused_vector_is_ignored(capsys, tmp_path):
    figures = passes(capsys, "floor", folder(tmp_path, "nan_spare"), "--stop", "200n", "--from",
                     "20n")
    assert figures["f_mhz"] == pytest.approx(truth.SINE["rate"] / 1e6, rel=1e-3)


# main
def test_main_figures(capsys, tmp_path):
    main_truth = truth.MAIN
    figures = passes(capsys, "main", folder(tmp_path, "main_ok"), "--stop", "80n", "--from",
                     "19.2n",
                     "--to", "70.4n")
    assert figures["f_mhz"] == pytest.approx(400, rel=1e-9)
    # one triangle of height spike and half width EDGE per cycle
    current = main_truth["base"] + main_truth["spike"] * truth.EDGE * main_truth["rate"]
    assert figures["idd_ma"] == pytest.approx(current * 1e3, rel=1e-6)
    assert figures["rail_gap_pct"] == pytest.approx(0.02 / 1.2 * 100, rel=1e-6)


@pytest.mark.parametrize("case, gap", [
    ("rail_low_first", 0.15 / 1.2 * 100),
    ("rail_low_last", 0.15 / 1.2 * 100),
    ("rail_high_first", (1.2 - 1.08) / 1.2 * 100),
    ("rail_high_last", (1.2 - 1.08) / 1.2 * 100),
])
def test_rail_gap_worst_cycle(capsys, tmp_path, case, gap):
    figures = passes(capsys, "main", folder(tmp_path, case), "--stop", "80n", "--from", "19.2n",
                     "--to", "70.4n")
    assert figures["rail_gap_pct"] == pytest.approx(gap, rel=1e-6)


def test_rail_gap_ignores_edge_overshoot(capsys, tmp_path):
    # flat levels 0.02 V and 1.18 V with a spike 0.1 V past each rail just after every edge
    period = 1 / truth.MAIN["rate"]
    times, values = [0.0], [0.02]
    for index in range(30):
        rise = 1e-9 + index * period
        fall = rise + period / 2
        times += [rise - truth.EDGE, rise, rise + truth.EDGE, rise + 2 * truth.EDGE, rise + 4 * truth.EDGE,
                  fall - truth.EDGE, fall, fall + truth.EDGE, fall + 2 * truth.EDGE, fall + 4 * truth.EDGE]
        values += [0.02, 0.6, 1.18, 1.3, 1.18, 1.18, 0.6, 0.02, -0.1, 0.02]
    times.append(80e-9)
    values.append(0.02)
    grid = np.array(times)
    truth.write_raw(tmp_path / "main.raw", "overshoot", [("time", "time"), ("v(clk)", "voltage"),
                    ("i(vdd)", "current")], [grid, np.array(values), np.full(grid.size, -1e-4)])
    figures = passes(capsys, "main", tmp_path, "--stop", "80n", "--from", "19.2n", "--to", "70.4n")
    assert figures["rail_gap_pct"] == pytest.approx(0.02 / 1.2 * 100, rel=1e-6)


def test_missing_vector_fails(capsys, tmp_path):
    directory = folder(tmp_path, "square", {"floor.raw": "main.raw"})
    error = fails(capsys, "main", directory, "--stop", "100n", "--from", "10n")
    assert "i(vdd)" in error


# sweep
@pytest.mark.parametrize("case, ratio", [
    ("sweep_early", 0.2),
    ("sweep_late", 0.4),
    ("sweep_bump_low", 1.0),
    ("sweep_bump_high", 1.0),
    ("sweep_vdd114", 150 / 330),
])
def test_sweep_figures(capsys, tmp_path, case, ratio):
    case_truth = truth.SWEEP[case]
    vdd = case_truth.get("vdd", 1.2)
    figures = passes(capsys, "sweep", folder(tmp_path, case), "--stop", "410n", *SWEEP_OPTIONS,
                     vdd=str(vdd))
    assert figures["gain_ratio"] == pytest.approx(ratio, rel=1e-6)
    expected = inner_linearity(truth.sweep_levels(case_truth, vdd), vdd)
    assert figures["linearity_pct"] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("case, rate", [
    ("sweep_early", 300),
    ("sweep_bump_low", 300),
    ("sweep_falling", 560),
    ("sweep_vdd114", 300),
])
def test_sweep_bottom_frequency(capsys, tmp_path, case, rate):
    vdd = truth.SWEEP[case].get("vdd", 1.2)
    figures = passes(capsys, "sweep", folder(tmp_path, case), "--stop", "410n", *SWEEP_OPTIONS,
                     vdd=str(vdd))
    assert figures["f_low_mhz"] == pytest.approx(rate, rel=1e-9)


def test_sweep_bottom_needs_whole_file(capsys, tmp_path):
    blob = (CASES / "sweep_early.sweep.raw").read_bytes()
    (tmp_path / "sweep.raw").write_bytes(blob[:len(blob) // 2])
    error = fails(capsys, "sweep", tmp_path, "--stop", "410n", *SWEEP_OPTIONS)
    assert "truncated" in error


@pytest.mark.parametrize("case, worst", [("sweep_bump_low", "0.100 V"), ("sweep_bump_high", "1.000 V")])
def test_linearity_worst_at_either_end(capsys, tmp_path, case, worst):
    code, captured = measure(capsys, "sweep", folder(tmp_path, case), "--stop", "410n",
                             *SWEEP_OPTIONS)
    assert code == 0
    assert f"worst at {worst}" in captured.out


def test_sweep_supply_of_each_level(capsys, tmp_path):
    code, captured = measure(capsys, "sweep", folder(tmp_path, "sweep_early"), "--stop", "410n",
                             *SWEEP_OPTIONS)
    assert code == 0
    lines = [line for line in captured.out.splitlines() if line.startswith("supply ")]
    levels = truth.sweep_levels(truth.SWEEP["sweep_early"], 1.2)
    assert len(lines) == len(levels) == 13
    for line, (vin, rate) in zip(lines, levels):
        # the larger current over each level's settling time is skipped
        current = truth.SWEEP_SUPPLY["base"] + truth.SWEEP_SUPPLY["charge"] * rate
        assert line == f"supply {vin:.3f} V: {current * 1e6:.3f} uA"


def test_sweep_without_supply_fails(capsys, tmp_path):
    plot = read_raw(CASES / "sweep_early.sweep.raw")[0]
    kept = [index for index, (name, _) in enumerate(plot.variables) if name != "i(vdd)"]
    truth.write_raw(tmp_path / "sweep.raw", "no supply", [plot.variables[index] for index in kept],
                    [plot.data[index] for index in kept])
    error = fails(capsys, "sweep", tmp_path, "--stop", "410n", *SWEEP_OPTIONS)
    assert "no vector i(vdd)" in error


def test_sweep_points_printed(capsys, tmp_path):
    code, captured = measure(capsys, "sweep", folder(tmp_path, "sweep_early"), "--stop", "410n",
                             *SWEEP_OPTIONS)
    assert code == 0
    points = [line for line in captured.out.splitlines() if line.startswith("point ")]
    assert len(points) == 13
    assert points[1].startswith("point 0.100 V: 302.5000 MHz")


def test_falling_curve(capsys, tmp_path):
    figures = passes(capsys, "sweep", folder(tmp_path, "sweep_falling"), "--stop", "410n",
                     *SWEEP_OPTIONS)
    assert figures["gain_ratio"] <= 0
    assert figures["gain_ratio"] == pytest.approx(-1, rel=1e-6)


def test_flat_step(capsys, tmp_path):
    figures = passes(capsys, "sweep", folder(tmp_path, "sweep_flat_step"), "--stop", "410n",
                     *SWEEP_OPTIONS)
    assert figures["gain_ratio"] <= 0
    assert figures["gain_ratio"] == pytest.approx(0, abs=1e-9)


def test_flat_curve_fails(capsys, tmp_path):
    fails(capsys, "sweep", folder(tmp_path, "sweep_flat"), "--stop", "410n", *SWEEP_OPTIONS)


def test_sweep_stop_before_last_level_fails(capsys, tmp_path):
    fails(capsys, "sweep", folder(tmp_path, "sweep_early"), "--stop", "400n", *SWEEP_OPTIONS)


def uneven_options(dwells):
    stop = truth.LEVELS["start"] + sum(truth.UNEVEN["dwells"])
    return ["--stop", f"{stop * 1e9:.3f}n", "--start", "20n", "--dwell",
            *[f"{dwell * 1e9:g}n" for dwell in dwells], "--settle", "10n"]


def test_sweep_holds_each_level_its_own_time(capsys, tmp_path):
    dwells = truth.UNEVEN["dwells"]
    figures = passes(capsys, "sweep", folder(tmp_path, "sweep_uneven"), *uneven_options(dwells))
    assert figures["gain_ratio"] == pytest.approx(0.2, rel=1e-6)
    assert figures["f_low_mhz"] == pytest.approx(300, rel=1e-9)
    expected = inner_linearity(truth.sweep_levels(truth.SWEEP["sweep_uneven"], 1.2), 1.2)
    assert figures["linearity_pct"] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("dwells, error", [
    ([30e-9] * 13, "level 0 (0.050 V): v(src) stays on the level past the end of its hold"),
    (truth.UNEVEN["dwells"][::-1], "level 0 (0.050 V): v(src) stays on the level past the end"),
    (truth.UNEVEN["dwells"][:2][::-1] + truth.UNEVEN["dwells"][2:], "level 0 (0.050 V): v(src) stays"),
    ([70e-9] + truth.UNEVEN["dwells"][1:-1] + [16e-9], "level 0 (0.050 V): v(src) runs from 0.0500 V to 0.1000 V"),
])
def test_sweep_holds_off_the_deck_fail(capsys, tmp_path, dwells, error):
    assert error in fails(capsys, "sweep", folder(tmp_path, "sweep_uneven"), *uneven_options(dwells))


def test_sweep_dwell_count_must_match(capsys, tmp_path):
    dwells = truth.UNEVEN["dwells"][:12]
    error = fails(capsys, "sweep", folder(tmp_path, "sweep_uneven"), *uneven_options(dwells))
    assert "12 dwell times for 13 levels" in error


def test_sweep_without_source_fails(capsys, tmp_path):
    directory = folder(tmp_path, "sine_binary", {"floor.raw": "sweep.raw"})
    error = fails(capsys, "sweep", directory, "--stop", "200n", "--start", "20n", "--dwell", "13n",
                  "--settle", "2n")
    assert "v(src)" in error


# deadband
@pytest.mark.parametrize("case, width", [
    ("deadband_three", 0.3),
    ("deadband_none", 0.0),
    ("deadband_gap", 0.1),
])
def test_deadband_width(capsys, tmp_path, case, width):
    figures = passes(capsys, "deadband", folder(tmp_path, case), "--stop", "350n", *SWEEP_OPTIONS)
    assert figures["width_v"] == pytest.approx(width, abs=1e-9)


# wake
WAKE_OPTIONS = ["--stop", "600n", "--ref-from", "100n", "--ref-to", "250n"]
WAKE_LABELS = ("low", "mid", "top")


def wake_settle(case, label):
    run = truth.WAKE_RUNS[case]
    ramp = run[label]["ramp"]
    outside = [index for index, ratio in enumerate(ramp) if abs(ratio - 1) > 0.01]
    start = truth.wake_edges(run, label)[outside[-1] + 1 if outside else 0]
    if run.get("inverted"):
        start += truth.WAKE["high"]
    return (start - truth.WAKE["release"]) * 1e9


@pytest.mark.parametrize("case", ["wake_ramp", "wake_inverted"])
def test_wake_settling(capsys, tmp_path, case):
    figures = passes(capsys, "wake", folder(tmp_path, case), *WAKE_OPTIONS)
    for label in WAKE_LABELS:
        assert figures[f"{label}_settle_ns"] == pytest.approx(wake_settle(case, label), abs=1e-6)
    assert figures["settle_ns"] == figures["mid_settle_ns"]


def test_wake_figures(capsys, tmp_path):
    run = truth.WAKE_RUNS["wake_ramp"]
    figures = passes(capsys, "wake", folder(tmp_path, "wake_ramp"), *WAKE_OPTIONS)
    for label in WAKE_LABELS:
        ramp = run[label]["ramp"]
        assert figures[f"{label}_f_mhz"] == pytest.approx(truth.WAKE["rates"][label] / 1e6, rel=1e-9)
        assert figures[f"{label}_first_edge_ns"] == pytest.approx(run[label]["delay"] * 1e9, abs=1e-6)
        assert figures[f"{label}_peak"] == pytest.approx(max(ramp), rel=1e-6)
        assert figures[f"{label}_peak_cycle"] == ramp.index(max(ramp)) + 1
        assert figures[f"{label}_phase_cycles"] == pytest.approx(truth.wake_phase(run, label), abs=1e-6)
    phases = [truth.wake_phase(run, label) for label in WAKE_LABELS]
    assert figures["phase_cycles"] == pytest.approx(max(abs(phase) for phase in phases), abs=1e-6)


@pytest.mark.parametrize("case, worst, sign", [("wake_lag", "low", -1), ("wake_lead", "top", 1)])
def test_wake_largest_phase_either_sign(capsys, tmp_path, case, worst, sign):
    run = truth.WAKE_RUNS[case]
    figures = passes(capsys, "wake", folder(tmp_path, case), *WAKE_OPTIONS)
    phases = {label: truth.wake_phase(run, label) for label in WAKE_LABELS}
    assert max(phases, key=lambda label: abs(phases[label])) == worst
    assert np.sign(phases[worst]) == sign
    assert figures[f"{worst}_phase_cycles"] == pytest.approx(phases[worst], abs=1e-6)
    assert figures["phase_cycles"] == pytest.approx(abs(phases[worst]), abs=1e-6)


def test_wake_rising_edges_matter(capsys, tmp_path):
    ramp = passes(capsys, "wake", folder(tmp_path, "wake_ramp"), *WAKE_OPTIONS)
    flipped = passes(capsys, "wake", folder(tmp_path, "wake_inverted"), *WAKE_OPTIONS)
    for label in WAKE_LABELS:
        assert (flipped[f"{label}_first_edge_ns"] - ramp[f"{label}_first_edge_ns"] ==
                pytest.approx(truth.WAKE["high"] * 1e9, abs=1e-6))


def test_wake_never_settles(capsys, tmp_path):
    error = fails(capsys, "wake", folder(tmp_path, "wake_never"), *WAKE_OPTIONS)
    assert "wake_mid.raw" in error and "never settles" in error


def test_wake_entered_from_a_stopped_ring_fails(capsys, tmp_path):
    error = fails(capsys, "wake", folder(tmp_path, "wake_stopped"), *WAKE_OPTIONS)
    assert "wake_mid.raw" in error and "stopped" in error


def test_wake_ends_before_settling(capsys, tmp_path):
    error = fails(capsys, "wake", folder(tmp_path, "wake_late"), *WAKE_OPTIONS)
    assert "fewer than 4" in error


def test_wake_inputs_swapped_fail(capsys, tmp_path):
    directory = folder(tmp_path, "wake_ramp", {"wake_low.raw": "wake_top.raw",
                                               "wake_top.raw": "wake_low.raw"})
    error = fails(capsys, "wake", directory, *WAKE_OPTIONS)
    assert "v(src)" in error


def test_wake_reference_window_after_entry_fails(capsys, tmp_path):
    error = fails(capsys, "wake", folder(tmp_path, "wake_ramp"), "--stop", "600n", "--ref-from", "100n",
                  "--ref-to", "260n")
    assert "reference window" in error


def test_wake_timing_for_each_input(capsys, tmp_path):
    same = passes(capsys, "wake", folder(tmp_path, "wake_ramp"), *WAKE_OPTIONS)
    each = passes(capsys, "wake", folder(tmp_path, "wake_ramp"), "--stop", "600n", "600n", "600n",
                  "--ref-from", "100n", "150n", "200n", "--ref-to", "250n", "240n", "250n")
    assert each == same


@pytest.mark.parametrize("options, error", [
    (["--stop", "600n", "600n", "610n"], "wake_top.raw: ends at 600.0000 ns"),
    (["--stop", "600n", "--ref-to", "250n", "260n", "250n"], "wake_mid.raw: the reference window"),
    (["--stop", "600n", "600n"], "--stop takes one value or 3, not 2"),
])
def test_wake_timing_goes_to_its_own_input(capsys, tmp_path, options, error):
    defaults = {"--ref-from": ["100n"], "--ref-to": ["250n"]}
    arguments = list(options)
    for name, value in defaults.items():
        if name not in arguments:
            arguments += [name, *value]
    assert error in fails(capsys, "wake", folder(tmp_path, "wake_ramp"), *arguments)


@pytest.mark.parametrize("label", WAKE_LABELS)
def test_wake_truncated_file_fails(capsys, tmp_path, label):
    directory = folder(tmp_path, "wake_ramp")
    path = directory / f"wake_{label}.raw"
    path.write_bytes(path.read_bytes()[:-300])
    error = fails(capsys, "wake", directory, *WAKE_OPTIONS)
    assert "truncated" in error


def test_wake_garbled_file_fails(capsys, tmp_path):
    directory = folder(tmp_path, "wake_ramp")
    path = directory / "wake_top.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pts:", 1))
    fails(capsys, "wake", directory, *WAKE_OPTIONS)


def test_wake_missing_input_fails(capsys, tmp_path):
    directory = folder(tmp_path, "wake_ramp")
    (directory / "wake_low.raw").unlink()
    error = fails(capsys, "wake", directory, *WAKE_OPTIONS)
    assert "wake_low.raw" in error


# pulse, the wake runs of the wake cases with a stop that follows the hold
PULSE_OPTIONS = ["--after", "300n", "--ref-from", "100n", "--ref-to", "250n"]


def test_pulse_judges_the_slowest_and_worst_input(capsys, tmp_path):
    run = truth.WAKE_RUNS["wake_lag"]
    wake = passes(capsys, "wake", folder(tmp_path, "wake_lag"), *WAKE_OPTIONS)
    pulse = passes(capsys, "pulse", folder(tmp_path, "wake_lag"), "--inputs", "low", "mid", *PULSE_OPTIONS)
    for label in ("low", "mid"):
        for name in ("f_mhz", "first_edge_ns", "settle_ns", "peak", "peak_cycle", "phase_cycles"):
            assert pulse[f"{label}_{name}"] == wake[f"{label}_{name}"]
        hold = truth.WAKE["release"] - truth.WAKE["entry"]
        assert pulse[f"{label}_hold_ns"] == pytest.approx(hold * 1e9, abs=1e-6)
    assert not any(name.startswith("top_") for name in pulse)
    assert pulse["settle_ns"] == max(wake["low_settle_ns"], wake["mid_settle_ns"])
    assert pulse["settle_ns"] != wake["settle_ns"]
    assert pulse["phase_cycles"] == pytest.approx(abs(truth.wake_phase(run, "low")), abs=1e-6)


def test_pulse_runs_the_top_alone(capsys, tmp_path):
    wake = passes(capsys, "wake", folder(tmp_path, "wake_lead"), *WAKE_OPTIONS)
    pulse = passes(capsys, "pulse", folder(tmp_path, "wake_lead"), "--inputs", "top", *PULSE_OPTIONS)
    assert pulse["settle_ns"] == wake["top_settle_ns"]
    assert pulse["phase_cycles"] == wake["phase_cycles"]


@pytest.mark.parametrize("options, error", [
    (["--inputs", "low", "mid", "--after", "300n", "301n"], "wake_mid.raw: ends at 600.0000 ns, before 301.0000 ns"),
    (["--inputs", "low", "low", "--after", "300n"], "name one input twice"),
    (["--inputs", "low", "mid", "--after", "300n", "300n", "300n"], "--after takes one value or 2, not 3"),
    (["--inputs", "lowest", "--after", "300n"], "invalid choice"),
])
def test_pulse_options(capsys, tmp_path, options, error):
    arguments = [*options, "--ref-from", "100n", "--ref-to", "250n"]
    assert error in fails(capsys, "pulse", folder(tmp_path, "wake_ramp"), *arguments)


# pd
def pd_expected(case):
    window = truth.PD["end"] - truth.PD["start"]
    currents, bumps = [], []
    for first, last, spike, bump in truth.PD_RUNS[case].values():
        currents.append((first + last) / 2 + spike * truth.PD["spike_half"] / window)
        bumps.append(bump)
    return max(currents) * 1e9, max(bumps)


@pytest.mark.parametrize("case, current, clock", [("pd_first", 160, 0.08), ("pd_last", 170, 0.07)])
def test_pd_largest_current(capsys, tmp_path, case, current, clock):
    figures = passes(capsys, "pd", folder(tmp_path, case), "--stop", "300n", "--from", "200n",
                     "--to", "300n")
    assert figures["idd_na"] == pytest.approx(current, rel=1e-6)
    assert figures["clk_v"] == pytest.approx(clock, abs=1e-9)
    assert (figures["idd_na"], figures["clk_v"]) == pytest.approx(pd_expected(case), rel=1e-6)


# push
def test_push(capsys, tmp_path):
    figures = passes(capsys, "push", folder(tmp_path, "push"), "--stop", "100n", "--from", "20n")
    rates = {name: rate for name, (_, rate, _) in truth.PUSH["files"].items()}
    expected = abs(rates["push_high"] - rates["push_low"]) / rates["push_nom"] * 100 / 4
    assert figures["pct_per_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["pct_per_pct"] == pytest.approx(1.0, rel=1e-6)

    # 16 MHz over 4 % of 1.2 V, and 110 uA at 400 MHz
    assert figures["df_mhz_per_mv"] == pytest.approx(16 / 48, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(110, rel=1e-9)
    assert figures["charge_fc"] == pytest.approx(275, rel=1e-6)


def test_push_falling_with_supply_keeps_its_sign(capsys, tmp_path):
    directory = folder(tmp_path, "push", {"push_low.raw": "push_high.raw", "push_high.raw": "push_low.raw"})
    figures = passes(capsys, "push", directory, "--stop", "100n", "--from", "20n")
    assert figures["df_mhz_per_mv"] == pytest.approx(-16 / 48, rel=1e-6)
    assert figures["pct_per_pct"] == pytest.approx(1.0, rel=1e-6)


def test_push_without_supply_fails(capsys, tmp_path):
    directory = folder(tmp_path, "square", {"floor.raw": "push_low.raw"})
    for name in ("push_nom", "push_high"):
        shutil.copy(directory / "push_low.raw", directory / f"{name}.raw")
    error = fails(capsys, "push", directory, "--stop", "100n", "--from", "10n")
    assert "no vector i(vdd)" in error


# input
def test_input_capacitance(capsys, tmp_path):
    figures = passes(capsys, "input", folder(tmp_path, "input_ok"))
    for label, (_, capacitance, _) in truth.INPUT_RUNS.items():
        assert figures[f"{label}_ff"] == pytest.approx(capacitance * 1e15, rel=1e-9)
    assert figures["vin_ff"] == pytest.approx(24, rel=1e-9)


def test_input_conductance_noted(capsys, tmp_path):
    code, captured = measure(capsys, "input", folder(tmp_path, "input_ok"))
    assert code == 0
    assert "vin at 0.6 V: 24.00 fF at 1 MHz, 24.00 fF at 3.16 MHz" in captured.out
    assert "2.000 nS at 1 MHz" in captured.out


def test_input_missing_run_fails(capsys, tmp_path):
    directory = folder(tmp_path, "input_ok")
    (directory / "input_pd_off.raw").unlink()
    error = fails(capsys, "input", directory)
    assert "input_pd_off.raw" in error


def test_input_needs_an_ac_plot(capsys, tmp_path):
    directory = folder(tmp_path, "input_ok")
    shutil.copy(CASES / "sine_binary.floor.raw", directory / "input_vin_mid.raw")
    error = fails(capsys, "input", directory)
    assert "no complex AC plot" in error


# ramp
RAMP_OPTIONS = ["--stop", "300n", "--from", "150n", "--to", "300n"]


@pytest.mark.parametrize("case, error", [
    ("ramp_slow", 1.0),
    ("ramp_fast", 2.0),
    ("ramp_late", 0.0),
])
def test_ramp_error(capsys, tmp_path, case, error):
    figures = passes(capsys, "ramp", folder(tmp_path, case), *RAMP_OPTIONS)
    (_, steady), (_, ramped) = truth.RAMP_RUNS[case]
    assert figures["f_dc_mhz"] == pytest.approx(steady / 1e6, rel=1e-9)
    assert figures["f_ramp_mhz"] == pytest.approx(ramped / 1e6, rel=1e-9)
    assert figures["error_pct"] == pytest.approx(error, rel=1e-9, abs=1e-9)


def test_ramp_error_is_relative_to_the_dc_run(capsys, tmp_path):
    # swapped files give 3/153 instead of 3/150
    directory = folder(tmp_path, "ramp_fast", {"ramp_dc.raw": "ramp_up.raw",
                       "ramp_up.raw": "ramp_dc.raw"})
    figures = passes(capsys, "ramp", directory, *RAMP_OPTIONS)
    assert figures["error_pct"] == pytest.approx(3 / 153 * 100, rel=1e-6)


def test_ramp_window_matters(capsys, tmp_path):
    figures = passes(capsys, "ramp", folder(tmp_path, "ramp_late"), "--stop", "300n", "--from",
                     "10n", "--to", "300n")
    assert figures["error_pct"] > 5


@pytest.mark.parametrize("starts, error", [(["150n", "100n"], 0.0), (["10n", "150n"], None)])
def test_ramp_window_for_each_run(capsys, tmp_path, starts, error):
    # the DC run of ramp_late is fast before 150 ns, its ramped run steady from 100 ns
    figures = passes(capsys, "ramp", folder(tmp_path, "ramp_late"), "--stop", "300n", "--from", *starts,
                     "--to", "300n")
    if error is None:
        assert figures["error_pct"] > 5
    else:
        assert figures["error_pct"] == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("stops, error", [
    (["300n", "350n"], "ramp_up.raw: ends at 300.0000 ns"),
    (["350n", "300n"], "ramp_dc.raw: ends at 300.0000 ns"),
    (["300n", "300n", "300n"], "--stop takes one value or 2, not 3"),
])
def test_ramp_stop_for_each_run(capsys, tmp_path, stops, error):
    assert error in fails(capsys, "ramp", folder(tmp_path, "ramp_slow"), "--stop", *stops, "--from", "150n",
                          "--to", "300n")


def test_ramp_stopped_ring_fails(capsys, tmp_path):
    error = fails(capsys, "ramp", folder(tmp_path, "ramp_stopped"), *RAMP_OPTIONS)
    assert "ramp_up.raw" in error and "four whole cycles" in error


@pytest.mark.parametrize("missing", ["ramp_dc.raw", "ramp_up.raw"])
def test_ramp_missing_file_fails(capsys, tmp_path, missing):
    directory = folder(tmp_path, "ramp_slow")
    (directory / missing).unlink()
    error = fails(capsys, "ramp", directory, *RAMP_OPTIONS)
    assert missing in error


@pytest.mark.parametrize("damaged", ["ramp_dc.raw", "ramp_up.raw"])
def test_ramp_truncated_file_fails(capsys, tmp_path, damaged):
    directory = folder(tmp_path, "ramp_slow")
    blob = (directory / damaged).read_bytes()
    (directory / damaged).write_bytes(blob[:-200])
    error = fails(capsys, "ramp", directory, *RAMP_OPTIONS)
    assert "truncated" in error


def test_ramp_garbled_file_fails(capsys, tmp_path):
    directory = folder(tmp_path, "ramp_slow")
    blob = (directory / "ramp_up.raw").read_bytes()
    (directory / "ramp_up.raw").write_bytes(blob.replace(b"Flags: real", b"Flags: ????", 1))
    error = fails(capsys, "ramp", directory, *RAMP_OPTIONS)
    assert "neither real nor complex" in error


def test_ramp_run_cut_short_fails(capsys, tmp_path):
    error = fails(capsys, "ramp", folder(tmp_path, "ramp_slow"), "--stop", "350n", "--from",
                  "150n", "--to", "300n")
    assert "before the stop time" in error


# startup
@pytest.mark.parametrize("case, current", [("startup_first", 1.8), ("startup_last", 1.6)])
def test_startup_smallest_current(capsys, tmp_path, case, current):
    case_truth = truth.STARTUP[case]
    figures = passes(capsys, "startup", folder(tmp_path, case), "--stop", "15u", "--at", "4u",
                     "8.5u", "14u")
    load = np.array(case_truth["load"]).T
    kick = np.array(case_truth["kick"]).T
    times = truth.STARTUP["at"]
    assert figures["iref_ua"] == pytest.approx(min(np.interp(times, *load)) * 1e6, rel=1e-9)
    assert figures["iref_ua"] == pytest.approx(current, rel=1e-9)
    assert figures["kick_v"] == pytest.approx(np.interp(times[-1], *kick), abs=1e-12)


def test_startup_times_must_rise(capsys, tmp_path):
    fails(capsys, "startup", folder(tmp_path, "startup_first"), "--stop", "15u", "--at", "8u", "4u")


# handover
def handover_expected():
    known = truth.HANDOVER
    lift, gain, clip, vgs1 = known["lift"], known["gain"], known["clip"], known["vgs1"]
    top = 1.2 - 0.15
    v1_top = gain * (top - vgs1)
    r3_clip = lift + 0.95 * clip / gain
    r1_on = vgs1 + 0.05 * v1_top / gain
    return {
        "r3_on_v": lift + 0.05 * clip / gain,
        "r3_clip_v": r3_clip,
        "r1_on_v": r1_on,
        "overlap_v": r3_clip - r1_on,
        "lift_v": lift + 0.5 * clip / gain - 0.5 * clip,
        "vclip_v": clip,
        "vgs1_v": top - v1_top,
        # one path conducts at the ends of the range, both at the handover
        "slope_ratio": 0.5,
    }


@pytest.mark.parametrize("case", ["handover_ok", "handover_bare"])
def test_handover_edges(capsys, tmp_path, case):
    figures = passes(capsys, "handover", folder(tmp_path, case), "--stop", "1.2")
    expected = handover_expected()
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_handover_coarse_step_fails(capsys, tmp_path):
    error = fails(capsys, "handover", folder(tmp_path, "handover_coarse"), "--stop", "1.2")
    assert "step" in error


def test_handover_short_range_fails(capsys, tmp_path):
    error = fails(capsys, "handover", folder(tmp_path, "handover_short"), "--stop", "1.0")
    assert "cover" in error


# broken files
def test_truncated_binary_fails(capsys, tmp_path):
    blob = (CASES / "sine_binary.floor.raw").read_bytes()
    (tmp_path / "floor.raw").write_bytes(blob[:-100])
    error = fails(capsys, "floor", tmp_path, "--stop", "150n", "--from", "20n")
    assert "declares" in error


def test_truncated_ascii_fails(capsys, tmp_path):
    lines = (CASES / "sine_ascii.floor.raw").read_text().splitlines(keepends=True)
    (tmp_path / "floor.raw").write_text("".join(lines[:-40]))
    error = fails(capsys, "floor", tmp_path, "--stop", "150n", "--from", "20n")
    assert "declares" in error


@pytest.mark.parametrize("case", ["sine_binary", "sine_ascii"])
def test_more_data_than_declared_fails(capsys, tmp_path, case):
    blob = (CASES / f"{case}.floor.raw").read_bytes()
    declared = re.search(rb"No\. Points: (\d+)", blob)
    fewer = str(int(declared.group(1)) - 3).encode()
    (tmp_path / "floor.raw").write_bytes(blob.replace(declared.group(0), b"No. Points: " + fewer, 1))
    fails(capsys, "floor", tmp_path, "--stop", "150n", "--from", "20n")


def test_garbled_header_fails(capsys, tmp_path):
    blob = (CASES / "sine_binary.floor.raw").read_bytes()
    (tmp_path / "floor.raw").write_bytes(blob.replace(b"No. Variables: 2", b"No. Variables: two", 1))
    fails(capsys, "floor", tmp_path, "--stop", "150n", "--from", "20n")


def test_not_a_raw_file_fails(capsys, tmp_path):
    (tmp_path / "floor.raw").write_text("* a deck, not a raw file\n")
    fails(capsys, "floor", tmp_path, "--stop", "150n", "--from", "20n")


def test_ends_before_stop_fails(capsys, tmp_path):
    error = fails(capsys, "floor", folder(tmp_path, "sine_binary"), "--stop", "250n", "--from",
                  "20n")
    assert "before the stop time" in error


def test_stop_within_one_picosecond_passes(capsys, tmp_path):
    passes(capsys, "floor", folder(tmp_path, "sine_binary"), "--stop", "200.0009n", "--from", "20n")


def test_missing_file_fails(capsys, tmp_path):
    error = fails(capsys, "floor", tmp_path, "--stop", "200n", "--from", "20n")
    assert "floor.raw" in error


def test_complex_plot_fails(capsys, tmp_path):
    error = fails(capsys, "floor", folder(tmp_path, "complex"), "--stop", "200n", "--from", "20n")
    assert "complex" in error


def test_window_after_stop_fails(capsys, tmp_path):
    fails(capsys, "floor", folder(tmp_path, "sine_binary"), "--stop", "200n", "--from", "20n",
          "--to", "210n")


# command line
def test_supply_from_environment(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder(tmp_path, "square")))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    code = main(["floor", "--stop", "100n", "--from", "10n"])
    assert code == 0
    assert "f_mhz = 150" in capsys.readouterr().out


def test_no_supply_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    fails(capsys, "floor", folder(tmp_path, "square"), "--stop", "100n", "--from", "10n", vdd=None)


def test_bad_option_fails(capsys, tmp_path):
    fails(capsys, "floor", folder(tmp_path, "square"), "--stop", "100x", "--from", "10n")


@pytest.mark.parametrize("text, value", [
    ("400n", 400e-9), ("2.1u", 2.1e-6), ("50p", 50e-12), ("1.2", 1.2), ("1meg", 1e6),
    ("10ms", 10e-3), ("3e-9", 3e-9), ("0.6us", 0.6e-6),
])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


def test_command_line(tmp_path):
    command = [sys.executable, "-m", "tintune_measure", "floor", "--dir", str(folder(tmp_path,
                                                                                     "square")),
               "--vdd", "1.2", "--stop", "100n", "--from", "10n"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    assert [line for line in done.stdout.splitlines() if "=" in line] == ["f_mhz = 150"]

    command[command.index("--dir") + 1] = str(tmp_path)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert done.stderr.strip()


# ngspice's own files, which need ngspice itself: without it the test fails
def test_ngspice_raw_files(capsys, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(CASES / "ngspice_format.sp", tmp_path)
    (tmp_path / "bin").mkdir()
    (tmp_path / "asc").mkdir()
    subprocess.run(["ngspice", "-b", "ngspice_format.sp"], cwd=tmp_path, capture_output=True,
                   check=True, timeout=120)

    # a branch current is written as i(...), a let vector keeps its type
    names = [name for name, _ in read_raw(tmp_path / "bin" / "main.raw")[0].variables]
    assert names == ["time", "v(clk)", "i(vdd)", "i(iload)"]
    names = [name for name, _ in read_raw(tmp_path / "asc" / "startup.raw")[0].variables]
    assert names == ["time", "i(vload)", "kick"]

    results = []
    for folder in ("bin", "asc"):
        main_figures = passes(capsys, "main", tmp_path / folder, "--stop", "200n", "--from", "20n")
        assert main_figures["f_mhz"] == pytest.approx(100, rel=1e-3)
        # load current 0.1 mA (1 + v(clk)) with v(clk) averaging 0.6 V, plus 6 uA through 200 kohm
        assert main_figures["idd_ma"] == pytest.approx(0.166, rel=1e-3)
        startup_figures = passes(capsys, "startup", tmp_path / folder, "--stop", "200n",
                                 "--at", "50n", "102.5n")
        assert startup_figures["iref_ua"] == pytest.approx(6, rel=1e-6)
        assert startup_figures["kick_v"] == pytest.approx(0.6, abs=1e-3)
        results.append((main_figures, startup_figures))
    assert results[0][0] == pytest.approx(results[1][0], rel=1e-6)
