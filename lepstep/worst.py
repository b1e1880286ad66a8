import numpy as np

from lepstep import MeasurementError


def lowest(values):
    return float(np.min(_checked(values)))


def highest(values):
    return float(np.max(_checked(values)))


def _checked(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasurementError("no values to pick from")
    if np.any(np.isnan(values)):
        raise MeasurementError("NaN among the values")
    return values
