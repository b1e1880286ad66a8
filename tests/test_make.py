import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ("klayout", "magic", "netgen", "ngspice", "signoff")
HOUR_AGO = 3600


@pytest.fixture
def project(tmp_path):
    """The project's Makefile in a scratch folder, with stub tools that log each call."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copy(ROOT / "requirements.txt", tmp_path / "requirements.txt")

    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in TOOLS:
        stub = tools / tool
        stub.write_text(f'#!/bin/sh\necho "{tool} $*" >> "{tmp_path / "calls.log"}"\n')
        stub.chmod(0o755)

    # an earlier run, and a package stamp newer than requirements.txt so that pip never runs
    run = tmp_path / "build/signoff/lepstep.sim.sp/spec/sp/typ"
    run.mkdir(parents=True)
    (run / "sp_high.s2p").write_text("! earlier run\n")
    (tmp_path / "build/sim").mkdir()
    (tmp_path / "build/sim/lepstep_high_typ.s2p").write_text("! earlier run\n")
    (tmp_path / "build/python-packages.stamp").touch()
    past = (tmp_path / "Makefile").stat().st_mtime - HOUR_AGO
    os.utime(tmp_path / "requirements.txt", (past, past))
    return tmp_path


def make(project, *arguments, temp=None):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MODE", "CORNER", "TEMP")}
    environment["PATH"] = f"{project / 'tools'}{os.pathsep}{os.environ['PATH']}"
    if temp is not None:
        environment["TEMP"] = temp
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=120)


def snapshot(folder):
    return {path.relative_to(folder): (path.stat().st_mtime_ns, path.read_bytes() if path.is_file() else None)
            for path in sorted((folder / "build").rglob("*"))}


def calls(project):
    log = project / "calls.log"
    return log.read_text().splitlines() if log.is_file() else []


@pytest.mark.parametrize("arguments, message", [
    (["sim", "TEMP=abc"], "TEMP 'abc' is not a temperature from -40 to 85"),
    (["sim", "TEMP=100"], "TEMP '100' is not a temperature from -40 to 85"),
    (["sim", "TEMP=nan"], "TEMP 'nan' is not a temperature from -40 to 85"),
    (["sim", "MODE=medium"], "unknown MODE 'medium'"),
    (["sim", "MODE="], "unknown MODE ''"),
    (["sim", "CORNER=nominal"], "unknown CORNER 'nominal'"),
    (["sim", "CORNER=typ,slow"], "unknown CORNER 'typ,slow'"),
    (["model", "TEMP=abc"], "TEMP 'abc' is not a temperature"),
    (["compress", "MODE=low", "TEMP=abc"], "TEMP 'abc' is not a temperature"),
])
def test_bad_value_stops_before_any_recipe(project, arguments, message):
    before = snapshot(project)
    result = make(project, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr
    assert calls(project) == []
    assert snapshot(project) == before


def test_good_values_pass_the_check(project):
    before = snapshot(project)
    result = make(project, "-n", "sim", "MODE=low", "CORNER=slow", "TEMP=-40")
    assert result.returncode == 0, result.stderr
    assert "signoff sim signoff/lepstep.toml sp --corner slow --samples 0 --at temp=-40.0" in result.stdout
    assert "sp/slow_temp_-40.0/sp_low.s2p build/sim/lepstep_low_slow_temp_-40.0.s2p" in result.stdout
    assert calls(project) == []
    assert snapshot(project) == before


def test_compress_in_the_low_range_passes_and_gives_its_time(project):
    result = make(project, "-n", "compress", "MODE=low", "CORNER=hot")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "make compress takes about 4 minutes on 8 shared cores"
    assert "signoff sim signoff/lepstep.toml compress --corner hot --samples 0" in result.stdout
    assert calls(project) == []


def test_compress_in_the_high_range_sets_the_range_pin(project):
    result = make(project, "-n", "compress", "MODE=high", "CORNER=fast")
    assert result.returncode == 0, result.stderr
    assert "signoff sim signoff/lepstep.toml compress --corner fast --samples 0 --at range_high=1" in result.stdout
    assert calls(project) == []


def test_compress_in_the_low_range_leaves_the_range_pin(project):
    result = make(project, "-n", "compress", "MODE=low", "CORNER=fast")
    assert result.returncode == 0, result.stderr
    assert "range_high" not in result.stdout


def test_temp_from_the_environment_is_ignored(project):
    result = make(project, "-n", "sim", temp="/tmp")
    assert result.returncode == 0, result.stderr
    assert "--at temp" not in result.stdout
    assert "sp/typ/sp_high.s2p build/sim/lepstep_high_typ.s2p" in result.stdout


def test_stubs_log_a_draw(project):
    # the stubs must see a real draw, or the tests above would pass with a broken check
    result = make(project, "draw")
    assert result.returncode != 0
    assert [call.split()[0] for call in calls(project)] == ["klayout", "magic"]
