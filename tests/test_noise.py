"""Known-answer tests of the jitter estimate on the generated cases in tests/cases/."""

import shutil
import sys
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_noise_cases as truth  # noqa: E402
from tintune_measure import MeasureError  # noqa: E402
from tintune_model import equations, noise, parameters, spice  # noqa: E402

CORNERS = {corner.name: corner for corner in spice.corners()}


# helpers
def corner(tmp_path, spectra="noise_ok", bias="noise_ok", contributions="noise_ok"):
    """Run folder of one corner as the noise command lays it out."""
    target = tmp_path / "corner"
    (target / "bias").mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"{spectra}.noise_spectra.raw", target / "bias" / "noise_spectra.raw")
    shutil.copy(CASES / f"{bias}.noise_dc.raw", target / "bias" / "noise_dc.raw")
    shutil.copy(CASES / f"{contributions}.noise_contributions.raw",
                target / "bias" / "noise_contributions.raw")
    return target


def parameter_folder(tmp_path, cases):
    """A PARAMS folder with CORNER/tintune.params copied from the named cases."""
    folder = tmp_path / "params"
    for name, case in cases.items():
        (folder / name).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / f"{case}.params", folder / name / parameters.FILE)
    return folder


def truncate(path, keep=0.6):
    blob = path.read_bytes()
    path.write_bytes(blob[:int(len(blob) * keep)])


MODEL = parameters.read(CASES / "noise_tt.params")
CONTROL, MEAN = truth.BIAS["ictl"], truth.BIAS["mean"]
MIRROR = MEAN / CONTROL
# alpha = 1: f = f_unit I / (1 uA (1 + I/i_sat)), so df/dI = f_unit / (1 uA (1 + I/i_sat)^2)
RATE = truth.MODEL["f_unit"] * (CONTROL / 1e-6) / (1 + CONTROL / truth.MODEL["i_sat"])
SLOPE = truth.MODEL["f_unit"] / 1e-6 / (1 + CONTROL / truth.MODEL["i_sat"]) ** 2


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


# ring law
def test_ring_slope_known_answer():
    rate, slope = noise.ring_slope(CONTROL, MODEL)
    assert rate == pytest.approx(RATE, rel=1e-12)
    assert slope == pytest.approx(SLOPE, rel=1e-12)


@pytest.mark.parametrize("alpha", [0.8, 0.93, 1.2])
def test_ring_slope_matches_a_central_difference(alpha):
    model = dict(MODEL, alpha=alpha)
    step = 1e-9
    expected = (equations.ring_frequency(CONTROL + step, model) -
                equations.ring_frequency(CONTROL - step, model)) / (2 * step)
    assert noise.ring_slope(CONTROL, model)[1] == pytest.approx(expected, rel=1e-6)


def test_ring_law_past_its_peak_fails():
    model = dict(MODEL, alpha=0.2, i_sat=1e-6)
    with pytest.raises(MeasureError, match="does not speed up"):
        noise.ring_slope(CONTROL, model)


# one corner end to end
def test_corner_figures(tmp_path):
    figures = noise.figures(corner(tmp_path), MODEL)
    current = truth.expected_current_power()
    frequency_power = SLOPE ** 2 * current / MIRROR ** 2

    assert figures["rate"] == pytest.approx(RATE, rel=1e-12)
    assert figures["slope"] == pytest.approx(SLOPE, rel=1e-12)
    assert figures["control"] == pytest.approx(CONTROL, rel=1e-12)
    assert figures["mean"] == pytest.approx(MEAN, rel=1e-12)
    assert figures["mirror"] == pytest.approx(23 / 21, rel=1e-12)
    at_megahertz = frequency_power[np.argmin(np.abs(truth.FREQUENCY - 1e6))]
    assert figures["phase_noise"][1] == pytest.approx(10 * np.log10(at_megahertz / 2e12), abs=1e-6)

    gain = (SLOPE / MIRROR) ** 2
    white = gain * (truth.SPECTRUM["white"] + (truth.SPECTRUM["own_nmos"] +
                                               truth.SPECTRUM["own_pmos"]) / 2)
    assert figures["white"] == pytest.approx(white, rel=1e-3)
    assert figures["period_jitter"] == pytest.approx(np.sqrt(white / (2 * RATE ** 3)), rel=1e-3)

    low, high = noise.BAND
    phase = white * (1 / low - 1 / high) + gain * truth.SPECTRUM["flicker"] / 2 * (
        1 / low ** 2 - 1 / high ** 2)
    assert figures["integrated_jitter"] == pytest.approx(np.sqrt(phase) / (2 * np.pi * RATE), rel=1e-3)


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


@pytest.mark.parametrize("case", ["noise_off_grid", "noise_three"])
def test_dc_point_at_other_inputs_fails(case):
    with pytest.raises(MeasureError, match="not at 0.6 V alone"):
        noise.read_bias(CASES / f"{case}.noise_dc.raw")


@pytest.mark.parametrize("name", ["bias/noise_spectra.raw", "bias/noise_dc.raw",
                                  "bias/noise_contributions.raw"])
def test_truncated_input_fails(tmp_path, name):
    folder = corner(tmp_path)
    truncate(folder / name)
    with pytest.raises(MeasureError):
        noise.figures(folder, MODEL)


@pytest.mark.parametrize("name", ["bias/noise_spectra.raw", "bias/noise_dc.raw"])
def test_missing_input_fails(tmp_path, name):
    folder = corner(tmp_path)
    (folder / name).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        noise.figures(folder, MODEL)


# parameter files
def test_parameter_file_and_its_corner_line(tmp_path):
    values, first = noise.model_parameters(parameter_folder(tmp_path, {"tt": "noise_tt"}), CORNERS["tt"])
    assert values == MODEL
    assert first == "# fitted at tt, 1.2 V"


