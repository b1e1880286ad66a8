import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from lepstep import MeasurementError
from lepstep import control

CASES = Path(__file__).parent / "cases" / "control"
VDD = 1.5
U = np.array(control.FRACTIONS)


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def printed_figures(capsys):
    """The post's figures, each printed once, since signoff reads every printed value of a name."""
    pairs = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    names = [name for name, _ in pairs]
    assert len(names) == len(set(names)), f"a figure printed twice: {names}"
    return dict(pairs)


def law(u):
    """A gain that holds 10 dB up to 0.15 of vdd, rises 6 dB straight to 0.85 and holds 16 dB."""
    return 10 + 6 * np.clip((np.asarray(u) - 0.15) / 0.7, 0, 1)


def with_point(u, value, at):
    values = law(u).copy()
    values[np.flatnonzero(np.isclose(u, at))[0]] = value
    return values


# flatness within each range

def test_flatness_of_a_clean_law():
    assert control.flatness(U, law(U)) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("low_move, high_move", [(0.07, 0.03), (0.03, 0.07)])
def test_flatness_takes_the_worse_range(low_move, high_move):
    values = law(U)
    values[np.isclose(U, 0.1)] += low_move
    values[np.isclose(U, 0.9)] -= high_move
    assert control.flatness(U, values) == pytest.approx(0.07, abs=1e-9)


def test_flatness_counts_both_range_edges():
    values = with_point(U, 10.2, 0.15)
    assert control.flatness(U, values) == pytest.approx(0.2, abs=1e-9)
    values = with_point(U, 15.7, 0.85)
    assert control.flatness(U, values) == pytest.approx(0.3, abs=1e-9)


def test_flatness_ignores_the_middle():
    values = with_point(U, 30.0, 0.5)
    assert control.flatness(U, values) == pytest.approx(0, abs=1e-12)


def test_flatness_wraps_the_phase():
    phase = np.full_like(U, -179.0)
    phase[0] = 179.0
    assert control.flatness(U, phase, wrap=True) == pytest.approx(2.0, abs=1e-9)


def test_flatness_needs_the_range_edge():
    keep = ~np.isclose(U, 0.15)
    with pytest.raises(MeasurementError, match="0.15"):
        control.flatness(U[keep], law(U[keep]))


# monotonic law

def test_least_step_of_a_rising_law():
    # the smallest step is zero, within either range
    assert control.least_step(U, law(U)) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_least_step_takes_the_deeper_dip(first, second):
    values = law(U)
    values[np.isclose(U, 0.4)] -= first
    values[np.isclose(U, 0.7)] -= second
    # the dip at 0.4 falls 0.3 dB below its neighbour at 11/30 of vdd (or 0.1 dB)
    step_04 = law(0.4) - first - law(11 / 30)
    step_07 = law(0.7) - second - law(2 / 3)
    assert control.least_step(U, values) == pytest.approx(min(step_04, step_07), abs=1e-9)
    assert control.least_step(U, values) < 0


def test_least_step_sorts_the_levels():
    order = np.arange(len(U))[::-1]
    assert control.least_step(U[order], law(U)[order]) == pytest.approx(0, abs=1e-12)


def test_least_step_refuses_a_repeated_level():
    u = np.array([0.0, 0.5, 0.5, 1.0])
    with pytest.raises(MeasurementError, match="repeats"):
        control.least_step(u, [1.0, 2.0, 3.0, 4.0])


# law error

def test_law_error_of_a_straight_law():
    assert control.law_error(U, law(U)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.4, -0.6), (-0.6, 0.4)])
def test_law_error_takes_the_larger_distance(first, second):
    values = law(U)
    values[np.isclose(U, 0.3)] += first
    values[np.isclose(U, 0.6)] += second
    assert control.law_error(U, values) == pytest.approx(0.6, abs=1e-9)


