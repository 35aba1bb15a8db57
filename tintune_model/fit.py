"""Fits of the model's parameters to block runs (scipy)."""

import numpy as np
from scipy.optimize import brentq, curve_fit, lsq_linear

from . import equations

MICRO = 1e-6


class FitError(Exception):
    pass


# A path whose slope at the top of the sweep is still above half its peak never reaches the middle of
# its clip, so the clip current and knee lie in a flat valley of the fit and would follow the numerical
# library. They are then set from the bend of the data instead.
CLIP_REACHED = 0.5
# above this share of the peak slope at the top, the path is taken as straight
STRAIGHT = 0.98


def logit(share):
    return float(np.log(share / (1 - share)))


def clip_from_bend(vin, current):
    """Fixed clip current and knee (uA) of a path that does not reach its clip, or None if it does.

    The clip scales the open slope by sigmoid((I_max - I_open)/c). Two slope shares of the data, r at
    the top and r_m where the share has fallen halfway from 1 to r, lie an open-current span of
    g (V_top - V_m) apart, with g the peak slope, which gives c. I_max then puts the top point on the
    curve: I_top = I_max - c softplus(logit r).
    """
    slope = np.gradient(current, vin)
    steepest = int(np.argmax(slope))
    peak = float(slope[steepest])
    share = slope / peak
    top = float(share[-1])
    if top <= CLIP_REACHED:
        return None
    if top >= STRAIGHT:
        # no bend to follow: a narrow clip well above the largest current
        return 2 * float(current[-1]), 0.01 * float(current[-1])

    middle = (1 + top) / 2
    index = steepest + int(np.argmax(share[steepest:] <= middle))
    knee = peak * (vin[-1] - vin[index]) / (logit(share[index]) - logit(top))
    return float(current[-1]) - knee * float(np.log(1 - top)), knee


def _path(vin, current, weight, label):
    """One follower term through one path's current, in uA and uA/V so that the fit is well scaled."""
    top = float(np.max(current))
    if top <= 0:
        raise FitError(f"the {label} path gives no current over the sweep")

    slope = np.gradient(current, vin)
    steepest = int(np.argmax(slope))
    gain = float(slope[steepest])
    start = [gain, vin[steepest] - current[steepest] / gain, 0.03, 1.05 * top, 0.05 * top]
    lower = [0.01 * gain, -1.0, 0.002, 0.5 * top, 1e-3 * top]
    upper = [10 * gain, 1.2, 0.3, 3 * top, top]
    start = list(np.clip(start, lower, upper))

    fixed = clip_from_bend(vin, current)
    if fixed is None:
        curve = equations.follower
    else:
        def curve(vin, gain, v_on, knee):
            return equations.follower(vin, gain, v_on, knee, *fixed)
        start, lower, upper = start[:3], lower[:3], upper[:3]
    try:
        values, _ = curve_fit(curve, vin, current, p0=start, bounds=(lower, upper),
                              sigma=weight, maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"{label} path fit: {error}") from None
    return list(values) + list(fixed or ())


def converter(vin, current, offset, share_r1):
    """R3 and R1 follower terms from the converter's DC sweep, each path fitted to its own current.

    share_r1, the R1 leg's current over the sum of both legs' currents, splits the summed current
    between the two paths.
    """
    vin = np.asarray(vin, dtype=float)
    current = np.asarray(current, dtype=float) / MICRO
    share_r1 = np.asarray(share_r1, dtype=float)
    if np.any(share_r1 < 0) or np.any(share_r1 > 1):
        raise FitError("the R1 share of the converter current lies outside 0 to 1")

    # weighted by the whole control current, which sets the frequency
    weight = current + offset / MICRO
    fitted = {}
    total = np.zeros_like(current)
    for label, part in (("r3", current * (1 - share_r1)), ("r1", current * share_r1)):
        values = _path(vin, part, weight, label.upper())
        total += equations.follower(vin, *values)
        gain, v_on, knee, i_max, clip = values
        fitted.update({f"g_{label}": gain * MICRO, f"v_{label}": v_on, f"s_{label}": knee,
                       f"i_{label}_max": i_max * MICRO, f"c_{label}": clip * MICRO})
    return fitted, float(np.max(np.abs(total - current) / weight))


def _ring_curve(current, f_unit, alpha, i_sat):
    return equations.ring_frequency(current * MICRO, {"f_unit": f_unit * 1e6, "alpha": alpha,
                                                     "i_sat": i_sat * MICRO}) / 1e6


def ring_law(current, rate):
    """f = f_unit (I/1 uA)^alpha / (1 + I/i_sat) through the core's frequencies at known control currents."""
    current = np.asarray(current, dtype=float) / MICRO
    rate = np.asarray(rate, dtype=float) / 1e6
    if len(current) < 4:
        raise FitError(f"the ring law needs at least four points, got {len(current)}")
    if np.any(current <= 0) or np.any(rate <= 0):
        raise FitError("the ring law needs positive currents and frequencies")

    slope = np.polyfit(np.log(current), np.log(rate), 1)[0]
    start = [rate[0] / current[0] ** slope, slope, 50 * np.max(current)]
    try:
        values, _ = curve_fit(_ring_curve, current, rate, p0=start, sigma=rate,
                              bounds=([1e-3, 0.2, 0.5 * np.max(current)], [1e4, 2.0, 1e5]), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"ring law fit: {error}") from None
    residual = _ring_curve(current, *values) / rate - 1
    fitted = {"f_unit": values[0] * 1e6, "alpha": values[1], "i_sat": values[2] * MICRO}
    return fitted, float(np.max(np.abs(residual)))


def wake(edges, release, final, current, law, band=0.01):
    """First-order time constant that settles to within band of the final frequency when the core does.

    The core starts after a short delay and may overshoot a little, which a first-order wake cannot
    follow, so the time constant is set by the settling time alone: the start of the first cycle after
    which every cycle stays in the band.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > release]
    if len(edges) < 6:
        raise FitError(f"the wake run holds {len(edges) - 1} cycles after pd falls, fewer than five")
    outside = np.abs(1 / np.diff(edges) / final - 1) > band
    if outside[-1]:
        raise FitError("the core has not settled by the end of the wake run")
    settled = edges[np.flatnonzero(outside)[-1] + 1] if outside.any() else edges[0]
    settle = settled - release

    # share of the control current at which the ring law is within the band
    target = equations.ring_frequency(current, law) * (1 - band)
    share = brentq(lambda part: equations.ring_frequency(part * current, law) - target, 1e-6, 1.0)
    return settle / np.log(1 / (1 - share)), settle


def supply(current, rate, vdd, drawn):
    """i_q + k_ctl I_ctl + c_sw VDD f through the mean supply currents, every term positive."""
    current = np.asarray(current, dtype=float)
    rate = np.asarray(rate, dtype=float)
    drawn = np.asarray(drawn, dtype=float)
    columns = np.column_stack([np.full_like(current, MICRO), current, vdd * rate * 1e-15])
    solution = lsq_linear(columns / drawn[:, None], np.ones_like(drawn), bounds=(0, np.inf))
    if not solution.success:
        raise FitError(f"supply fit: {solution.message}")
    i_q, k_ctl, c_sw = solution.x
    fitted = {"i_q": i_q * MICRO, "k_ctl": k_ctl, "c_sw": c_sw * 1e-15}
    return fitted, float(np.max(np.abs(columns @ solution.x / drawn - 1)))
