"""Converter window edges from the DC sweep of VIN."""

import numpy as np

from .raw import MeasureError, split_name
from .run import Result

BOTTOM = 0.05
TOP_MARGIN = 0.15
LARGEST_STEP = 0.010
VOLT_SLACK = 1e-9


def sweep_input(plot):
    if plot.find("v(vin)") is not None:
        return plot.vector("v(vin)")
    # ngspice names the scale of a voltage-source sweep v(v-sweep)
    if split_name(plot.scale_name)[0] == "v-sweep":
        return plot.checked(0, "the sweep scale")
    return plot.vector("v(vin)")


def first_rise(vin, values, level, label):
    if values[0] >= level:
        raise MeasureError(f"handover.raw: {label} is already at {values[0]:.4f} V at the first sweep "
                           f"point ({vin[0]:.3f} V), so the sweep must start lower")
    index = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if index.size == 0:
        raise MeasureError(f"handover.raw: {label} never reaches {level:.4f} V")
    low = index[0]
    fraction = (level - values[low]) / (values[low + 1] - values[low])
    return vin[low] + fraction * (vin[low + 1] - vin[low])


def handover(run):
    result = Result()
    plot = run.sweep("handover.raw")
    vin = sweep_input(plot)
    v1 = plot.vector("v(v1)")
    v3 = plot.vector("v(v3)")
    output = plot.vector("i(iconv)")
    top = run.vdd - TOP_MARGIN

    # sweep checks
    steps = np.diff(vin)
    if np.any(steps <= 0):
        raise MeasureError("handover.raw: VIN must rise from point to point")
    if steps.max() > LARGEST_STEP + VOLT_SLACK:
        raise MeasureError(f"handover.raw: sweep step {steps.max() * 1e3:.2f} mV is above "
                           f"{LARGEST_STEP * 1e3:.0f} mV")
    if vin[-1] < run.stop - VOLT_SLACK:
        raise MeasureError(f"handover.raw: the sweep ends at {vin[-1]:.4f} V, before the stop value "
                           f"{run.stop:.4f} V")
    if vin[0] > BOTTOM + VOLT_SLACK or vin[-1] < top - VOLT_SLACK:
        raise MeasureError(f"handover.raw: the sweep {vin[0]:.3f} V to {vin[-1]:.3f} V does not cover "
                           f"{BOTTOM:.3f} V to {top:.3f} V")
    result.note(f"{len(vin)} points from {vin[0]:.3f} V to {vin[-1]:.3f} V, "
                f"largest step {steps.max() * 1e3:.2f} mV")

    # R3 path edges
    clip = v3.max()
    r3_on = first_rise(vin, v3, 0.05 * clip, "v3")
    r3_clip = first_rise(vin, v3, 0.95 * clip, "v3")
    half = first_rise(vin, v3, 0.5 * clip, "v3")

    # R1 path edges
    v1_top = float(np.interp(top, vin, v1))
    r1_on = first_rise(vin, v1, 0.05 * v1_top, "v1")

    # output slope over the tuning range
    inner = (vin >= BOTTOM - VOLT_SLACK) & (vin <= top + VOLT_SLACK)
    slopes = np.diff(output[inner]) / np.diff(vin[inner])
    steepest = np.max(np.abs(slopes))
    if steepest == 0:
        raise MeasureError("handover.raw: iconv does not change over the tuning range")
    result.note(f"smallest iconv slope at {vin[inner][np.argmin(slopes)]:.3f} V")

    result.figure("r3_on_v", r3_on)
    result.figure("r3_clip_v", r3_clip)
    result.figure("r1_on_v", r1_on)
    result.figure("overlap_v", r3_clip - r1_on)
    result.figure("lift_v", half - 0.5 * clip)
    result.figure("vclip_v", clip)
    result.figure("vgs1_v", top - v1_top)
    result.figure("slope_ratio", np.min(slopes) / steepest)
    return result
