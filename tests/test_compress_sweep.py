import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lepstep import MeasurementError
from lepstep.post import HBTS

SCRIPT = Path(__file__).parent.parent / "scripts" / "compress_sweep.py"
spec = importlib.util.spec_from_file_location("compress_sweep", SCRIPT)
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

TONE = 28e9
LOG = "Circuit: lepstep compression sweep at 28 GHz, both ranges\n\nNo. of Data Rows : 14001\n"


def write_run(run, log=LOG, q4_peak=1.2, gain_db=12.0):
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    time = np.linspace(0, 7e-9, 14001)
    tone = np.sin(2 * np.pi * TONE * time)
    columns = {net: np.full_like(time, 0.1) for pair in HBTS.values() for net in pair}
    columns["v(c2)"] = columns["v(xcore.xoutput.q3c)"] + q4_peak - 0.2 + 0.2 * tone
    columns["v(source)"] = 0.01 * tone
    columns["v(rf_out)"] = 0.005 * 10 ** (gain_db / 20) * tone
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [columns[name] for name in names[1:]])
    for mode in sweep.MODES:
        with open(run / f"sweep_{mode}.txt", "w") as handle:
            handle.write(" ".join(names) + "\n")
            np.savetxt(handle, data, fmt="%.10e")


def test_measure_gain_and_peaks(tmp_path):
    write_run(tmp_path / "run", q4_peak=1.3, gain_db=14.0)
    gain, peaks = sweep.measure(tmp_path / "run", "high")
    assert gain == pytest.approx(14.0, abs=0.01)
    assert peaks["q4"] == pytest.approx(1.3, abs=1e-3)
    assert peaks["q1"] == pytest.approx(0.0)


def test_measure_refuses_an_ngspice_error(tmp_path):
    write_run(tmp_path / "run", log=LOG + "Error: no such vector vrange\n")
    with pytest.raises(MeasurementError, match="no such vector"):
        sweep.measure(tmp_path / "run", "low")


def sweep_rows(peaks, statuses=None):
    statuses = statuses or ["ok"] * len(peaks)
    return [
        {"corner": "fast", "range": "high", "level_dbm": float(level), "peaks": {"q4": peak}, "status": status}
        for level, peak, status in zip(range(-10, -10 + len(peaks)), peaks, statuses)
    ]


def test_safe_input_stops_at_the_first_level_over_the_limit():
    rows = sweep_rows([1.3, 1.45, 1.49, 1.52, 1.48])
    assert sweep.safe_input(rows, "fast", "high", [-10.0, -9.0, -8.0, -7.0, -6.0]) == -8.0


def test_safe_input_stops_at_a_failed_run():
    rows = sweep_rows([1.3, 1.35, 1.4], ["ok", "timestep too small", "ok"])
    assert sweep.safe_input(rows, "fast", "high", [-10.0, -9.0, -8.0]) == -10.0


def test_safe_input_none_when_the_lowest_level_fails():
    rows = sweep_rows([1.55, 1.4])
    assert sweep.safe_input(rows, "fast", "high", [-10.0, -9.0]) is None