def test_law_error_ignores_points_outside_the_edges():
    values = with_point(U, 13.0, 0.1)
    assert control.law_error(U, values) == pytest.approx(0, abs=1e-9)


def test_law_error_follows_a_bent_law():
    # a law that is straight in db over the pin voltage squared misses the line by 6/4 dB at the middle
    inside = (U - 0.15) / 0.7
    values = 10 + 6 * np.clip(inside, 0, 1) ** 2
    assert control.law_error(U, values) == pytest.approx(1.5, abs=0.01)


# slope

def test_slope_of_the_straight_law():
    slope, steep_v = control.steepest(U, law(U), VDD)
    assert slope == pytest.approx(6 / (0.7 * VDD), rel=1e-9)


@pytest.mark.parametrize("first, second", [(6.0, 2.0), (2.0, 6.0)])
def test_slope_takes_the_steeper_step(first, second):
    values = np.zeros_like(U)
    values[U > 0.5] += first
    values[U > 0.8] += second
    slope, steep_v = control.steepest(U, values, VDD)
    assert slope == pytest.approx(6.0 / (VDD / 30), rel=1e-9)
    expected_v = VDD * (0.5 + 0.5 + 1 / 30) / 2 if first > second else VDD * (0.8 + 0.8 + 1 / 30) / 2
    assert steep_v == pytest.approx(expected_v, rel=1e-9)


def test_slope_counts_a_fall_as_well():
    values = np.zeros_like(U)
    values[U > 0.5] -= 3.0
    slope, _ = control.steepest(U, values, VDD)
    assert slope == pytest.approx(3.0 / (VDD / 30), rel=1e-9)


def test_slope_over_an_uneven_step():
    # 0.15 sits half a grid step above 4/30
    values = np.where(U >= 0.15, 1.0, 0.0)
    slope, steep_v = control.steepest(U, values, VDD)
    assert slope == pytest.approx(1.0 / (VDD * (0.15 - 4 / 30)), rel=1e-9)
    assert steep_v == pytest.approx(VDD * (0.15 + 4 / 30) / 2, rel=1e-9)


# phase against the high range

@pytest.mark.parametrize("first, second", [(7.0, -4.0), (-4.0, 7.0)])
def test_phase_spread_takes_the_larger_move(first, second):
    phase = np.full_like(U, 170.0)
    phase[np.isclose(U, 0.2)] += first
    phase[np.isclose(U, 0.6)] += second
    # 170 + 7 stays under 180, 170 - 4 too, the wrap only matters past it
    assert control.spread_from_top(U, phase, wrap=True) == pytest.approx(7.0, abs=1e-9)


def test_phase_spread_wraps():
    phase = np.full_like(U, 178.0)
    phase[np.isclose(U, 0.2)] = -177.0
    assert control.spread_from_top(U, phase, wrap=True) == pytest.approx(5.0, abs=1e-9)


# rise over the value at vdd

@pytest.mark.parametrize("first, second", [(11.3, 11.25), (11.25, 11.3)])
def test_rise_over_top_takes_the_highest(first, second):
    values = np.full_like(U, 11.2)
    values[np.isclose(U, 0.5)] = first
    values[np.isclose(U, 0.6)] = second
    assert control.rise_over_top(U, values) == pytest.approx(0.1, abs=1e-9)


def test_rise_over_top_is_zero_when_vdd_is_highest():
    values = np.linspace(10, 11, len(U))
    assert control.rise_over_top(U, values) == 0


def test_rise_over_top_needs_vdd():
    with pytest.raises(MeasurementError, match="not one"):
        control.rise_over_top(U[:-1], np.ones(len(U) - 1))


# compression levels

SEARCH = np.array(control.SEARCH_FRACTIONS)


def test_drop_level_of_a_step():
    gains = np.where(SEARCH >= 0.52, 15.8, 10.0)
    assert control.drop_level(SEARCH, gains) == pytest.approx(0.51, abs=1e-12)


