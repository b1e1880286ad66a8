import numpy as np
import pytest

from lepstep import MeasurementError
from lepstep import post

TONE = 28e9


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
    time = np.linspace(0, 10e-9, 40001)
    source = 6.32e-3 * np.sin(2 * np.pi * TONE * time)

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