def test_missing_parameter_file_fails(tmp_path):
    folder = parameter_folder(tmp_path, {"tt": "noise_tt"})
    with pytest.raises(parameters.ParameterError, match=r"ss_hot/tintune\.params: cannot be read"):
        noise.model_parameters(folder, CORNERS["ss_hot"])


@pytest.mark.parametrize("case, message", [
    ("noise_no_alpha", "missing alpha"),
    ("noise_no_corner", "not '# fitted at CORNER, SUPPLY V'"),
    ("noise_other_corner", "was fitted at ss_hot, 1.14 V, not at tt, 1.2 V"),
])
def test_bad_parameter_file_fails(tmp_path, case, message):
    folder = parameter_folder(tmp_path, {"tt": case})
    with pytest.raises(parameters.ParameterError, match=message):
        noise.model_parameters(folder, CORNERS["tt"])


def test_truncated_parameter_file_fails(tmp_path):
    folder = parameter_folder(tmp_path, {"tt": "noise_tt"})
    truncate(folder / "tt" / parameters.FILE)
    with pytest.raises(parameters.ParameterError, match="tintune.params"):
        noise.model_parameters(folder, CORNERS["tt"])


# record
OLD_RECORD = "an older record\n"


def fitted_folder(tmp_path, skip=()):
    """A PARAMS folder with the tt case's parameters under the first line of every corner."""
    body = (CASES / "noise_tt.params").read_text().split("\n", 1)[1]
    folder = tmp_path / "params"
    for name, corner in CORNERS.items():
        if name in skip:
            continue
        (folder / name).mkdir(parents=True)
        (folder / name / parameters.FILE).write_text(f"# fitted at {name}, {corner.vdd:g} V\n" + body)
    return folder


def run_noise(tmp_path, monkeypatch, folder, failing=()):
    """main() with the bench runs replaced by copies of the cases, failing at the named corners."""
    case = tmp_path / "cases" / "corner"
    if not case.exists():
        corner(tmp_path / "cases")

    def runs(corners, work):
        for one in corners:
            if one.name not in failing:
                shutil.copytree(case, Path(work) / one.name)
        return {name: "bias: ngspice failed: exit status 1" for name in failing}

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(spice, "kit_folder", lambda: tmp_path)
    monkeypatch.setattr(noise, "runs", runs)
    path = tmp_path / "noise.md"
    path.write_text(OLD_RECORD)
    options = SimpleNamespace(params=str(folder), record=str(path), work=str(tmp_path / "work"))
    return noise.main(options), path


def test_record_of_four_corners(tmp_path, monkeypatch):
    code, path = run_noise(tmp_path, monkeypatch, fitted_folder(tmp_path))
    assert code == 0
    text = path.read_text()
    assert "make noise" in text
    assert "| figure | tt | ss_hot | ss_cold | ff_hot | source |" in text
    assert "| f0 at VIN = 0.6 V (MHz) | 347.1 | 347.1 | 347.1 | 347.1 | model (extracted core) |" in text
    assert "| ss_cold | `ss_cold/tintune.params` | `# fitted at ss_cold, 1.14 V` |" in text
    assert "| ff_hot | ff | 1.32 | 85 | bcs |" in text
    assert "Every parameter file was read" in text


def test_missing_parameter_file_leaves_the_record(tmp_path, monkeypatch, capsys):
    folder = fitted_folder(tmp_path, skip=("ss_cold",))
    code, path = run_noise(tmp_path, monkeypatch, folder)
    assert code == 1
    assert path.read_text() == OLD_RECORD
    error = capsys.readouterr().err
    assert f"ss_cold: model parameters: {folder}/ss_cold/tintune.params: cannot be read" in error
    assert "left as it was" in error
    assert not (tmp_path / "work").exists()


def test_no_signoff_run_leaves_the_record(tmp_path, monkeypatch, capsys):
    code, path = run_noise(tmp_path, monkeypatch, tmp_path / "absent")
    assert code == 1
    assert path.read_text() == OLD_RECORD
    assert capsys.readouterr().err.count("cannot be read") == len(CORNERS)


def test_failed_run_leaves_the_record(tmp_path, monkeypatch, capsys):
    code, path = run_noise(tmp_path, monkeypatch, fitted_folder(tmp_path), failing=("ss_hot",))
    assert code == 1
    assert path.read_text() == OLD_RECORD
    assert "noise ss_hot: bias: ngspice failed" in capsys.readouterr().err


def test_unread_figures_leave_the_record(tmp_path, monkeypatch, capsys):
    corner(tmp_path / "cases")
    truncate(tmp_path / "cases" / "corner" / "bias" / "noise_dc.raw")
    code, path = run_noise(tmp_path, monkeypatch, fitted_folder(tmp_path))
    assert code == 1
    assert path.read_text() == OLD_RECORD
    assert "truncated" in capsys.readouterr().err


def test_bias_copy_matches_ring():
    assert noise.check_copy() == []


def test_bias_copy_with_other_size_fails(tmp_path, monkeypatch):
    bench = tmp_path / "noise.sp"
    text = noise.BENCH.read_text()
    line = "xtop3 top3 pbias vdd vdd sg13_lv_pmos w=6u l=0.36u ng=2"
    assert line in text
    bench.write_text(text.replace(line, line.replace("w=6u", "w=3u")))
    monkeypatch.setattr(noise, "BENCH", bench)
    assert noise.check_copy() == ["xtop3 is sg13_lv_pmos l=0.36u ng=2 w=3u in the bench but "
                                   "sg13_lv_pmos l=0.36u ng=2 w=6u in the ring"]