def test_drop_level_scans_down_from_vdd():
    # a dip of 0.6 dB at 0.9 is met before the low range
    gains = np.where(SEARCH >= 0.52, 15.8, 10.0)
    gains[np.isclose(SEARCH, 0.9)] = 15.2
    assert control.drop_level(SEARCH, gains) == pytest.approx(0.9, abs=1e-12)


def test_drop_level_needs_half_a_db():
    gains = np.where(SEARCH >= 0.52, 15.8, 15.4)
    with pytest.raises(MeasurementError, match="never falls"):
        control.drop_level(SEARCH, gains)


def test_compress_levels_in_volts():
    gains = law(SEARCH)
    gains[SEARCH >= 0.6] += 1.0
    drop_v, steep_v = control.compress_levels(SEARCH, gains, VDD)
    # 0.5 db under 17 db at vdd: the law reaches 16.5 at 0.7917 of vdd, so 0.79 is the highest below
    assert drop_v == pytest.approx(0.79 * VDD, abs=1e-9)
    assert steep_v == pytest.approx(0.595 * VDD, abs=1e-9)


# 28 ghz point of a sweep

def network(s21, f_ghz=None):
    f = np.arange(1, 60.05, 0.1) if f_ghz is None else np.asarray(f_ghz)
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.2
    s[:, 1, 1] = 0.25
    s[:, 0, 1] = 0.001
    s[:, 1, 0] = s21
    return skrf.Network(frequency=skrf.Frequency.from_f(f * 1e9, unit="Hz"), s=s, z0=50)


def test_at_tone_reads_the_28ghz_point():
    gain, phase = control.at_tone(network(5 * np.exp(1j * np.radians(-120))))
    assert gain == pytest.approx(20 * np.log10(5), abs=1e-9)
    assert phase == pytest.approx(-120, abs=1e-9)


def test_at_tone_needs_the_exact_point():
    with pytest.raises(MeasurementError, match="not one"):
        control.at_tone(network(5, np.arange(1, 60.1, 0.5) + 0.25))


# whole benches on written files

def write_sp_run(run, gains, phases, supply_ma, drive_scale=1.0):
    write_table(run / "control_op.txt", {
        "fraction": U, "drive": drive_scale * VDD * U, "pin": VDD * U * 300 / 301, "supply": -1e-3 * np.asarray(supply_ma),
        "gate": VDD * (1 - U), "tgate": VDD * (1 - U), "ogate": VDD * U,
    })
    for index, (gain, phase) in enumerate(zip(gains, phases)):
        s21 = 10 ** (gain / 20) * np.exp(1j * np.radians(phase))
        network(s21).write_touchstone(str(run / f"control_sp_{index}"))


@pytest.fixture
def sp_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    gains = law(U)
    gains[np.isclose(U, 0.4)] -= 0.3
    phases = 100 + 3 * U
    supply = np.full_like(U, 11.2)
    supply[np.isclose(U, 0.5)] = 11.25
    write_sp_run(tmp_path, gains, phases, supply)
    return tmp_path


def test_control_sp_reads_the_written_run(sp_run, capsys):
    control.control_sp(sp_run)
    printed = printed_figures(capsys)
    assert float(printed["control_flat_db"]) == pytest.approx(0, abs=1e-6)
    assert float(printed["control_flat_deg"]) == pytest.approx(3 * 0.15, abs=1e-6)
    assert float(printed["control_monotonic_db"]) == pytest.approx(law(0.4) - 0.3 - law(11 / 30), abs=1e-6)
    assert float(printed["control_law_error_db"]) == pytest.approx(0.3, abs=1e-6)
    assert float(printed["control_phase_deg"]) == pytest.approx(3.0, abs=1e-6)
    assert float(printed["control_s11_max_db"]) == pytest.approx(20 * np.log10(0.2), abs=1e-6)
    assert float(printed["control_s22_max_db"]) == pytest.approx(20 * np.log10(0.25), abs=1e-6)
    assert float(printed["control_current_ma"]) == pytest.approx(0.05, abs=1e-6)
    assert float(printed["control_current_u100_ma"]) == pytest.approx(11.2, abs=1e-6)
    assert float(printed["control_pin_resistance_kohm"]) == pytest.approx(300, rel=1e-6)
    assert float(printed["control_s21_u015_db"]) == pytest.approx(10.0, abs=1e-6)
    assert float(printed["control_s21_u100_deg"]) == pytest.approx(103.0, abs=1e-6)
    assert len([name for name in printed if name.startswith("control_s21_")]) == 26


