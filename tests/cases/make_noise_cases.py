"""Generates the synthetic noise-record inputs under tests/cases/ (run: python3 tests/cases/make_noise_cases.py).

Every file written here is generated test input, not a simulation result. The spectra are built
from a common bias part and an own part per starving device with the truth values below, and the
clocks run at exactly the truth frequencies.
"""

import numpy as np

import make_cases
from make_cases import VDD, clock_points, phase_edges, rise_fall_edges, target, write_raw

# the title of every raw file names the script that wrote it
make_cases.GENERATOR = "tests/cases/make_noise_cases.py"

# truth tables
FREQUENCY = np.logspace(3, 9, 121)
SPECTRUM = {"white": 2.5e-23, "flicker": 4e-17, "own_nmos": 6e-24, "own_pmos": 3e-24}
BIAS = {"vin": [0.58, 0.6, 0.62], "ictl": [20e-6, 21e-6, 22e-6], "mean": [22e-6, 23e-6, 24e-6]}
CLOCK = {"low": 400e6, "high": 430e6, "stop": 250e-9}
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
    write_raw(target(case, "noise_dc.raw"), case, variables,
              [vin or BIAS["vin"], BIAS["ictl"], BIAS["mean"]],
              plotname="DC transfer characteristic")


def write_clock(case, rate):
    rises, falls = phase_edges([(0.0, CLOCK["stop"], rate)])
    wave = clock_points(rise_fall_edges(rises, falls), CLOCK["stop"])
    write_raw(target(case, "noise_tran.raw"), case, [("time", "time"), ("v(clk)", "voltage")],
              list(wave))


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
    write_clock("noise_low", CLOCK["low"])
    write_clock("noise_high", CLOCK["high"])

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

    # the sweep at other inputs
    write_bias("noise_off_grid", vin=[0.5, 0.6, 0.7])


if __name__ == "__main__":
    assert VDD == 1.2
    noise_cases()
