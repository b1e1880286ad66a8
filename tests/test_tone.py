from pathlib import Path

import numpy as np
import pytest

from lepstep import MeasurementError
from lepstep.readers import read_table
from lepstep.tone import (
    available_power_dbm,
    gain_drop_db,
    input_ip3_dbm,
    input_p1db,
    product_slope,
    tone_amplitude,
    tone_amplitudes,
    tone_power_dbm,
    tone_step_db,
    transducer_gain_db,
)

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


# two tones

F1 = 28.0e9
F2 = 28.2e9
WINDOW = 5e-9


def two_tone_time(seed=2):
    # uneven steps of 0.1 to 0.4 ps, about the two-tone run's 0.25 ps
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1e-12, 0.4e-12, size=int(6e-9 / 0.1e-12) + 1)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= 6e-9]


def two_tone(time, amplitude):
    return amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 1.1))


def cubic_two_tone(level_dbm):
    time = two_tone_time()
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    x = two_tone(time, amplitude)
    y = A1 * x - A3 * x**3
    frequencies = [F1, F2, 2 * F1 - F2, 2 * F2 - F1]
    powers = [tone_power_dbm(value) for value in tone_amplitudes(time, y, frequencies, WINDOW)]
    return powers[:2], powers[2:]


def test_amplitudes_of_two_tones():
    time = two_tone_time()
    signal = 0.1 + two_tone(time, 0.3) + 0.002 * np.sin(2 * np.pi * (2 * F2 - F1) * time)
    amplitudes = tone_amplitudes(time, signal, [F1, F2, 2 * F1 - F2, 2 * F2 - F1], WINDOW)
    assert amplitudes == pytest.approx([0.3, 0.3, 0.0, 0.002], rel=2e-3, abs=2e-6)


def test_amplitudes_window_not_whole_periods():
    time = two_tone_time()
    signal = two_tone(time, 0.3)
    with pytest.raises(MeasurementError, match="whole periods"):
        tone_amplitudes(time, signal, [F1, F2], 5.1e-9)


def test_amplitudes_window_not_covered():
    time = two_tone_time()
    with pytest.raises(MeasurementError, match="window"):
        tone_amplitudes(time, two_tone(time, 0.3), [F1, F2], 10e-9)


def test_powers_into_50_ohm():
    assert tone_power_dbm(np.sqrt(0.1)) == pytest.approx(0.0)
    assert available_power_dbm(20e-3) == pytest.approx(-30.0)


def test_iip3_of_cubic():
    expected = tone_power_dbm(np.sqrt(4 / 3 * A1 / A3))
    for level_dbm in (-30.0, -25.0):
        fundamentals, products = cubic_two_tone(level_dbm)
        assert input_ip3_dbm(level_dbm, fundamentals, products) == pytest.approx(expected, abs=0.1)


def test_product_slope_of_cubic():
    levels_dbm = [-30.0, -25.0]
    products = [np.mean(cubic_two_tone(level_dbm)[1]) for level_dbm in levels_dbm]
    assert product_slope(levels_dbm, products) == pytest.approx(3.0, abs=0.05)


def test_iip3_refuses_product_near_its_tone():
    with pytest.raises(MeasurementError, match="under its tone"):
        input_ip3_dbm(-10.0, [-5.0, -5.0], [-40.0, -22.0])


def test_product_slope_refuses_a_pair_off_three():
    with pytest.raises(MeasurementError, match="per dB"):
        product_slope([-30.0, -25.0], [-80.0, -70.0])
