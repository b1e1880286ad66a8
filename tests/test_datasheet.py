import importlib.util
import math
import os
import shutil
import time
from pathlib import Path

import pytest

from lepstep import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet.py"
CORNERS = Path(__file__).parent / "cases" / "corners.limits.toml"

CORNER_TABLE = """\
| corner | process | resistors | capacitors | HBTs | supply | temperature |
| --- | --- | --- | --- | --- | --- | --- |
| typ | tt | typ | typ | typ | 1.5 V | 27 C |
| slow | ss | wcs | wcs | wcs | 1.425 V | -40 C |
| fast | ff | bcs | bcs | bcs | 1.575 V | -40 C |
| hot | ss | wcs | wcs | wcs | 1.425 V | 85 C |"""


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load(SCRIPT, "datasheet")


def hot_corner_without(key, folder):
    head, hot = CORNERS.read_text().rsplit("[[corner]]", 1)
    lines = hot.splitlines()
    kept = [line for line in lines if not line.startswith(f"{key} =")]
    assert len(kept) == len(lines) - 1
    path = folder / f"no_{key}.limits.toml"
    path.write_text(head + "[[corner]]" + "\n".join(kept) + "\n")
    return path


# corner table

def test_corner_table_from_a_limits_file():
    assert datasheet.corner_table(datasheet.read_corners(CORNERS)) == CORNER_TABLE


@pytest.mark.parametrize("key", ["vdd", "temp", "process"])
def test_corner_without_a_key_refused(tmp_path, key):
    with pytest.raises(MeasurementError, match=f"corner hot has no {key}"):
        datasheet.read_corners(hot_corner_without(key, tmp_path))


@pytest.mark.parametrize("value", ['"85"', "nan", "true"])
def test_corner_temperature_not_a_number_refused(tmp_path, value):
    path = tmp_path / "text.limits.toml"
    path.write_text(CORNERS.read_text().replace("temp = 85", f"temp = {value}"))
    with pytest.raises(MeasurementError, match="corner hot has temp"):
        datasheet.read_corners(path)


def test_limits_file_missing_refused(tmp_path):
    with pytest.raises(MeasurementError, match="is missing"):
        datasheet.read_corners(tmp_path / "absent.limits.toml")


def test_project_limits_name_the_datasheet_corners():
    corners = datasheet.read_corners(datasheet.LIMITS)
    assert sorted(corner["name"] for corner in corners) == sorted(datasheet.CORNERS)


# safe input

@pytest.mark.parametrize("high, low", [(-9.0, -7.0), (-7.0, -9.0)])
def test_safe_input_is_the_lower_range(high, low):
    safe = {("typ", "high"): -20.0, ("typ", "low"): -20.0, ("fast", "high"): high, ("fast", "low"): low}
    assert datasheet.safe_input(safe) == -9.0


@pytest.mark.parametrize("high, low", [(None, -7.0), (-7.0, None), (math.nan, -7.0), (-7.0, math.nan)])
def test_safe_input_missing_refused(high, low):
    with pytest.raises(MeasurementError, match="no safe input"):
        datasheet.safe_input({("fast", "high"): high, ("fast", "low"): low})


# import without a run

def test_importable_without_a_sign_off_run(tmp_path):
    copy = tmp_path / "scripts" / "datasheet.py"
    copy.parent.mkdir()
    shutil.copy(SCRIPT, copy)
    alone = load(copy, "datasheet_alone")
    assert alone.RUN == tmp_path / "build/signoff/lepstep"
    assert not (tmp_path / "build").exists()

    (tmp_path / "signoff").mkdir()
    shutil.copy(CORNERS, alone.LIMITS)
    with pytest.raises(MeasurementError, match="report.json is missing"):
        alone.main()
    assert not (tmp_path / "doc").exists()


# package noise run

@pytest.fixture
def package_folder(tmp_path, monkeypatch):
    folder = tmp_path / "noise_package"
    monkeypatch.setattr(datasheet, "PACKAGE_NOISE", folder)
    datasheet.fresh_record.cache_clear()
    datasheet.package_noise.cache_clear()
    yield folder
    datasheet.fresh_record.cache_clear()
    datasheet.package_noise.cache_clear()


def package_run(folder, corner, text, age=3600):
    run = folder / "spec/noise" / datasheet.run_name(corner, bump=datasheet.BUMP)
    run.mkdir(parents=True)
    log = run / "post.log"
    log.write_text(text)
    stamp = time.time() + age
    os.utime(log, (stamp, stamp))
    return run


def test_package_run_named_as_signoff_names_it():
    assert datasheet.run_name("typ", bump=20e-12) == "typ_bump_2e-11"


def test_package_noise_missing_refused(package_folder):
    with pytest.raises(MeasurementError, match="holds no run: run `signoff sim signoff/lepstep.toml noise"):
        datasheet.package_noise("typ")


def test_package_noise_corner_missing_refused(package_folder):
    package_run(package_folder, "typ", "nf_high_db = 2.5\nnf_low_db = 2.6\n")
    with pytest.raises(MeasurementError, match="hot_bump_2e-11 is missing"):
        datasheet.package_noise("hot")


def test_package_noise_older_than_the_tree_refused(package_folder):
    package_run(package_folder, "typ", "nf_high_db = 2.5\nnf_low_db = 2.6\n", age=-10 * 365 * 86400)
    with pytest.raises(MeasurementError, match="older than this tree"):
        datasheet.package_noise("typ")


def test_package_noise_read(package_folder):
    package_run(package_folder, "typ", "nf_high_db = 2.5\nnf_low_db = 2.625\nnot a figure\n")
    assert datasheet.package_noise("typ") == {"nf_high_db": 2.5, "nf_low_db": 2.625}


