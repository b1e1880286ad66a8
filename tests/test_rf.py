from pathlib import Path

import numpy as np
import pytest
import skrf

from lepstep import MeasurementError
from lepstep.readers import read_touchstone
from lepstep.rf import (
    largest_stable,
    phase_change_band_deg,
    phase_change_deg,
    rollett,
    s11_max_db,
    s21_db,
    s22_max_db,
    stability_worst,
    step_range_db,
)

CASES = Path(__file__).parent / "cases"


def two_port(f_ghz, s11, s21, s12, s22):
    s = np.zeros((len(f_ghz), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(np.array(f_ghz) * 1e9, unit="Hz"), s=s, z0=50)


@pytest.fixture
def pad():
    return read_touchstone(CASES / "pad6.s2p", 1e9, 60e9)


def test_pad_s21(pad):
    assert s21_db(pad) == pytest.approx(20 * np.log10(0.5), abs=1e-9)


def test_pad_rollett(pad):
    # K = (1 + 0.25**2) / (2 * 0.25) for a matched pad with S21 = S12 = 0.5
    k, delta = rollett(pad)
    assert np.allclose(k, 2.125)
    assert np.allclose(delta, 0.25)
    assert stability_worst([pad]) == pytest.approx((2.125, 0.25))


def test_s21_interpolated_in_db():
    network = two_port([27.5, 28.5], 0.1, [0.5, 1.0], 0.01, 0.1)
    assert s21_db(network) == pytest.approx(10 * np.log10(0.5), abs=1e-9)


def test_s21_outside_sweep():
    network = two_port([1, 20], 0.1, 0.5, 0.01, 0.1)
    with pytest.raises(MeasurementError, match="outside"):
        s21_db(network)


def test_s11_band_edges_over_networks():
    f_ghz = [26, 26.5, 28, 29.5, 30]
    low_edge = two_port(f_ghz, [0.9, 0.2, 0.1, 0.15, 0.9], 2.0, 0.01, 0.1)
    high_edge = two_port(f_ghz, [0.9, 0.1, 0.1, 0.3, 0.9], 2.0, 0.01, 0.1)
    assert s11_max_db([low_edge]) == pytest.approx(20 * np.log10(0.2))
    assert s11_max_db([high_edge]) == pytest.approx(20 * np.log10(0.3))
    assert s11_max_db([low_edge, high_edge]) == pytest.approx(20 * np.log10(0.3))
    assert s11_max_db([high_edge, low_edge]) == pytest.approx(20 * np.log10(0.3))


def test_s11_band_not_covered():
    network = two_port([20, 28], 0.1, 2.0, 0.01, 0.1)
    with pytest.raises(MeasurementError, match="short of"):
        s11_max_db([network])


def test_stability_band_edges_over_networks():
    # s12 is raised outside 1 to 60 GHz, where K falls to 0.98 and |delta| rises to 0.99
    f_ghz = [0.5, 1, 30, 60, 61]
    s12 = [0.5, 0.01, 0.01, 0.01, 0.5]
    first = two_port(f_ghz, 0.1, 2.0, s12, 0.1)
    second = two_port(f_ghz, [0.1, 0.4, 0.1, 0.1, 0.1], 2.0, s12, 0.1)

    # in band, first has K = 24.5025 and |delta| = 0.01, second at 1 GHz K = 20.76 and |delta| = 0.02
    assert stability_worst([first]) == pytest.approx((24.5025, 0.01))
    assert stability_worst([first, second]) == pytest.approx((20.76, 0.02))
    assert stability_worst([second, first]) == pytest.approx((20.76, 0.02))


# band figures

BAND_GHZ = [26, 26.5, 27, 28, 29, 29.5, 30]


def test_step_range_over_band():
    # outside the band the step is 20 dB and 0 dB, which must not count
    high = two_port(BAND_GHZ, 0.1, [10.0, 4.0, 4.0, 4.0, 4.0, 4.0, 1.0], 0.01, 0.1)
    low = two_port(BAND_GHZ, 0.1, [1.0, 2.0, 1.0, 2.0, 2.0, 2.0, 1.0], 0.01, 0.1)
    step_min, step_max = step_range_db(high, low)
    assert step_min == pytest.approx(20 * np.log10(2))
    assert step_max == pytest.approx(20 * np.log10(4))


def test_step_range_reads_low_range_on_its_own_grid():
    high = two_port([26.5, 28, 29.5], 0.1, [4.0, 4.0, 4.0], 0.01, 0.1)
    low = two_port([26, 27, 29, 30], 0.1, [2.0, 2.0, 2.0, 2.0], 0.01, 0.1)
    assert step_range_db(high, low) == pytest.approx((20 * np.log10(2), 20 * np.log10(2)))


def test_step_range_band_not_covered():
    high = two_port([26.5, 28, 29], 0.1, 4.0, 0.01, 0.1)
    low = two_port(BAND_GHZ, 0.1, 2.0, 0.01, 0.1)
    with pytest.raises(MeasurementError, match="short of"):
        step_range_db(high, low)
    with pytest.raises(MeasurementError, match="short of"):
        step_range_db(low, high)


@pytest.mark.parametrize(
    "high_deg, low_deg, change_deg",
    [(30, 10, 20), (10, 30, -20), (170, -170, -20), (-170, 170, 20), (100, -20, 120)],
)
def test_phase_change_wrapped(high_deg, low_deg, change_deg):
    high = two_port(BAND_GHZ, 0.1, 4.0 * np.exp(1j * np.radians(high_deg)), 0.01, 0.1)
    low = two_port(BAND_GHZ, 0.1, 2.0 * np.exp(1j * np.radians(low_deg)), 0.01, 0.1)
    assert phase_change_deg(high, low) == pytest.approx(change_deg)


def test_phase_change_across_the_wrap_between_points():
    # S21 turns by -60 degrees a GHz, from -150 at 27 GHz through -180 to 120 at 28.5 GHz,
    # so it reads 150 at 28 GHz where a plain interpolation of the angle would give 30
    f_ghz = [27, 28.5]
    high = two_port(f_ghz, 0.1, np.exp(1j * np.radians([-150, 120])), 0.01, 0.1)
    low = two_port(f_ghz, 0.1, 1.0, 0.01, 0.1)
    assert phase_change_deg(high, low) == pytest.approx(150)
    assert phase_change_deg(low, high) == pytest.approx(-150)


def test_phase_change_band_takes_the_largest_abs_change():
    # the change runs from -12 degrees at 26.5 GHz to +6 at 29.5 GHz, and +20 outside the band
    f_ghz = [25, 26.5, 28, 29.5, 31]
    change = np.radians([20, -12, -3, 6, 20])
    high = two_port(f_ghz, 0.1, 4.0 * np.exp(1j * change), 0.01, 0.1)
    low = two_port(f_ghz, 0.1, 2.0, 0.01, 0.1)
    assert phase_change_band_deg(high, low) == pytest.approx(12)


def test_phase_change_band_not_covered():
    network = two_port([27, 29], 0.1, 2.0, 0.01, 0.1)
    with pytest.raises(MeasurementError):
        phase_change_band_deg(network, network)


def test_phase_change_outside_sweep():
    network = two_port([1, 20], 0.1, 2.0, 0.01, 0.1)
    with pytest.raises(MeasurementError, match="outside"):
        phase_change_deg(network, network)


def test_s22_band_edges():
    # s11 is larger everywhere and must not be read
    s22 = [0.9, 0.1, 0.2, 0.25, 0.2, 0.1, 0.9]
    network = two_port(BAND_GHZ, 0.95, 2.0, 0.01, s22)
    assert s22_max_db([network]) == pytest.approx(20 * np.log10(0.25))


def test_s22_band_not_covered():
    network = two_port([27, 28, 29.5], 0.1, 2.0, 0.01, 0.1)
    with pytest.raises(MeasurementError, match="short of"):
        s22_max_db([network])


def reflecting(s11):
    # with s21 = 2 and s12 = 0.1, K is 2.6 when matched and -0.61975 at s11 = s22 = 0.9
    return two_port([1, 30, 60], s11, 2.0, 0.1, s11)


def test_largest_stable_stops_at_first_unstable():
    stable, unstable = reflecting(0.0), reflecting(0.9)
    assert np.allclose(rollett(stable)[0], 2.6)
    assert np.allclose(rollett(unstable)[0], -0.61975)
    sweep = [(1, [stable]), (2, [stable, stable]), (3, [stable, unstable]), (4, [stable])]
    assert largest_stable(sweep) == 2


def test_largest_stable_either_network():
    stable, unstable = reflecting(0.0), reflecting(0.9)
    assert largest_stable([(5, [stable, stable]), (6, [unstable, stable])]) == 5
    assert largest_stable([(5, [stable, stable]), (6, [stable, unstable])]) == 5


def test_largest_stable_undecided():
    stable, unstable = reflecting(0.0), reflecting(0.9)
    with pytest.raises(MeasurementError, match="first value"):
        largest_stable([(1, [unstable]), (2, [stable])])
    with pytest.raises(MeasurementError, match="last value"):
        largest_stable([(1, [stable]), (2, [stable])])
    with pytest.raises(MeasurementError, match="ascending"):
        largest_stable([(2, [stable]), (1, [unstable])])
    with pytest.raises(MeasurementError, match="ascending"):
        largest_stable([])
