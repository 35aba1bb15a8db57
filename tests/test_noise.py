"""Known-answer tests of the jitter estimate on the generated cases in tests/cases/."""

import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_noise_cases as truth  # noqa: E402
from tintune_measure import MeasureError, noise  # noqa: E402

_spec = importlib.util.spec_from_file_location("noise_record", ROOT / "doc" / "noise.py")
record = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(record)


# helpers
def corner(tmp_path, low="noise_low", high="noise_high", spectra="noise_ok", bias="noise_ok",
           contributions="noise_ok"):
    """Run folders of one corner as doc/noise.py lays them out."""
    target = tmp_path / "corner"
    for name in ("bias", "tran_0.58", "tran_0.62"):
        (target / name).mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"{spectra}.noise_spectra.raw", target / "bias" / "noise_spectra.raw")
    shutil.copy(CASES / f"{bias}.noise_dc.raw", target / "bias" / "noise_dc.raw")
    shutil.copy(CASES / f"{contributions}.noise_contributions.raw",
                target / "bias" / "noise_contributions.raw")
    shutil.copy(CASES / f"{low}.noise_tran.raw", target / "tran_0.58" / "noise_tran.raw")
    shutil.copy(CASES / f"{high}.noise_tran.raw", target / "tran_0.62" / "noise_tran.raw")
    return target


def truncate(path, keep=0.6):
    blob = path.read_bytes()
    path.write_bytes(blob[:int(len(blob) * keep)])


SLOPE = (truth.CLOCK["high"] - truth.CLOCK["low"]) / (truth.BIAS["mean"][2] - truth.BIAS["mean"][0])
RATE = (truth.CLOCK["high"] + truth.CLOCK["low"]) / 2


# noise arithmetic
def test_current_psd_splits_common_and_own():
    spectra = noise.read_spectra(CASES / "noise_ok.noise_spectra.raw")
    current, common, own = noise.current_psd(spectra)
    assert current == pytest.approx(truth.expected_current_power(), rel=1e-9)
    assert common == pytest.approx(truth.common(), rel=1e-9)
    expected_own = (truth.SPECTRUM["own_nmos"] + truth.SPECTRUM["own_pmos"]) / 2
    assert own == pytest.approx(np.full(truth.FREQUENCY.size, expected_own), rel=1e-6)


def test_flat_spectrum_phase_noise_and_jitter():
    frequency = truth.FREQUENCY
    level = 5e3
    flat = np.full(frequency.size, level)
    assert noise.phase_noise_dbc(frequency, flat, 1e6) == pytest.approx(
        10 * np.log10(level / 2e12), abs=1e-9)
    assert noise.period_jitter(level, 400e6) == pytest.approx(np.sqrt(level / (2 * 400e6 ** 3)),
                                                              rel=1e-12)
    expected = np.sqrt(level * (1 / 1e6 - 1 / 1e8)) / (2 * np.pi * 400e6)
    assert noise.integrated_jitter(frequency, flat, 400e6, 1e6, 1e8) == pytest.approx(expected,
                                                                                      rel=1e-9)


def test_flicker_spectrum_integrates_exactly():
    frequency = truth.FREQUENCY
    flicker = 1e9 / frequency
    expected = np.sqrt(1e9 / 2 * (1 / 3e5 ** 2 - 1 / 5e7 ** 2)) / (2 * np.pi * 300e6)
    assert noise.integrated_jitter(frequency, flicker, 300e6, 3e5, 5e7) == pytest.approx(expected,
                                                                                         rel=1e-9)


def test_white_level_removes_flicker():
    frequency = truth.FREQUENCY
    spectrum = 4e3 + 2e10 / frequency
    assert noise.white_level(frequency, spectrum, 20e6) == pytest.approx(4e3, rel=1e-3)


@pytest.mark.parametrize("corner_frequency", [1e9, 25e6])
def test_flicker_above_the_white_level_fails(corner_frequency):
    spectrum = 4e3 * (1 + corner_frequency / truth.FREQUENCY)
    with pytest.raises(MeasureError, match="no white part dominates"):
        noise.white_level(truth.FREQUENCY, spectrum, 20e6)


def test_offset_outside_spectrum_fails():
    with pytest.raises(MeasureError, match="outside the spectrum"):
        noise.phase_noise_dbc(truth.FREQUENCY, np.ones(truth.FREQUENCY.size), 2e9)


