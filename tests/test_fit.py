"""Known-answer tests of the model's fit."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tintune_model import equations, fit, parameters  # noqa: E402

TRUE = parameters.read(ROOT / "tests" / "cases" / "model_tt.params")
PATHS = {"g_r3": 14e-6, "v_r3": -0.18, "s_r3": 0.08, "i_r3_max": 13e-6, "c_r3": 0.8e-6,
         "g_r1": 20e-6, "v_r1": 0.25, "s_r1": 0.05, "i_r1_max": 30e-6, "c_r1": 0.3e-6}
VIN = np.arange(0, 1.2001, 0.005)


def test_converter_recovers_both_paths():
    # R1 opens to 19 uA at 1.2 V, far under its 30 uA clip, so only its clip parameters are set by rule
    r3 = equations.path_r3(VIN, PATHS)
    r1 = equations.path_r1(VIN, PATHS)
    fitted, worst = fit.converter(VIN, r3 + r1, 1.8e-6, r1 / (r1 + r3))
    assert worst < 1e-4
    for name, value in PATHS.items():
        if name in ("i_r1_max", "c_r1"):
            continue
        assert fitted[name] == pytest.approx(value, rel=0.02, abs=2e-9), name
    assert fitted["i_r1_max"] == pytest.approx(2 * r1[-1], rel=1e-12)
    assert fitted["c_r1"] == pytest.approx(0.01 * r1[-1], rel=1e-12)


# A path that bends near the top without reaching its clip: the clip's middle (open current 22 uA)
# lies beyond the 19 uA that the path opens to at 1.2 V, where the slope is still 0.73 of its peak.
BENT = {"g_r1": 20e-6, "v_r1": 0.25, "s_r1": 0.05, "i_r1_max": 22e-6, "c_r1": 3e-6}


def bent_path():
    return equations.path_r1(VIN, BENT) / 1e-6


def test_clip_rule_on_a_bent_path():
    current = bent_path()
    clip, knee = fit.clip_from_bend(VIN, current)
    # the rule reads the bend from two slopes, so it lands near the generating values
    assert clip == pytest.approx(22, rel=0.1)
    assert knee == pytest.approx(3, rel=0.25)

    # the top point lies on the fixed clip, with the slope share of the data there
    slope = np.gradient(current, VIN)
    share = slope[-1] / slope.max()
    assert clip - knee * np.log1p(np.exp(np.log(share / (1 - share)))) == pytest.approx(current[-1], rel=1e-12)


def test_bent_path_keeps_the_rule_values():
    current = bent_path()
    values = fit._path(VIN, current, np.ones_like(VIN), "R1")
    assert values[3:] == list(fit.clip_from_bend(VIN, current))
    fitted = equations.follower(VIN, *values)
    assert np.max(np.abs(fitted - current)) < 0.02 * current.max()


def test_clipping_path_is_fitted_in_full():
    # R3 clips at 13 uA inside the sweep, so all five terms are fitted
    current = equations.path_r3(VIN, PATHS) / 1e-6
    assert fit.clip_from_bend(VIN, current) is None
    values = fit._path(VIN, current, np.ones_like(VIN), "R3")
    assert values[3] == pytest.approx(13, rel=0.02)
    assert values[4] == pytest.approx(0.8, rel=0.05)


FIT_SCRIPT = """
import sys
import numpy as np
sys.path.insert(0, {root!r})
from tintune_model import equations, fit, parameters
vin = np.arange(0, 1.2001, 0.005)
paths = {paths!r}
r3 = equations.path_r3(vin, paths)
r1 = equations.path_r1(vin, paths)
fitted, _ = fit.converter(vin, r3 + r1, 1.8e-6, r1 / (r1 + r3))
print(repr(fitted["i_r1_max"]), repr(fitted["c_r1"]))
values = dict.fromkeys(parameters.NAMES, 1.0)
values.update(fitted)
parameters.write({path!r}, values)
print(open({path!r}).read())
"""


def test_clip_parameters_follow_no_numerical_library(tmp_path):
    # the same data fitted under two OpenBLAS kernels gives the same R1 clip parameters to the last
    # bit, and the same parameter file
    paths = dict(PATHS, **{key: value for key, value in BENT.items()})
    printed = []
    for kernel in ("Haswell", "Prescott"):
        script = FIT_SCRIPT.format(root=str(ROOT), paths=paths, path=str(tmp_path / f"{kernel}.params"))
        environment = dict(os.environ, OPENBLAS_CORETYPE=kernel)
        done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, env=environment)
        assert done.returncode == 0, done.stderr
        printed.append(done.stdout)
    assert printed[0] == printed[1]


def test_converter_share_sets_which_path_is_which():
    # swapping the share swaps the turn-on voltages
    r3 = equations.path_r3(VIN, PATHS)
    r1 = equations.path_r1(VIN, PATHS)
    fitted, _ = fit.converter(VIN, r3 + r1, 1.8e-6, r3 / (r1 + r3))
    assert fitted["v_r3"] == pytest.approx(PATHS["v_r1"], abs=5e-3)
    assert fitted["v_r1"] == pytest.approx(PATHS["v_r3"], abs=5e-3)


def test_converter_share_outside_zero_to_one_fails():
    current = equations.converter_current(VIN, PATHS)
    with pytest.raises(fit.FitError, match="outside 0 to 1"):
        fit.converter(VIN, current, 1.8e-6, np.full_like(VIN, 1.2))


def test_converter_without_current_fails():
    with pytest.raises(fit.FitError, match="no current"):
        fit.converter(VIN, np.zeros_like(VIN), 1.8e-6, np.full_like(VIN, 0.5))


def test_ring_law_recovers_its_parameters():
    current = np.array([5e-6, 11e-6, 21e-6, 31e-6, 36e-6])
    fitted, worst = fit.ring_law(current, equations.ring_frequency(current, TRUE))
    assert worst < 1e-6
    for name in ("f_unit", "alpha", "i_sat"):
        assert fitted[name] == pytest.approx(TRUE[name], rel=1e-3), name


def test_ring_law_needs_four_points():
    current = np.array([5e-6, 20e-6, 36e-6])
    with pytest.raises(fit.FitError, match="at least four"):
        fit.ring_law(current, equations.ring_frequency(current, TRUE))


def test_ring_law_rejects_a_stopped_ring():
    current = np.array([5e-6, 11e-6, 21e-6, 31e-6])
    rates = equations.ring_frequency(current, TRUE)
    rates[1] = 0
    with pytest.raises(fit.FitError, match="positive"):
        fit.ring_law(current, rates)


def first_order_edges(tau, current, release=20e-9, stop=320e-9):
    # edges of a ring whose control current rises in first order, by integrating its phase
    time = np.arange(release, stop, 1e-12)
    rate = equations.ring_frequency(current * (1 - np.exp(-(time - release) / tau)), TRUE)
    phase = np.cumsum(rate) * 1e-12
    return np.interp(np.arange(1, int(phase[-1])), phase, time), release


@pytest.mark.parametrize("tau", [10e-9, 25e-9])
def test_wake_recovers_a_first_order_time_constant(tau):
    current = 20e-6
    edges, release = first_order_edges(tau, current)
    fitted, settle = fit.wake(edges, release, equations.ring_frequency(current, TRUE), current, TRUE)
    # the settling time is read at whole cycles, about 4 ns apart
    assert fitted == pytest.approx(tau, rel=0.1)
    assert settle == pytest.approx(fitted * 4.6, rel=0.15)


def test_wake_that_never_settles_fails():
    current = 20e-6
    edges, release = first_order_edges(20e-9, current)
    with pytest.raises(fit.FitError, match="not settled"):
        fit.wake(edges, release, 1.1 * equations.ring_frequency(current, TRUE), current, TRUE)


def test_wake_with_too_few_cycles_fails():
    with pytest.raises(fit.FitError, match="fewer than five"):
        fit.wake(np.array([30e-9, 34e-9, 38e-9]), 20e-9, 250e6, 20e-6, TRUE)


def test_supply_recovers_its_terms():
    current = np.array([5e-6, 11e-6, 21e-6, 31e-6, 36e-6])
    rate = equations.ring_frequency(current, TRUE)
    drawn = 20e-6 + 3.2 * current + 60e-15 * 1.2 * rate
    fitted, worst = fit.supply(current, rate, 1.2, drawn)
    assert worst < 1e-6
    assert fitted["i_q"] == pytest.approx(20e-6, rel=1e-3)
    assert fitted["k_ctl"] == pytest.approx(3.2, rel=1e-3)
    assert fitted["c_sw"] == pytest.approx(60e-15, rel=1e-3)
