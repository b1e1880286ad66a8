import shutil
from pathlib import Path

import numpy as np
import pytest

from lepstep import MeasurementError
from lepstep import post

TONE = 28e9
CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def headroom_columns(low_vce):
    time = np.linspace(0, 7e-9, 7001)
    tone = np.sin(2 * np.pi * TONE * time)
    flat = {
        "v(e1_core)": 0.0, "v(xcore.xinput.q1c)": 0.6, "v(c1)": 1.5,
        "v(xcore.xoutput.q3c)": 0.6,
        "v(xcore.xbias.ref1)": 0.9, "v(xcore.xbias.eref1)": 0.01,
        "v(xcore.xbias.ref2)": 0.9, "v(xcore.xbias.eref2)": 0.01,
    }
    columns = {"time": time}
    columns.update({net: np.full_like(time, value) for net, value in flat.items()})

    # q3 swings down to low_vce, q4 up to 1.2 V
    columns["v(e2_core)"] = 0.6 - (low_vce + 0.1) + 0.1 * tone
    columns["v(c2)"] = 0.6 + 1.0 + 0.2 * tone
    columns[post.OUTPUT_CURRENT] = 5e-3 + 2e-3 * tone
    columns[post.INPUT_CURRENT] = 5e-3 + 1e-3 * tone

    # switches: the coupling switch off with tert swinging 0.3 V about vss, the tuning
    # switch off with its plate at vcc/2, the output switch on with its gate at vcc
    columns["v(tert)"] = 0.3 * tone
    columns["v(xcore.xswitch.gate)"] = 0 * time
    columns["v(xcore.xswitch.plate)"] = 0.75 + 0.2 * tone
    columns["v(xcore.xswitch.tgate)"] = 0 * time
    columns["v(sec)"] = 0.1 * tone
    columns["v(xcore.mo)"] = 0.09 * tone
    columns["v(xcore.xswitch.ogate)"] = np.full_like(time, 1.5)
    return columns


def test_headroom_takes_the_worst_device_and_range(tmp_path, capsys):
    write_table(tmp_path / "headroom_high.txt", headroom_columns(0.45))
    write_table(tmp_path / "headroom_low.txt", headroom_columns(0.41))
    post.headroom(tmp_path)
    printed = printed_figures(capsys)
    assert float(printed["vce_min_v"]) == pytest.approx(0.41, abs=2e-3)
    assert float(printed["vce_peak_v"]) == pytest.approx(1.2, abs=2e-3)
    assert float(printed["c2_swing_high_v"]) == pytest.approx(0.2, abs=2e-3)
    assert float(printed["output_ac_ratio_high"]) == pytest.approx(0.4, abs=5e-3)
    assert float(printed["coupling_switch_stress_v"]) == pytest.approx(0.3, abs=2e-3)
    assert float(printed["tuning_switch_stress_v"]) == pytest.approx(0.95, abs=2e-3)
    assert float(printed["output_switch_stress_v"]) == pytest.approx(1.6, abs=2e-3)
    assert float(printed["switch_stress_v"]) == pytest.approx(1.6, abs=2e-3)


def test_headroom_refuses_a_missing_switch_net(tmp_path):
    columns = headroom_columns(0.45)
    del columns["v(xcore.xswitch.tgate)"]
    write_table(tmp_path / "headroom_high.txt", columns)
    write_table(tmp_path / "headroom_low.txt", headroom_columns(0.45))
    with pytest.raises(MeasurementError):
        post.headroom(tmp_path)


def test_headroom_refuses_a_missing_device(tmp_path):
    columns = headroom_columns(0.45)
    del columns["v(xcore.xbias.eref2)"]
    write_table(tmp_path / "headroom_high.txt", columns)
    write_table(tmp_path / "headroom_low.txt", headroom_columns(0.45))
    with pytest.raises(MeasurementError):
        post.headroom(tmp_path)


def test_function_reads_each_range_in_its_own_window(tmp_path, capsys):
    time = np.linspace(0, 79e-9, 316001)
    # the tone is off while the driver settles, as in the bench
    source = 6.32e-3 * np.sin(2 * np.pi * TONE * time) * ((time <= 5.1e-9) | (time >= 75e-9))

    # gain 8 (18.06 db) before the toggle at 5 ns, 4 (12.04 db) after it
    output = np.where(time <= 5e-9, 4.0, 2.0) * source
    write_table(tmp_path / "function.txt", {"time": time, "v(rf_out)": output, "v(source)": source, "v(xcore.xswitch.gate)": 0 * time})
    post.function(tmp_path)
    printed = printed_figures(capsys)
    assert float(printed["tone_gain_high_db"]) == pytest.approx(20 * np.log10(8), abs=0.02)
    assert float(printed["tone_gain_low_db"]) == pytest.approx(20 * np.log10(4), abs=0.02)
    assert float(printed["tone_step_db"]) == pytest.approx(20 * np.log10(2), abs=0.02)