# package table

def fake_figures(offset):
    return lambda *where: {"s21_high_db": 16.0 + offset, "s21_low_db": 10.0 + offset, "s11_max_db": -12.0 + offset,
                           "nf_high_db": 2.5 + offset, "nf_low_db": 2.6 + offset}


def test_package_table_gives_both_grounds(monkeypatch):
    def printed(bench, corner):
        return fake_figures(0.5 if bench == "ground" else 0.0)() if corner != "hot" else fake_figures(1.0 if bench == "ground" else 0.25)()

    monkeypatch.setattr(datasheet, "printed", printed)
    monkeypatch.setattr(datasheet, "package_noise", lambda corner: fake_figures(0.125 if corner != "hot" else 1.5)())
    lines = datasheet.package_table().splitlines()
    assert lines[2] == "| S21 at 28 GHz, high range | ideal | 16.0 | 16.0 | 16.2 | dB |"
    assert lines[3] == "| S21 at 28 GHz, high range | 20 pH on each pin | 16.5 | 16.5 | 17.0 | dB |"
    assert lines[-2] == "| noise figure at 28 GHz, low range | ideal | 2.60 | 2.60 | 2.85 | dB |"
    assert lines[-1] == "| noise figure at 28 GHz, low range | 20 pH on each pin | 2.73 | 2.73 | 4.10 | dB |"


def test_package_table_without_a_figure_refused(monkeypatch):
    monkeypatch.setattr(datasheet, "printed", fake_figures(0.0))
    monkeypatch.setattr(datasheet, "package_noise", lambda corner: {"nf_high_db": 2.5})
    with pytest.raises(MeasurementError, match="the package noise run at typ printed no nf_low_db"):
        datasheet.package_table()


# ground bench bumps

def test_project_ground_bench_matches_package_noise():
    datasheet.ground_bumps()


def test_ground_bench_bump_unlike_package_noise_refused(tmp_path, monkeypatch):
    bench = tmp_path / "ground.sp"
    bench.write_text(datasheet.GROUND_BENCH.read_text().replace("lbump_in vss_in shared 20p", "lbump_in vss_in shared 15p"))
    monkeypatch.setattr(datasheet, "GROUND_BENCH", bench)
    with pytest.raises(MeasurementError, match="puts 15p on lbump_in"):
        datasheet.ground_bumps()


# coil values

@pytest.mark.parametrize("text, value", [("78p", 78e-12), ("0.88", 0.88), ("1.8e9", 1.8e9), ("2MEG", 2e6), ("10", 10.0)])
def test_spice_number(text, value):
    assert math.isclose(datasheet.spice_number(text), value)


def test_coil_values_of_the_project():
    coils = datasheet.coil_values()
    assert 0 < coils["k_ps"] < 1
    assert 10e-12 < coils["l_le"] < 1e-9


def test_coil_netlist_without_a_value_refused(tmp_path, monkeypatch):
    netlist = tmp_path / "coils.spice"
    netlist.write_text("\n".join(line for line in datasheet.COILS.read_text().splitlines() if not line.startswith(".param l_le=")))
    monkeypatch.setattr(datasheet, "COILS", netlist)
    with pytest.raises(MeasurementError, match="sets no l_le"):
        datasheet.coil_values()


# shorted coupling record

def test_last_coupling_attempt_of_the_project():
    row = datasheet.limits()["coupling_shorted"]["row"]
    attempt = datasheet.coupling_attempt(row)
    assert attempt["shorted"] > row["max"]
    assert attempt["steps"]


def test_coupling_attempt_without_figures_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "attempt.txt").write_text("coupling_shorted, attempt 5: not run\n")
    with pytest.raises(MeasurementError, match="gives no"):
        datasheet.coupling_attempt({"out_of_reach": ["attempt.txt"]})


# safe input's limit

def compression_row(mode, level, q2, q4):
    return {"commit": "abc1234", "corner": "fast", "range": mode, "level_dbm": str(level), "gain_db": "16",
            "vce_peak_q2_v": str(q2), "vce_peak_q4_v": str(q4), "status": "ok"}


def test_safe_limit_names_the_range_and_the_hbt():
    records = [compression_row("high", -16, 1.2, 1.4), compression_row("high", -15, 1.3, 1.6),
               compression_row("low", -13, 1.3, 1.4), compression_row("low", -12, 1.55, 1.45)]
    safe = {("fast", "high"): -16.0, ("fast", "low"): -13.0}
    assert datasheet.safe_limit(records, safe) == ("high", "q4")


def test_safe_limit_beyond_the_sweep_refused():
    records = [compression_row("high", -16, 1.2, 1.4), compression_row("low", -16, 1.2, 1.3)]
    safe = {("fast", "high"): -16.0, ("fast", "low"): -16.0}
    with pytest.raises(MeasurementError, match="nothing limits it"):
        datasheet.safe_limit(records, safe)


# records run on another design

def test_record_of_the_first_commit_named_as_older():
    first = datasheet.git("rev-list", "--max-parents=0", "HEAD").splitlines()[0][:7]
    assert f"changed since {first}" in datasheet.vintage([first])


def test_record_of_an_unknown_commit_refused():
    with pytest.raises(MeasurementError, match="git cannot read"):
        datasheet.vintage(["0000000"])


# noise sweep

def test_noise_sweep_missing_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "SWEEPS", tmp_path)
    datasheet.fresh_record.cache_clear()
    with pytest.raises(MeasurementError, match="holds no run: run `signoff sim bench/records.toml noise_sweep"):
        datasheet.noise_sweep("typ", "high")
