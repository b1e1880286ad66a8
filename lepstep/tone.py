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
