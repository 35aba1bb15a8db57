"""Supply and reference figures: pd and startup."""

import numpy as np

from .raw import MeasureError
from .run import TIME_SLACK, Result
from .waveform import at, largest, mean

PD_FILES = ("pd_low.raw", "pd_mid.raw", "pd_high.raw")


def pd(run, start, end):
    result = Result()
    currents = []
    clocks = []
    for filename in PD_FILES:
        trace = run.transient(filename)
        run.window(trace, start, end)
        current = -mean(trace.time, trace.vector("i(vdd)"), start, end)
        clock = largest(trace.time, trace.vector("v(clk)"), start, end)
        currents.append(current)
        clocks.append(clock)
        result.note(f"{filename}: {current * 1e9:.3f} nA, clk at most {clock:.4f} V")

    result.figure("idd_na", max(currents) * 1e9)
    result.figure("clk_v", max(clocks))
    return result


def startup(run, times):
    result = Result()
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("--at times must rise")
    trace = run.transient("startup.raw")
    if times[0] < trace.time[0] or times[-1] > run.stop + TIME_SLACK:
        raise MeasureError("--at times must lie between the start of the data and the stop time")

    load = trace.vector("i(vload)")
    kick = trace.vector("v(kick)")
    currents = np.array([at(trace.time, load, when) for when in times])
    for when, current in zip(times, currents):
        result.note(f"at {when * 1e9:.1f} ns: {current * 1e6:.4f} uA, "
                    f"kick {at(trace.time, kick, when):.4f} V")

    result.figure("iref_ua", currents.min() * 1e6)
    result.figure("kick_v", at(trace.time, kick, times[-1]))
    return result