def test_control_sp_refuses_a_truncated_touchstone_file(sp_run):
    shutil.copy(CASES / "control_sp_truncated.s2p", sp_run / "control_sp_7.s2p")
    with pytest.raises(MeasurementError, match="truncated"):
        control.control_sp(sp_run)


def test_control_sp_refuses_a_missing_touchstone_file(sp_run):
    (sp_run / "control_sp_32.s2p").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        control.control_sp(sp_run)


def test_control_sp_refuses_a_short_level_table(sp_run):
    shutil.copy(CASES / "control_op_short.txt", sp_run / "control_op.txt")
    with pytest.raises(MeasurementError, match="truncated"):
        control.control_sp(sp_run)


def test_control_sp_refuses_other_levels(sp_run):
    u = U.copy()
    u[np.isclose(u, 0.15)] = 0.16
    write_table(sp_run / "control_op.txt", {
        "fraction": u, "drive": VDD * u, "pin": VDD * u, "supply": np.full_like(u, -11.2e-3),
        "gate": VDD * (1 - u), "tgate": VDD * (1 - u), "ogate": VDD * u,
    })
    with pytest.raises(MeasurementError, match="levels are not"):
        control.control_sp(sp_run)


def test_control_sp_refuses_a_source_that_stayed_put(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_sp_run(tmp_path, law(U), np.zeros_like(U), np.full_like(U, 11.2), drive_scale=0.0)
    with pytest.raises(MeasurementError, match="does not follow"):
        control.control_sp(tmp_path)


def test_control_noise_takes_the_highest_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "16.85")
    write_table(tmp_path / "control_noise_levels.txt", {"fraction": U, "drive": VDD * U})

    # F = 2 at vdd, F = 2.5 at 0.5, F = 2.2 at 0: noise factor above 1 is (vn**2 - 4kTR) / 4kT0R
    four_k_t0_r = 4 * 1.380649e-23 * 290.0 * 50
    factors = np.full_like(U, 2.0)
    factors[np.isclose(U, 0.5)] = 2.5
    factors[0] = 2.2
    for index, factor in enumerate(factors):
        vn = np.sqrt(factor * four_k_t0_r)
        (tmp_path / f"control_noise_{index}.txt").write_text(f" frequency inoise_spectrum\n 2.8e10 {vn:.10e}\n")
    control.control_noise(tmp_path)
    printed = printed_figures(capsys)
    assert float(printed["control_nf_db"]) == pytest.approx(10 * np.log10(2.5 / 2), abs=1e-4)
    assert float(printed["control_nf_u100_db"]) == pytest.approx(10 * np.log10(2), abs=1e-4)
    assert float(printed["control_nf_u000_db"]) == pytest.approx(10 * np.log10(2.2), abs=1e-4)


