import importlib.util
import math
import shutil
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