def test_power_takes_the_higher_range(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    time = np.linspace(0, 3e-9, 301)
    for mode, current in (("high", 10e-3), ("low", 12e-3)):
        write_table(tmp_path / f"power_{mode}.txt", {
            "time": time, "i(vsupply)": -current + 0 * time, "v(vcc)": 1.5 + 0 * time, "v(iref)": 0.9 + 0 * time,
            post.INPUT_CURRENT: 5e-3 + 0 * time, post.OUTPUT_CURRENT: 4.8e-3 + 0 * time,
        })
    post.power(tmp_path)
    printed = printed_figures(capsys)
    assert float(printed["dc_power_mw"]) == pytest.approx(18.0, rel=1e-6)
    assert float(printed["iref_pin_v"]) == pytest.approx(0.6, rel=1e-6)
    assert float(printed["input_stage_high_ma"]) == pytest.approx(5.0, rel=1e-6)
    assert float(printed["output_stage_high_ma"]) == pytest.approx(4.8, rel=1e-6)


def case_run(tmp_path, bench):
    run = tmp_path / bench
    shutil.copytree(CASES / bench, run)
    return run


def edit_table(path, edit):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    columns = {name: rows[:, number] for number, name in enumerate(names)}
    edit(columns)
    write_table(path, columns)


def insert_times(path, times):
    def edit(columns):
        merged = np.union1d(columns["time"], times)
        for name in columns:
            if name != "time":
                columns[name] = np.interp(merged, columns["time"], columns[name])
        columns["time"] = merged
    edit_table(path, edit)


def set_values(path, name, value, start=-np.inf, stop=np.inf):
    def edit(columns):
        columns[name][(columns["time"] > start) & (columns["time"] < stop)] = value
    edit_table(path, edit)


def test_en_reads_the_case_tables(tmp_path, capsys):
    post.en(case_run(tmp_path, "en"))
    printed = printed_figures(capsys)

    # 0.05 dB per percent in the high range sets 10%, and 0.5 mV per percent on each reference
    assert float(printed["tolerance_pct"]) == pytest.approx(10.0, rel=1e-6)
    assert float(printed["ref1_tolerance_mv"]) == pytest.approx(5.0, rel=1e-6)
    assert float(printed["gain_per_pct_low_db"]) == pytest.approx(0.03, rel=1e-6)
    assert float(printed["phase_per_pct_high_deg"]) == pytest.approx(0.2, rel=1e-6)
    assert float(printed["input_stage_ma"]) == pytest.approx(5.0, rel=1e-6)

    # the gates move -60, -90 and +120 mV over the steepest 5 mV, a mean of 90 mV, while
    # the gain moves 0.9 dB and the phase -2 degrees, so 10 dB per volt sets 50 mV
    assert float(printed["steepest_v"]) == pytest.approx(0.7675, abs=1e-9)
    assert float(printed["steepest_slope_db_per_v"]) == pytest.approx(180.0, rel=1e-6)
    assert float(printed["tuning_gate_move_mv"]) == pytest.approx(-90.0, rel=1e-6)
    assert float(printed["output_gate_move_mv"]) == pytest.approx(120.0, rel=1e-6)
    assert float(printed["gain_per_gate_v_db"]) == pytest.approx(10.0, rel=1e-6)
    assert float(printed["phase_per_gate_v_deg"]) == pytest.approx(-2 / 0.09, rel=1e-6)
    assert float(printed["gate_tolerance_mv"]) == pytest.approx(50.0, rel=1e-6)

    # high range: the input stage crosses 1% last, ref1 enters its 5 mV last, the output gate
    # is back within 50 mV 12.5 ns after en rises
    assert float(printed["turn_off_high_ns"]) == pytest.approx(1.98, abs=1e-6)
    assert float(printed["turn_on_high_input_ns"]) == pytest.approx(36.0, abs=1e-6)
    assert float(printed["turn_on_high_output_ns"]) == pytest.approx(13.5, abs=1e-6)
    assert float(printed["turn_on_high_gates_ns"]) == pytest.approx(12.5, abs=1e-6)
    assert float(printed["turn_on_high_ns"]) == pytest.approx(45.0, abs=1e-6)

    # from standby in the low range the output gate settles last, 35 ns after both pins rise,
    # and 50 ns after en rises again at the steepest voltage
    assert float(printed["turn_on_together_input_ns"]) == pytest.approx(28.0, abs=1e-6)
    assert float(printed["turn_on_together_output_ns"]) == pytest.approx(9.0, abs=1e-6)
    assert float(printed["turn_on_together_ns"]) == pytest.approx(35.0, abs=1e-6)
    assert float(printed["turn_on_steepest_input_ns"]) == pytest.approx(28.0, abs=1e-6)
    assert float(printed["turn_on_steepest_ns"]) == pytest.approx(50.0, abs=1e-6)
    assert float(printed["turn_on_ns"]) == pytest.approx(50.0, abs=1e-6)
    assert float(printed["turn_off_steepest_ns"]) == pytest.approx(3.96, abs=1e-6)
    assert float(printed["turn_off_ns"]) == pytest.approx(3.96, abs=1e-6)

    assert float(printed["standby_current_high_ua"]) == pytest.approx(5.0, abs=1e-6)
    assert float(printed["standby_current_low_ua"]) == pytest.approx(12.0, abs=1e-6)
    assert float(printed["standby_current_ua"]) == pytest.approx(12.0, abs=1e-6)
    assert float(printed["standby_s21_db"]) == pytest.approx(-55.0, abs=1e-6)
    assert float(printed["standby_s21_high_db"]) == pytest.approx(-60.0, abs=1e-6)


def test_en_takes_the_phase_where_it_binds_the_gates(tmp_path, capsys):
    run = case_run(tmp_path, "en")

    # 20 degrees over the 90 mV mean move is 222 degrees per volt, so 5 degrees allow 22.5 mV
    edit_table(run / "en_steepest_upper.txt", lambda columns: columns.update({"s21_deg": np.array([-168.0])}))
    post.en(run)
    printed = printed_figures(capsys)
    assert float(printed["gate_tolerance_mv"]) == pytest.approx(22.5, rel=1e-6)


def test_en_takes_the_slowest_run(tmp_path, capsys):
    run = case_run(tmp_path, "en")

    # the high range's output gate held 100 mV low until 91 ns is back within 50 mV at 111.025 ns
    set_values(run / "en_tran.txt", "v(xcore.xswitch.ogate)", 1.40, 41.06e-9, 95e-9)
    post.en(run)
    printed = printed_figures(capsys)
    assert float(printed["turn_on_high_gates_ns"]) == pytest.approx(69.975, abs=1e-6)
    assert float(printed["turn_on_steepest_ns"]) == pytest.approx(50.0, abs=1e-6)
    assert float(printed["turn_on_ns"]) == pytest.approx(69.975, abs=1e-6)


def test_en_takes_the_slower_turn_off_and_the_higher_standby_current(tmp_path, capsys):
    run = case_run(tmp_path, "en")

    # the high range's input stage holds 2.5 mA until 3.05 ns and crosses 50 uA at 5.99 ns
    set_values(run / "en_tran.txt", "i(vemitter1)", 2.5e-3, 2.5e-9, 3.1e-9)
    set_values(run / "en_tran.txt", "i(vsupply)", -120e-6, 6e-9, 41.02e-9)
    post.en(run)
    printed = printed_figures(capsys)
    assert float(printed["turn_off_high_ns"]) == pytest.approx(4.94, abs=1e-6)
    assert float(printed["turn_off_ns"]) == pytest.approx(4.94, abs=1e-6)
    assert float(printed["standby_current_high_ua"]) == pytest.approx(20.0, abs=1e-6)
    assert float(printed["standby_current_ua"]) == pytest.approx(20.0, abs=1e-6)


def test_en_refuses_a_missing_reference_node(tmp_path):
    run = case_run(tmp_path, "en")
    edit_table(run / "en_tran.txt", lambda columns: columns.pop("v(xcore.xbias.ref2)"))
    with pytest.raises(MeasurementError, match="missing"):
        post.en(run)


def test_en_refuses_a_missing_gate(tmp_path):
    run = case_run(tmp_path, "en")
    edit_table(run / "en_steepest_tran.txt", lambda columns: columns.pop("v(xcore.xswitch.tgate)"))
    with pytest.raises(MeasurementError, match="tgate\\) is missing"):
        post.en(run)


@pytest.mark.parametrize("name", ["en_steepest_dc.txt", "en_grid.txt", "en_fine.txt", "en_steepest_lower.txt", "en_steepest_tran.txt"])
def test_en_refuses_a_missing_steepest_file(tmp_path, name):
    run = case_run(tmp_path, "en")
    (run / name).unlink()
    with pytest.raises(MeasurementError, match="file is missing"):
        post.en(run)


def test_en_refuses_nan(tmp_path):
    run = case_run(tmp_path, "en")
    set_values(run / "en_tran.txt", "i(vemitter1)", np.nan, 30e-9, 31e-9)
    with pytest.raises(MeasurementError, match="NaN"):
        post.en(run)


def test_en_refuses_a_truncated_transient(tmp_path):
    run = case_run(tmp_path, "en")
    lines = (run / "en_steepest_tran.txt").read_text().splitlines()
    (run / "en_steepest_tran.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="truncated"):
        post.en(run)


def test_en_refuses_a_missing_standby_run(tmp_path):
    run = case_run(tmp_path, "en")
    (run / "en_standby_low.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        post.en(run)


def test_en_refuses_a_gain_that_ignores_the_current(tmp_path):
    run = case_run(tmp_path, "en")
    for mode in ("high", "low"):
        shutil.copy(run / f"en_{mode}_nominal.txt", run / f"en_{mode}_reduced.txt")
    with pytest.raises(MeasurementError, match="neither gain nor phase moves with the stage current"):
        post.en(run)


def test_en_refuses_a_gain_that_ignores_the_gates(tmp_path):
    run = case_run(tmp_path, "en")
    shutil.copy(run / "en_steepest_lower.txt", run / "en_steepest_upper.txt")
    with pytest.raises(MeasurementError, match="neither gain nor phase moves with the gates"):
        post.en(run)


def test_en_refuses_gates_that_ignore_the_pin(tmp_path):
    run = case_run(tmp_path, "en")
    def hold(columns):
        for name in post.GATES:
            columns[name][:] = 0.5
    edit_table(run / "en_steepest_dc.txt", hold)
    with pytest.raises(MeasurementError, match="do not follow the pin"):
        post.en(run)


def test_en_refuses_a_choice_off_the_steepest_step(tmp_path):
    run = case_run(tmp_path, "en")

    # a 3 dB fall from 0.2 to 0.25 V is the steepest step, which the fine grid does not span
    def fall(columns):
        columns["s21_db"][5] = 7.0
    edit_table(run / "en_grid.txt", fall)
    with pytest.raises(MeasurementError, match="the fine grid's first point is at 0.75 V, not at 0.2 V"):
        post.en(run)


def test_en_refuses_gates_swept_off_the_steepest_fine_step(tmp_path):
    run = case_run(tmp_path, "en")

    # a 1.9 dB fall from 0.785 to 0.79 V is now the steepest fine step
    def fall(columns):
        columns["s21_db"][8:] -= 2.0
    edit_table(run / "en_fine.txt", fall)
    with pytest.raises(MeasurementError, match="the dc sweep is at 0.765 V, not at 0.785 V"):
        post.en(run)


def test_en_refuses_a_transient_off_the_steepest_voltage(tmp_path):
    run = case_run(tmp_path, "en")
    set_values(run / "en_steepest_tran.txt", "v(rdrive)", 0.75, 11.08e-9)
    with pytest.raises(MeasurementError, match="range in the transient is at 0.75 V, not at 0.7675 V"):
        post.en(run)


def test_en_refuses_a_stage_that_stays_on(tmp_path):
    run = case_run(tmp_path, "en")
    set_values(run / "en_tran.txt", "i(vemitter2)", 1e-3, 5e-9, 41e-9)
    with pytest.raises(MeasurementError, match="never turns off"):
        post.en(run)


def test_en_refuses_a_standby_current_still_moving(tmp_path):
    run = case_run(tmp_path, "en")
    set_values(run / "en_tran.txt", "i(vsupply)", -110e-6, 35e-9, 41.02e-9)
    with pytest.raises(MeasurementError, match="standby current still moves"):
        post.en(run)


def test_en_refuses_a_low_range_standby_current_still_moving(tmp_path):
    run = case_run(tmp_path, "en")
    set_values(run / "en_steepest_tran.txt", "i(vsupply)", -113e-6, 5e-9, 11.01e-9)
    with pytest.raises(MeasurementError, match="low range standby current still moves"):
        post.en(run)


def test_en_refuses_a_turn_on_that_never_settles(tmp_path):
    run = case_run(tmp_path, "en")

    # the output stage rings 20% about its active current until 15 ns before the end
    shutil.copy(run / "en_tran_ringing.txt", run / "en_tran.txt")
    with pytest.raises(MeasurementError, match="i\\(vemitter2\\) settles only"):
        post.en(run)


def test_en_refuses_a_gate_that_settles_too_late(tmp_path):
    run = case_run(tmp_path, "en")

    # a 100 mV glitch on the output gate at 236 ns, 15 ns before the end
    insert_times(run / "en_steepest_tran.txt", [235.9e-9, 236e-9, 236.1e-9])
    set_values(run / "en_steepest_tran.txt", "v(xcore.xswitch.ogate)", 0.80, 235.95e-9, 236.05e-9)
    with pytest.raises(MeasurementError, match="ogate\\) settles only"):
        post.en(run)


def test_en_refuses_a_together_turn_on_that_never_settles(tmp_path):
    run = case_run(tmp_path, "en")

    # the coupling gate's last sample before en falls lies 270 mV off its final value
    set_values(run / "en_steepest_tran.txt", "v(xcore.xswitch.gate)", 0.5, 60e-9, 62e-9)
    with pytest.raises(MeasurementError, match="gate\\) never settles after en rises"):
        post.en(run)


def test_en_refuses_a_return_to_another_state(tmp_path):
    run = case_run(tmp_path, "en")
    set_values(run / "en_tran.txt", "i(vemitter1)", 5.3e-3, 85e-9)
    with pytest.raises(MeasurementError, match="not at its active"):
        post.en(run)


def test_en_refuses_a_steepest_run_away_from_its_dc_state(tmp_path):
    run = case_run(tmp_path, "en")

    # 5.6 mA against the 5 mA of the dc operating point lies outside the 0.5 mA tolerance
    set_values(run / "en_steepest_tran.txt", "i(vemitter1)", 5.6e-3, 175e-9)
    with pytest.raises(MeasurementError, match="vemitter1\\) never settles after en rises"):
        post.en(run)


def test_en_refuses_en_that_never_rises(tmp_path):
    run = case_run(tmp_path, "en")
    set_values(run / "en_tran.txt", "v(en)", 0.0, 41e-9)
    with pytest.raises(MeasurementError, match="not down then up"):
        post.en(run)


def test_en_refuses_a_steepest_run_that_starts_active(tmp_path):
    run = case_run(tmp_path, "en")
    set_values(run / "en_steepest_tran.txt", "v(en)", 1.5, stop=11.01e-9)
    with pytest.raises(MeasurementError, match="not up then down then up"):
        post.en(run)


def test_standby_overload_takes_the_worst_device_switch_and_range(tmp_path, capsys):
    post.standby_overload(case_run(tmp_path, "standby_overload"))
    printed = printed_figures(capsys)
    assert float(printed["vce_peak_high_v"]) == pytest.approx(1.36, abs=1e-6)
    assert float(printed["vce_peak_low_v"]) == pytest.approx(1.40, abs=1e-6)
    assert float(printed["q1_vce_peak_v"]) == pytest.approx(1.40, abs=1e-6)
    assert float(printed["q2_vce_peak_v"]) == pytest.approx(1.5 - 0.88, abs=1e-6)
    assert float(printed["vce_peak_v"]) == pytest.approx(1.40, abs=1e-6)
    assert float(printed["coupling_switch_stress_v"]) == pytest.approx(1.5, abs=1e-6)
    assert float(printed["tuning_switch_stress_v"]) == pytest.approx(1.57, abs=1e-6)
    assert float(printed["output_switch_stress_v"]) == pytest.approx(1.55, abs=1e-6)
    assert float(printed["switch_stress_v"]) == pytest.approx(1.57, abs=1e-6)


def test_standby_overload_refuses_a_missing_switch_gate(tmp_path):
    run = case_run(tmp_path, "standby_overload")
    edit_table(run / "standby_overload_low.txt", lambda columns: columns.pop("v(xcore.xswitch.ogate)"))
    with pytest.raises(MeasurementError, match="missing"):
        post.standby_overload(run)


def test_standby_overload_refuses_a_truncated_run(tmp_path):
    run = case_run(tmp_path, "standby_overload")
    lines = (run / "standby_overload_high.txt").read_text().splitlines()
    (run / "standby_overload_high.txt").write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(MeasurementError, match="truncated"):
        post.standby_overload(run)


def test_standby_overload_refuses_a_peak_still_rising(tmp_path):
    run = case_run(tmp_path, "standby_overload")

    # q1's collector creeps up 1 mV/ns
    def creep(columns):
        columns["v(xcore.xinput.q1c)"] += 1e-3 * columns["time"] / 1e-9
    edit_table(run / "standby_overload_high.txt", creep)
    with pytest.raises(MeasurementError, match="q1 peak .* has not settled"):
        post.standby_overload(run)
