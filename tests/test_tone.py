from pathlib import Path

import numpy as np
import pytest

from lepstep import MeasurementError
from lepstep.readers import read_table
from lepstep.tone import gain_drop_db, input_p1db, tone_amplitude, tone_step_db, transducer_gain_db

CASES = Path(__file__).parent / "cases"
F = 28e9


def uneven_time(periods, seed=1):
    # steps between 0.2 and 1.0 ps, the spread of an ngspice run
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 1.0e-12, size=int(periods / F / 0.2e-12) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= periods / F]


# tone amplitude

def test_amplitude_of_known_sine():
    time = uneven_time(8)
    signal = 0.2 + 0.3 * np.sin(2 * np.pi * F * time + 0.4) + 0.05 * np.sin(2 * np.pi * 2 * F * time)
    assert tone_amplitude(time, signal, F, 5) == pytest.approx(0.3, rel=2e-3)


def test_amplitude_from_last_periods():
    # the first three periods carry twice the amplitude of the last five
    time = uneven_time(8)
    amplitude = np.where(time < 3 / F, 0.6, 0.3)
    signal = amplitude * np.sin(2 * np.pi * F * time)
    assert tone_amplitude(time, signal, F, 5) == pytest.approx(0.3, rel=2e-3)


def test_amplitude_window_not_covered():
    time = uneven_time(4)
    signal = np.sin(2 * np.pi * F * time)
    with pytest.raises(MeasurementError, match="window"):
        tone_amplitude(time, signal, F, 5)


def test_pad_tone_from_ngspice():
    # linear resampling of 1 ps steps loses about 0.02 dB at 28 GHz
    table = read_table(CASES / "tone_pad.txt", ["v(rf_out)"], end=200e-12)
    v_out = tone_amplitude(table["time"], table["v(rf_out)"], F, 5)
    assert transducer_gain_db(v_out, 0.1) == pytest.approx(-6.0, abs=0.05)


# gains

def test_transducer_gain():
    assert transducer_gain_db(0.025, 0.1) == pytest.approx(20 * np.log10(0.5))
    assert transducer_gain_db(0.2, 0.1) == pytest.approx(20 * np.log10(4.0))


def test_transducer_gain_refuses_zero():
    with pytest.raises(MeasurementError):
        transducer_gain_db(0.0, 0.1)


def test_gain_drop_sign():
    assert gain_drop_db(12.0, 11.2) == pytest.approx(0.8)
    assert gain_drop_db(12.0, 12.5) == pytest.approx(-0.5)


def test_tone_step_sign():
    assert tone_step_db(13.0, 7.0) == pytest.approx(6.0)


# compression

A1 = 4.0
A3 = 40.0


def cubic_sweep(levels_db):
    time = uneven_time(6)
    gains = []
    for level_db in levels_db:
        x = 10 ** (level_db / 20) * np.sin(2 * np.pi * F * time)
        y = A1 * x - A3 * x**3
        gains.append(20 * np.log10(tone_amplitude(time, y, F, 5) / 10 ** (level_db / 20)))
    return gains


def test_p1db_of_cubic():
    levels_db = np.arange(-40.0, -12.0, 0.5)
    expected = 20 * np.log10(np.sqrt(0.145 * A1 / A3))
    assert input_p1db(levels_db, cubic_sweep(levels_db)) == pytest.approx(expected, abs=0.1)


def test_p1db_never_reached():
    levels_db = np.arange(-40.0, -25.0, 0.5)
    with pytest.raises(MeasurementError, match="never drops"):
        input_p1db(levels_db, cubic_sweep(levels_db))
