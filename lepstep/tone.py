import numpy as np

from lepstep import MeasurementError


def tone_amplitude(time, signal, frequency, periods, samples_per_period=64):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal-length vectors of two or more points")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(signal)):
        raise MeasurementError("time goes backwards or the signal is not finite")
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"periods must be a whole number, not {periods}")

    # window of the last whole periods
    period = 1 / frequency
    stop = time[-1]
    start = stop - periods * period
    if time[0] > start + 1e-6 * period:
        raise MeasurementError(f"waveform starts at {time[0]:g} s, after the window start {start:g} s")

    # even grid, since the simulator's steps are not
    count = int(periods) * samples_per_period
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, time, signal)

    phasor = 2 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
    return float(np.abs(phasor))


def transducer_gain_db(v_out, v_emf):
    if v_out <= 0 or v_emf <= 0:
        raise MeasurementError(f"amplitudes must be positive (out {v_out:g} V, emf {v_emf:g} V)")
    return float(20 * np.log10(2 * v_out / v_emf))


def gain_drop_db(small_signal_db, large_signal_db):
    return small_signal_db - large_signal_db


def tone_step_db(high_db, low_db):
    return high_db - low_db


def input_p1db(levels_db, gains_db):
    levels = np.asarray(levels_db, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.shape != gains.shape or levels.size < 2:
        raise MeasurementError("levels and gains must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise MeasurementError("level sweep holds NaN or inf")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels must rise through the sweep")

    # compression against the lowest level
    compression = gains[0] - gains
    past = np.flatnonzero(compression >= 1)
    if past.size == 0:
        raise MeasurementError(f"gain never drops by 1 dB (at most {compression.max():.3f} dB)")
    i = past[0]

    fraction = (1 - compression[i - 1]) / (compression[i] - compression[i - 1])
    return float(levels[i - 1] + fraction * (levels[i] - levels[i - 1]))


def tone_amplitudes(time, signal, frequencies, window, samples_per_period=64):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal-length vectors of two or more points")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(signal)):
        raise MeasurementError("time goes backwards or the signal is not finite")
    if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasurementError("frequencies must be positive numbers")
    if not window > 0:
        raise MeasurementError(f"window must be positive, not {window}")

    # every tone whole in the window
    cycles = frequencies * window
    whole = np.round(cycles)
    off = np.abs(cycles - whole) > 1e-6
    if np.any(off) or np.any(whole < 1):
        bad = ", ".join(f"{f:g} Hz" for f in frequencies[off | (whole < 1)])
        raise MeasurementError(f"a {window:g} s window is not whole periods of {bad}")

    # window at the end of the run
    stop = time[-1]
    start = stop - window
    if time[0] > start + 1e-6 * window / whole.max():
        raise MeasurementError(f"waveform starts at {time[0]:g} s, after the window start {start:g} s")

    # even grid, fine enough for the highest tone
    count = int(whole.max()) * samples_per_period
    offset = np.arange(count) * window / count
    samples = np.interp(start + offset, time, signal)

    phasors = 2 / count * np.exp(-2j * np.pi * np.outer(frequencies, offset)) @ samples
    return np.abs(phasors)


def tone_power_dbm(amplitude, resistance=50.0):
    if not amplitude > 0:
        raise MeasurementError(f"tone amplitude must be positive, not {amplitude:g} V")
    return float(10 * np.log10(amplitude**2 / (2 * resistance) / 1e-3))


def available_power_dbm(emf, resistance=50.0):
    if not emf > 0:
        raise MeasurementError(f"source emf must be positive, not {emf:g} V")
    return float(10 * np.log10(emf**2 / (8 * resistance) / 1e-3))


def input_ip3_dbm(pin_dbm, fundamentals_dbm, products_dbm, margin_db=20.0):
    fundamentals = np.asarray(fundamentals_dbm, dtype=float)
    products = np.asarray(products_dbm, dtype=float)
    if fundamentals.shape != (2,) or products.shape != (2,):
        raise MeasurementError("two fundamentals and two third-order products are needed")
    if not (np.isfinite(pin_dbm) and np.all(np.isfinite(fundamentals)) and np.all(np.isfinite(products))):
        raise MeasurementError("a two-tone power is NaN or inf")

    # products in the order 2f1-f2, 2f2-f1, each beside its own fundamental
    gaps = fundamentals - products
    if np.any(gaps < margin_db):
        raise MeasurementError(
            f"a third-order product is only {gaps.min():.1f} dB under its tone, at least {margin_db:g} dB needed"
        )
    return float(pin_dbm + (np.mean(fundamentals) - np.mean(products)) / 2)


def product_slope(pins_dbm, products_dbm, tolerance=0.5):
    pins = np.asarray(pins_dbm, dtype=float)
    products = np.asarray(products_dbm, dtype=float)
    if pins.shape != (2,) or products.shape != (2,):
        raise MeasurementError("the product slope needs two levels and one product power at each")
    if not (np.all(np.isfinite(pins)) and np.all(np.isfinite(products))):
        raise MeasurementError("a level or product power is NaN or inf")
    if not pins[1] > pins[0]:
        raise MeasurementError("the second level must lie above the first")

    slope = float((products[1] - products[0]) / (pins[1] - pins[0]))
    if abs(slope - 3) > tolerance:
        raise MeasurementError(f"third-order products rise {slope:.2f} dB per dB, not 3")
    return slope
