import numpy as np
from scipy.constants import k, zero_Celsius

from lepstep import MeasurementError
from lepstep.readers import read_table

T0 = 290.0


def noise_factor(vn, temperature, r_source):
    return 1 + (vn**2 - 4 * k * temperature * r_source) / (4 * k * T0 * r_source)


def noise_figure_db(path, temp_c, r_source=50.0, frequency=28e9):
    table = read_table(path, ["inoise_spectrum"], end=frequency, min_rows=1)
    f = table["frequency"]
    row = np.flatnonzero(np.abs(f - frequency) <= 1e-6 * frequency)
    if row.size == 0:
        raise MeasurementError(f"{path}: no noise density at {frequency:g} Hz")
    return float(_figure_db(path, table["inoise_spectrum"][row[0]], temp_c, r_source))


def noise_figure_curve_db(path, temp_c, r_source=50.0, start=24e9, stop=32e9):
    table = read_table(path, ["inoise_spectrum"], end=stop, min_rows=2)
    f = table["frequency"]
    if f[0] > start * (1 + 1e-6):
        raise MeasurementError(f"{path}: noise densities start at {f[0]:g} Hz, after {start:g} Hz")
    return f, _figure_db(path, table["inoise_spectrum"], temp_c, r_source)


def _figure_db(path, vn, temp_c, r_source):
    # the input-referred density can never fall below the source's own
    # thermal noise, so a lower one means the wrong source or temperature
    temperature = temp_c + zero_Celsius
    densities = np.atleast_1d(vn)
    low = densities[densities**2 < 4 * k * temperature * r_source * (1 - 1e-6)]
    if low.size:
        raise MeasurementError(f"{path}: noise density {low[0]:g} V/sqrt(Hz) is below that of the source resistor")
    return 10 * np.log10(noise_factor(vn, temperature, r_source))
