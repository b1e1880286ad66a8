import numpy as np

from lepstep import MeasurementError
from lepstep.worst import highest, lowest


def db20(value):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def s21_db(network, frequency=28e9):
    return float(np.interp(frequency, _spanning(network, frequency), db20(network.s[:, 1, 0])))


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
    return _reflection_max_db(networks, 0, f_low, f_high)


def s22_max_db(networks, f_low=26.5e9, f_high=29.5e9):
    return _reflection_max_db(networks, 1, f_low, f_high)


def step_range_db(high, low, f_low=26.5e9, f_high=29.5e9):
    band = _band(high, f_low, f_high)
    _band(low, f_low, f_high)
    f = high.f[band]

    # the low range is read at the high range's points, so the grids need not match
    step = db20(high.s[band, 1, 0]) - np.interp(f, low.f, db20(low.s[:, 1, 0]))
    return lowest(step), highest(step)


def phase_change_deg(high, low, frequency=28e9):
    change = _s21_phase_deg(high, frequency) - _s21_phase_deg(low, frequency)
    return float((change + 180) % 360 - 180)


def phase_change_band_deg(high, low, f_low=26.5e9, f_high=29.5e9):
    """Largest abs phase change between the ranges over the band, each read at the high range's points."""
    band = _band(high, f_low, f_high)
    _band(low, f_low, f_high)
    f = high.f[band]
    return highest([abs(phase_change_deg(high, low, frequency)) for frequency in f])


def _s21_phase_deg(network, frequency):
    phase = np.unwrap(np.angle(network.s[:, 1, 0]))
    return float(np.degrees(np.interp(frequency, _spanning(network, frequency), phase)))


def _spanning(network, frequency):
    f = network.f
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError(f"{frequency:g} Hz lies outside {f[0]:g} to {f[-1]:g} Hz")
    return f


def _reflection_max_db(networks, port, f_low, f_high):
    values = []
    for network in networks:
        band = _band(network, f_low, f_high)
        values.extend(db20(network.s[band, port, port]))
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


def largest_stable(sweep, f_low=1e9, f_high=60e9):
    """The largest swept value below the first whose networks bring K to 1 or under.

    sweep holds (value, networks) pairs in ascending order of value."""
    values = [value for value, _ in sweep]
    if not values or values != sorted(values):
        raise MeasurementError(f"the sweep must be given in ascending order, not {values}")
    stable = None
    for value, networks in sweep:
        k_min, _ = stability_worst(networks, f_low, f_high)
        if k_min <= 1:
            if stable is None:
                raise MeasurementError(f"K is {k_min:.3g} already at the sweep's first value, {value:g}")
            return stable
        stable = value
    raise MeasurementError(f"K stays above 1 up to the sweep's last value, {stable:g}, so its bound is not found")
