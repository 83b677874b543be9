"""Mismatch fits"""


class FitError(RuntimeError):
    """A fit with too few samples, an unusable run or an unusable result file."""
