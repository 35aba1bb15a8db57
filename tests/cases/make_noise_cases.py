"""Generates the synthetic noise-record inputs under tests/cases/ (run: python3 tests/cases/make_noise_cases.py).

Every file written here is generated test input, not a simulation result. The spectra are built
from a common bias part and an own part per starving device with the truth values below, and the
parameter files hold a made-up ring law with alpha = 1, whose slope has a closed form.
"""

import sys

import numpy as np

import make_cases
from make_cases import HERE, VDD, target, write_raw

sys.path.insert(0, str(HERE.parents[1]))
from tintune_model import parameters  # noqa: E402

# the title of every raw file names the script that wrote it
make_cases.GENERATOR = "tests/cases/make_noise_cases.py"

# truth tables
FREQUENCY = np.logspace(3, 9, 121)
SPECTRUM = {"white": 2.5e-23, "flicker": 4e-17, "own_nmos": 6e-24, "own_pmos": 3e-24}
BIAS = {"vin": 0.6, "ictl": 21e-6, "mean": 23e-6}
# only f_unit, alpha and i_sat enter the record, the rest are placeholders of the right size
MODEL = {"i_off": 2e-6, "g_r3": 14e-6, "v_r3": -0.2, "s_r3": 0.01, "i_r3_max": 40e-6, "c_r3": 0.3e-6,
         "g_r1": 22e-6, "v_r1": 0.2, "s_r1": 0.06, "i_r1_max": 16e-6, "c_r1": 2e-6,
         "f_unit": 20e6, "alpha": 1.0, "i_sat": 100e-6, "tau_wake": 20e-9, "i_q": 20e-6,
         "k_ctl": 3.0, "c_sw": 60e-15, "c_vin": 80e-15}
SHARES = {"xbias.xdiode": 0.45, "xconverter.xmd": 0.3, "xconverter.xr1a": 0.15, "xreference.xmp2": 0.1}
DEVICE_MODELS = {"xbias.xdiode": "nsg13_lv_nmos", "xconverter.xmd": "nsg13_lv_pmos",
                 "xconverter.xr1a": "nr1", "xreference.xmp2": "nsg13_lv_pmos"}
CONTRIBUTION_AT = 1e6


def common():
    return SPECTRUM["white"] + SPECTRUM["flicker"] / FREQUENCY


def read_outs(own_nmos=None, own_pmos=None):
    """Densities (A per root Hz) of n1, p1, n5, p5 and the mean for a fully correlated common part."""
    own_nmos = SPECTRUM["own_nmos"] if own_nmos is None else own_nmos
    own_pmos = SPECTRUM["own_pmos"] if own_pmos is None else own_pmos
    power = {"n1": common() + own_nmos, "p1": common() + own_pmos,
             "n5": common() + own_nmos / 5, "p5": common() + own_pmos / 5,
             "mean": common() + (own_nmos + own_pmos) / 20}
    return {name: np.sqrt(values * np.ones_like(FREQUENCY)) for name, values in power.items()}


def expected_current_power():
    return common() + (SPECTRUM["own_nmos"] + SPECTRUM["own_pmos"]) / 2


def write_spectra(case, densities, names=("n1", "p1", "n5", "p5", "mean"), points=None):
    keep = slice(points)
    variables = [("frequency", "frequency")] + [(name, "voltage-density") for name in names]
    write_raw(target(case, "noise_spectra.raw"), case, variables,
              [FREQUENCY[keep]] + [densities[name][keep] for name in names],
              plotname="Noise Spectral Density Curves")


def write_bias(case, vin=None):
    variables = [("v(v-sweep)", "voltage"), ("i(ictl)", "current"), ("i(mean)", "current")]
    vin = [BIAS["vin"]] if vin is None else vin
    write_raw(target(case, "noise_dc.raw"), case, variables,
              [vin, [BIAS["ictl"]] * len(vin), [BIAS["mean"]] * len(vin)],
              plotname="DC transfer characteristic")


def write_parameters(case, first_line, values=None, drop=None):
    """A parameter file in the agreement bench's layout, with its corner line first."""
    path = HERE / f"{case}.params"
    comment = [line for line in (first_line,
                                 f"generated test input ({make_cases.GENERATOR}), not a fit") if line]
    parameters.write(path, values or MODEL, comment)
    if drop:
        path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                                if not line.startswith(drop)))


def write_contributions(case, shares, reverse=False):
    """Device totals, a part of each that must not be counted again, and one name with spaces."""
    total = 1e-11 * (1 + 1e6 / FREQUENCY) ** 0.5
    variables = [("frequency", "frequency"), ("inoise_spectrum", "voltage-density"),
                 ("onoise_spectrum", "voltage-density")]
    columns = [FREQUENCY, total * 3, total]
    items = list(shares.items())
    for path, share in reversed(items) if reverse else items:
        model = DEVICE_MODELS[path]
        variables.append((f"onoise_n.{path}.{model}", "voltage-density"))
        columns.append(total * np.sqrt(share))
        variables.append((f"onoise_n.{path}.{model}_flicker", "voltage-density"))
        columns.append(total * np.sqrt(share / 2))
    variables.append(("onoise_n.xreference.xr1.nr1_body 1/f noise", "voltage-density"))
    columns.append(total * 0.01)
    write_raw(target(case, "noise_contributions.raw"), case, variables, columns,
              plotname="Noise Spectral Density Curves")


def noise_cases():
    # a whole corner with a known answer
    write_spectra("noise_ok", read_outs())
    write_bias("noise_ok")
    write_contributions("noise_ok", SHARES)
    write_parameters("noise_tt", "fitted at tt, 1.2 V")

    # contributions listed in the other order
    write_contributions("noise_reversed", SHARES, reverse=True)

    # a device total missing, so the shares add up to 0.9
    write_contributions("noise_short", {path: share for path, share in SHARES.items()
                                        if path != "xreference.xmp2"})

    # mean of five noisier than one device
    swapped = read_outs()
    swapped["n1"], swapped["n5"] = swapped["n5"], swapped["n1"]
    write_spectra("noise_unlike", swapped)

    # a read-out missing, and a NaN in the mean
    write_spectra("noise_no_p5", read_outs(), names=("n1", "p1", "n5", "mean"))
    spoiled = read_outs()
    spoiled["mean"] = spoiled["mean"].copy()
    spoiled["mean"][40] = np.nan
    write_spectra("noise_nan", spoiled)

    # a spectrum that stops at 500 MHz
    write_spectra("noise_narrow", read_outs(), points=115)

    # the DC point at another input, and the old three-point sweep
    write_bias("noise_off_grid", vin=[0.7])
    write_bias("noise_three", vin=[0.58, 0.6, 0.62])

    # parameter files: one entry lost, no corner line, fitted at another corner
    write_parameters("noise_no_alpha", "fitted at tt, 1.2 V", drop="alpha =")
    write_parameters("noise_no_corner", None)
    write_parameters("noise_other_corner", "fitted at ss_hot, 1.14 V")


if __name__ == "__main__":
    assert VDD == 1.2
    noise_cases()
