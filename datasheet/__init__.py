"""The GOLAR datasheet: its curves and its table of rows, generated from runs in build/."""

import os

# one BLAS thread: the data sets are small and the runs share the machine
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")


class DatasheetError(Exception):
    """An input of the datasheet is missing or cannot be read."""


__all__ = ["DatasheetError"]