# one corner end to end
def test_corner_figures(tmp_path):
    figures = record.figures(corner(tmp_path), 1.2)
    current = truth.expected_current_power()
    frequency_power = SLOPE ** 2 * current

    assert figures["rate"] == pytest.approx(RATE, rel=1e-6)
    assert figures["slope"] == pytest.approx(SLOPE, rel=1e-6)
    assert figures["control"] == pytest.approx(truth.BIAS["ictl"][1], rel=1e-12)
    assert figures["mean"] == pytest.approx(truth.BIAS["mean"][1], rel=1e-12)
    at_megahertz = frequency_power[np.argmin(np.abs(truth.FREQUENCY - 1e6))]
    assert figures["phase_noise"][1] == pytest.approx(10 * np.log10(at_megahertz / 2e12), abs=1e-6)

    white = SLOPE ** 2 * (truth.SPECTRUM["white"] + (truth.SPECTRUM["own_nmos"] +
                                                     truth.SPECTRUM["own_pmos"]) / 2)
    assert figures["white"] == pytest.approx(white, rel=1e-3)
    assert figures["period_jitter"] == pytest.approx(np.sqrt(white / (2 * RATE ** 3)), rel=1e-3)

    low, high = record.BAND
    phase = SLOPE ** 2 * (white / SLOPE ** 2 * (1 / low - 1 / high) +
                          truth.SPECTRUM["flicker"] / 2 * (1 / low ** 2 - 1 / high ** 2))
    assert figures["integrated_jitter"] == pytest.approx(np.sqrt(phase) / (2 * np.pi * RATE), rel=1e-3)


def test_swapped_clock_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match="does not speed up"):
        record.figures(corner(tmp_path, low="noise_high", high="noise_low"), 1.2)


@pytest.mark.parametrize("case", ["noise_ok", "noise_reversed"])
def test_contributions_largest_first(case):
    shares = noise.contributions(CASES / f"{case}.noise_contributions.raw", truth.CONTRIBUTION_AT)
    assert [path for path, _ in shares] == list(truth.SHARES)
    assert [share for _, share in shares] == pytest.approx(list(truth.SHARES.values()), rel=1e-6)


def test_contributions_that_do_not_add_up_fail():
    with pytest.raises(MeasureError, match="add up to 0.900"):
        noise.contributions(CASES / "noise_short.noise_contributions.raw", truth.CONTRIBUTION_AT)


# missing and garbled inputs
def test_unlike_stages_fail():
    spectra = noise.read_spectra(CASES / "noise_unlike.noise_spectra.raw")
    with pytest.raises(MeasureError, match="NMOS read-outs is noisier"):
        noise.current_psd(spectra)


def test_missing_read_out_fails():
    with pytest.raises(MeasureError, match="no vector p5"):
        noise.read_spectra(CASES / "noise_no_p5.noise_spectra.raw")


def test_nan_in_spectrum_fails():
    with pytest.raises(MeasureError, match="NaN"):
        noise.read_spectra(CASES / "noise_nan.noise_spectra.raw")


def test_narrow_spectrum_fails():
    with pytest.raises(MeasureError, match="not over 1000 Hz to 1e"):
        noise.read_spectra(CASES / "noise_narrow.noise_spectra.raw")


def test_sweep_at_other_inputs_fails():
    with pytest.raises(MeasureError, match="sweep runs over"):
        noise.read_bias(CASES / "noise_off_grid.noise_dc.raw")


@pytest.mark.parametrize("name", ["bias/noise_spectra.raw", "bias/noise_dc.raw",
                                  "bias/noise_contributions.raw", "tran_0.62/noise_tran.raw"])
def test_truncated_input_fails(tmp_path, name):
    folder = corner(tmp_path)
    truncate(folder / name)
    with pytest.raises(MeasureError):
        record.figures(folder, 1.2)


@pytest.mark.parametrize("name", ["bias/noise_spectra.raw", "tran_0.58/noise_tran.raw"])
def test_missing_input_fails(tmp_path, name):
    folder = corner(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        record.figures(folder, 1.2)


# record
def test_record_marks_failed_corner(tmp_path):
    results = {"tt": record.figures(corner(tmp_path), 1.2)}
    path = tmp_path / "noise.md"
    record.record(results, {"ss_hot": ["bias: ngspice exits with 1"]}, path)
    text = path.read_text()
    assert "make noise" in text
    assert "| f0 at VIN = 0.6 V (MHz) | 415.0 | failed | failed | failed |" in text
    assert "- ss_hot: bias: ngspice exits with 1" in text
    assert "Every run finished" not in text


def test_bias_copy_matches_ring():
    assert record.check_copy() == []


def test_bias_copy_with_other_size_fails(tmp_path, monkeypatch):
    bench = tmp_path / "noise.sp"
    text = record.BENCH.read_text()
    line = "xtop3 top3 pbias vdd vdd sg13_lv_pmos w=6u l=0.36u ng=2"
    assert line in text
    bench.write_text(text.replace(line, line.replace("w=6u", "w=3u")))
    monkeypatch.setattr(record, "BENCH", bench)
    assert record.check_copy() == ["xtop3 is sg13_lv_pmos l=0.36u ng=2 w=3u in the bench but "
                                   "sg13_lv_pmos l=0.36u ng=2 w=6u in the ring"]
