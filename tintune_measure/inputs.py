"""Input capacitance of vin and pd from the small-signal runs of the input bench."""

import numpy as np

from .raw import MeasureError
from .run import Result

# file label, the driven source and what the run holds
INPUT_RUNS = (
    ("vin_low", "i(vvin)", "vin at 0.05 V"),
    ("vin_mid", "i(vvin)", "vin at 0.6 V"),
    ("vin_top", "i(vvin)", "vin at VDD - 0.15 V"),
    ("vin_off", "i(vvin)", "vin at 0.6 V in power-down"),
    ("pd_run", "i(vpd)", "pd low"),
    ("pd_off", "i(vpd)", "pd high"),
)


def admittance(run, label, source):
    """Frequencies, capacitance and conductance that one AC run's driven source sees, for 1 V of
    drive. ngspice counts a source's current into its positive node, so the input draws the negative."""
    plot = run.small_signal(f"input_{label}.raw")
    frequency = plot.scale.real
    if np.any(frequency <= 0):
        raise MeasureError(f"{plot.source}: the frequencies must be positive")
    current = -plot.vector(source)
    return frequency, current.imag / (2 * np.pi * frequency), current.real


def inputs(run):
    result = Result()
    for label, source, about in INPUT_RUNS:
        frequency, capacitance, conductance = admittance(run, label, source)
        spread = ", ".join(f"{value * 1e15:.2f} fF at {rate / 1e6:g} MHz"
                           for rate, value in zip(frequency, capacitance))
        result.note(f"{about}: {spread}, {conductance[0] * 1e9:.3f} nS at {frequency[0] / 1e6:g} MHz")
        # the lowest frequency stands for the loop's band
        result.figure(f"{label}_ff", capacitance[0] * 1e15)

    result.figure("vin_ff", max(result.figures[label] for label in ("vin_low_ff", "vin_mid_ff", "vin_top_ff")))
    return result
