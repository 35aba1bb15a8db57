"""The model's equations in numpy, as written in model/tintune.va."""

import numpy as np

I_UNIT = 1e-6


def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 0, x + np.log1p(np.exp(-np.abs(x))), np.log1p(np.exp(np.minimum(x, 0))))


def follower(vin, gain, v_on, knee, i_max, clip):
    """Follower current with a soft turn-on of width knee (V) and a soft clip of width clip (A)."""
    open_current = gain * knee * softplus((vin - v_on) / knee)
    return i_max - clip * softplus((i_max - open_current) / clip)


def path_r3(vin, p):
    return follower(vin, p["g_r3"], p["v_r3"], p["s_r3"], p["i_r3_max"], p["c_r3"])


def path_r1(vin, p):
    return follower(vin, p["g_r1"], p["v_r1"], p["s_r1"], p["i_r1_max"], p["c_r1"])


def converter_current(vin, p):
    return path_r3(vin, p) + path_r1(vin, p)


def control_current(vin, p):
    return p["i_off"] + converter_current(vin, p)


def ring_frequency(current, p):
    current = np.maximum(current, 1e-12)
    return p["f_unit"] * (current / I_UNIT) ** p["alpha"] / (1 + current / p["i_sat"])


def frequency(vin, p):
    return ring_frequency(control_current(vin, p), p)


def supply_current(vin, vdd, p):
    current = control_current(vin, p)
    return p["i_q"] + p["k_ctl"] * current + p["c_sw"] * vdd * ring_frequency(current, p)


def wake_fraction(time, p):
    """Share of the control current reached a time after pd fell."""
    return 1 - np.exp(-np.maximum(time, 0) / p["tau_wake"])
