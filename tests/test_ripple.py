import subprocess
from pathlib import Path

import numpy as np
import pytest

from lepstep import MeasurementError
from lepstep import post
from lepstep.readers import check_log

CASES = Path(__file__).parent / "cases"

# the case deck's bond wire, load and tap
BOND_L = 0.5e-9
BOND_R = 0.5
LOAD_R = 25.0
TAP_R = 500.0
TAP = 0.1
CAPACITANCE = {"high": 9.6e-12, "low": 4.8e-12}


def supply_transfer(f, capacitance):
    omega = 2 * np.pi * f
    load = 1 / (1j * omega * capacitance + 1 / LOAD_R + 1 / TAP_R)
    return load / (load + BOND_R + 1j * omega * BOND_L)


def expected(mode, f):
    return 20 * np.log10(TAP * np.abs(supply_transfer(f, CAPACITANCE[mode])))


@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ripple")
    (folder / "ripple_lc.sp").write_text((CASES / "ripple_lc.sp").read_text())
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "ripple_lc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    assert result.returncode == 0
    check_log(folder / "run.log")
    return folder


def printed_figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def copy_run(source, target):
    for mode in ("high", "low"):
        name = f"ripple_{mode}.txt"
        (target / name).write_text((source / name).read_text())
    return target


def test_ripple_of_a_bond_wire_into_an_rc_load(case_run, capsys):
    post.ripple(case_run)
    printed = printed_figures(capsys)

    for mode in ("high", "low"):
        for label, frequency in post.RIPPLE_POINTS.items():
            assert printed[f"ripple_{mode}_{label}_db"] == pytest.approx(expected(mode, frequency), abs=0.01)

        # the load current is vcc over 25 ohm, so 10 mV of ripple at 1 GHz gives 0.4 mA times the transfer
        current = 10 * abs(supply_transfer(1e9, CAPACITANCE[mode])) / LOAD_R
        assert printed[f"output_ripple_{mode}_ma"] == pytest.approx(current, rel=1e-3)

    # 9.6 pF rings lower than 4.8 pF and peaks higher, near 2.25 GHz
    f = np.geomspace(0.05e9, 5e9, 20001)
    peak = np.argmax(expected("high", f))
    assert printed["ripple_max_db"] == pytest.approx(expected("high", f[peak]), abs=0.02)
    assert printed["ripple_max_ghz"] == pytest.approx(f[peak] / 1e9, rel=0.01)
    assert printed["ripple_max_db"] == printed["ripple_high_max_db"] > printed["ripple_low_max_db"]


def test_ripple_refuses_a_missing_range(case_run, tmp_path):
    copy_run(case_run, tmp_path)
    (tmp_path / "ripple_low.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        post.ripple(tmp_path)


def test_ripple_refuses_a_garbled_row(case_run, tmp_path):
    copy_run(case_run, tmp_path)
    path = tmp_path / "ripple_high.txt"
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[1] = "9.8e-0x"
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        post.ripple(tmp_path)


def test_ripple_refuses_a_sweep_that_stops_short(case_run, tmp_path):
    copy_run(case_run, tmp_path)
    path = tmp_path / "ripple_low.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:700]) + "\n")
    with pytest.raises(MeasurementError, match="truncated"):
        post.ripple(tmp_path)


def test_ripple_refuses_a_missing_current(case_run, tmp_path):
    copy_run(case_run, tmp_path)
    path = tmp_path / "ripple_high.txt"
    lines = [line.rsplit(None, 1)[0] for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="output_current is missing"):
        post.ripple(tmp_path)
