"""Frequency and settling figures from the ngspice raw files of the Tintune benches."""

import os

# One BLAS thread is plenty for these small fits, and signoff runs several benches at once.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

from .raw import MeasureError, Plot, read_raw  # noqa: E402

__all__ = ["MeasureError", "Plot", "read_raw"]