def test_control_noise_refuses_a_missing_level(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_table(tmp_path / "control_noise_levels.txt", {"fraction": U, "drive": VDD * U})
    for index in range(len(U) - 1):
        (tmp_path / f"control_noise_{index}.txt").write_text(" frequency inoise_spectrum\n 2.8e10 1.2e-9\n")
    with pytest.raises(MeasurementError, match="control_noise_32.txt: file is missing"):
        control.control_noise(tmp_path)


def write_compress_run(run, gains_db, levels_v=None):
    search = np.where(SEARCH >= 0.52, 15.8, 10.0)
    search[SEARCH >= 0.7] += 0.6
    write_table(run / "control_compress_search.txt", {"fraction": SEARCH, "s21_db": search})
    expected = control.compress_levels(SEARCH, search, VDD) if levels_v is None else levels_v
    write_table(run / "control_compress_levels.txt", {"choice": [0, 1], "level_v": expected})

    time = np.arange(0, 5e-9 + 0.25e-12, 0.5e-12)
    emf = 6.32e-3 * np.sin(2 * np.pi * control.TONE * time)
    for name, level in zip(control.COMPRESS_LEVELS, control.compress_levels(SEARCH, search, VDD)):
        for power, scale in (("m40", 1), ("m20", 10)):
            gain = gains_db[name][power]
            write_table(run / f"control_compress_{name}_{power}.txt", {
                "time": time, "v(rf_out)": scale * emf * 10 ** (gain / 20) / 2, "v(source)": scale * emf,
                "v(range)": np.full_like(time, level), "v(rdrive)": np.full_like(time, level),
            })


@pytest.mark.parametrize("drop_drop, steep_drop", [(0.8, 0.3), (0.3, 0.8), (-0.2, -0.4)])
def test_control_compress_takes_the_worse_level(tmp_path, monkeypatch, capsys, drop_drop, steep_drop):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    gains = {"drop": {"m40": 10.0, "m20": 10.0 - drop_drop}, "steep": {"m40": 13.0, "m20": 13.0 - steep_drop}}
    write_compress_run(tmp_path, gains)
    control.control_compress(tmp_path)
    printed = printed_figures(capsys)
    assert float(printed["control_drop_level_v"]) == pytest.approx(0.69 * VDD, abs=1e-9)
    assert float(printed["control_steep_level_v"]) == pytest.approx(0.515 * VDD, abs=1e-9)
    assert float(printed["control_gain_drop_drop_db"]) == pytest.approx(drop_drop, abs=0.01)
    assert float(printed["control_gain_drop_steep_db"]) == pytest.approx(steep_drop, abs=0.01)
    assert float(printed["control_gain_drop_db"]) == pytest.approx(max(drop_drop, steep_drop), abs=0.01)
    assert float(printed["control_tone_gain_drop_db"]) == pytest.approx(10.0, abs=0.01)
    assert float(printed["control_tone_gain_steep_db"]) == pytest.approx(13.0, abs=0.01)


def test_control_compress_refuses_a_level_the_search_does_not_give(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    gains = {name: {"m40": 10.0, "m20": 9.8} for name in control.COMPRESS_LEVELS}
    write_compress_run(tmp_path, gains, levels_v=[0.75, 0.7725])
    with pytest.raises(MeasurementError, match="the search table gives"):
        control.control_compress(tmp_path)


def test_control_compress_refuses_a_truncated_transient(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    gains = {name: {"m40": 10.0, "m20": 9.8} for name in control.COMPRESS_LEVELS}
    write_compress_run(tmp_path, gains)
    path = tmp_path / "control_compress_steep_m20.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError, match="truncated"):
        control.control_compress(tmp_path)


def tone(gain_db, drift_db_per_ns=0.0):
    time = np.arange(0, 5e-9 + 0.25e-12, 0.5e-12)
    emf = 63.2e-3 * np.sin(2 * np.pi * control.TONE * time)
    gain = gain_db + drift_db_per_ns * 1e9 * time
    return time, emf * 10 ** (gain / 20) / 2, emf


def test_settled_gain_of_a_steady_tone():
    assert control.settled_gain(*tone(9.7)) == pytest.approx(9.7, abs=0.005)


@pytest.mark.parametrize("drift", [0.1, -0.1])
def test_settled_gain_refuses_a_gain_still_moving(drift):
    with pytest.raises(MeasurementError, match="still moves"):
        control.settled_gain(*tone(9.7, drift))


def test_settled_gain_keeps_a_slow_drift():
    # 0.03 dB/ns moves the halves' gains 0.03 dB apart, under the 0.05 dB allowed
    assert control.settled_gain(*tone(9.7, 0.03)) == pytest.approx(9.7 + 0.03 * 4, abs=0.01)


def test_control_compress_refuses_a_drifting_level(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    gains = {name: {"m40": 10.0, "m20": 9.8} for name in control.COMPRESS_LEVELS}
    write_compress_run(tmp_path, gains)
    path = tmp_path / "control_compress_drop_m20.txt"
    time, out, emf = tone(9.8, -0.2)
    level = control.compress_levels(SEARCH, np.loadtxt(tmp_path / "control_compress_search.txt", skiprows=1)[:, 1], VDD)[0]
    write_table(path, {"time": time, "v(rf_out)": out, "v(source)": emf,
                       "v(range)": np.full_like(time, level), "v(rdrive)": np.full_like(time, level)})
    with pytest.raises(MeasurementError, match="drop_m20.txt: the tone gain still moves"):
        control.control_compress(tmp_path)


def standby_columns(peak_ua, peak_at=118e-9, start_drift_ua=0.0):
    time = np.arange(0, 215e-9 + 5e-12, 10e-12)
    pin = VDD * np.clip((time - 10e-9) / 200e-9, 0, 1)
    supply = 114.5e-6 + (peak_ua - 14.5) * 1e-6 * np.exp(-(((time - peak_at) / 3e-9) ** 2))
    supply[time < 5e-9] += start_drift_ua * 1e-6
    return {"time": time, "i(vsupply)": -supply, "v(range)": pin}


def test_control_standby_reads_the_peak_over_the_ramp(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_table(tmp_path / "control_standby.txt", standby_columns(113.0))
    control.control_standby(tmp_path)
    printed = printed_figures(capsys)
    assert float(printed["standby_current_control_ua"]) == pytest.approx(113.0, abs=0.01)
    assert float(printed["standby_current_control_at_v"]) == pytest.approx(VDD * 108 / 200, abs=1e-3)
    assert float(printed["standby_current_control_start_ua"]) == pytest.approx(14.5, abs=0.01)


def test_control_standby_refuses_a_current_still_settling(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_table(tmp_path / "control_standby.txt", standby_columns(113.0, start_drift_ua=1.0))
    with pytest.raises(MeasurementError, match="still moves"):
        control.control_standby(tmp_path)


def test_control_standby_refuses_a_pin_that_never_rises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    columns = standby_columns(113.0)
    columns["v(range)"] = 0 * columns["time"]
    write_table(tmp_path / "control_standby.txt", columns)
    with pytest.raises(MeasurementError, match="does not rise"):
        control.control_standby(tmp_path)


def test_control_standby_refuses_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasurementError, match="missing"):
        control.control_standby(tmp_path)


def test_main_refuses_an_unknown_bench(capsys):
    assert control.main(["control", "sp"]) == 2


def test_pin_resistance_of_a_known_load():
    # 300 kohm to vss behind the 1 kohm source
    drive = np.array([0.0, 0.5, 1.0, 1.5])
    pin = drive * 300 / 301
    assert control.pin_resistance({"drive": drive, "pin": pin}) == pytest.approx(300, rel=1e-6)


def test_pin_resistance_takes_the_lowest():
    drive = np.array([0.0, 0.75, 1.5])
    for ratios in ([0.0, 100 / 101, 300 / 301], [0.0, 300 / 301, 100 / 101]):
        assert control.pin_resistance({"drive": drive, "pin": drive * np.array(ratios)}) == pytest.approx(100, rel=1e-6)


def test_pin_resistance_refuses_a_pin_that_draws_nothing():
    drive = np.array([0.0, 0.75, 1.5])
    with pytest.raises(MeasurementError):
        control.pin_resistance({"drive": drive, "pin": drive.copy()})
