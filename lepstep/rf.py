import numpy as np

from lepstep import MeasurementError
from lepstep.worst import highest, lowest


def db20(value):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def s21_db(network, frequency=28e9):
    f = network.f
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError(f"{frequency:g} Hz lies outside {f[0]:g} to {f[-1]:g} Hz")
    return float(np.interp(frequency, f, db20(network.s[:, 1, 0])))


def rollett(network):
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]

    delta = np.abs(s11 * s22 - s12 * s21)
    # a unilateral point has K = inf, which is stable and is kept
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * np.abs(s12 * s21))
    return k, delta


def s11_max_db(networks, f_low=26.5e9, f_high=29.5e9):
    values = []
    for network in networks:
        band = _band(network, f_low, f_high)
        values.extend(db20(network.s[band, 0, 0]))
    return highest(values)


def stability_worst(networks, f_low=1e9, f_high=60e9):
    k_values = []
    delta_values = []
    for network in networks:
        band = _band(network, f_low, f_high)
        k, delta = rollett(network)
        k_values.extend(k[band])
        delta_values.extend(delta[band])
    return lowest(k_values), highest(delta_values)


def _band(network, f_low, f_high, rel_tol=1e-6):
    f = network.f
    if f[0] > f_low * (1 + rel_tol) or f[-1] < f_high * (1 - rel_tol):
        raise MeasurementError(f"network spans {f[0]:g} to {f[-1]:g} Hz, short of {f_low:g} to {f_high:g} Hz")
    return (f >= f_low * (1 - rel_tol)) & (f <= f_high * (1 + rel_tol))
