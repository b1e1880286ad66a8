from pathlib import Path

import numpy as np
import pytest

from lepstep import MeasurementError
from lepstep.readers import check_log, read_table, read_touchstone

CASES = Path(__file__).parent / "cases"
TONE_NAMES = ["v(rf_out)", "v(xdut.mid)"]


def cut_lines(source, target, fraction):
    lines = source.read_text().splitlines(keepends=True)
    target.write_text("".join(lines[: int(len(lines) * fraction)]))
    return target


def edit_row(source, target, row, field, text):
    lines = source.read_text().splitlines()
    fields = lines[row].split()
    if text is None:
        del fields[field]
    else:
        fields[field] = text
    lines[row] = " ".join(fields)
    target.write_text("\n".join(lines) + "\n")
    return target


# logs

def test_good_log_passes():
    assert "No. of Data Rows : 208" in check_log(CASES / "tone_pad.log")


def test_deck_title_is_not_a_message(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: timestep too small check\n\nNo. of Data Rows : 10\n")
    check_log(log)


def test_missing_log(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        check_log(tmp_path / "run.log")


def test_empty_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n  \n")
    with pytest.raises(MeasurementError, match="empty"):
        check_log(log)


def test_failed_operating_point():
    with pytest.raises(MeasurementError, match="operating point failed"):
        check_log(CASES / "op_fail.log")


def test_transient_op_fallback():
    with pytest.raises(MeasurementError, match="Transient op started"):
        check_log(CASES / "op_fallback.log")


def test_timestep_too_small():
    with pytest.raises(MeasurementError, match="timestep too small"):
        check_log(CASES / "timestep.log")


def test_timestep_too_small_any_case(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 10\nERROR: TIMESTEP TOO SMALL\n")
    with pytest.raises(MeasurementError, match="timestep too small"):
        check_log(log)


# wrdata tables

def test_table_reads_columns():
    table = read_table(CASES / "tone_pad.txt", TONE_NAMES, end=200e-12)
    assert set(table) == {"time", *TONE_NAMES}
    assert len(table["time"]) == 208
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(200e-12, rel=1e-9)
    assert np.max(table["v(rf_out)"]) == pytest.approx(0.025, rel=0.01)
    assert np.max(table["v(xdut.mid)"]) > np.max(table["v(rf_out)"])


def test_table_repeated_time_column(tmp_path):
    data = tmp_path / "data.txt"
    data.write_text(" time time v(rf_out)\n 0 0 1.0\n 1e-12 1e-12 2.0\n")
    table = read_table(data, ["time", "v(rf_out)"], end=1e-12)
    assert list(table["v(rf_out)"]) == [1.0, 2.0]


def test_table_truncated_at_60_percent(tmp_path):
    data = cut_lines(CASES / "tone_pad.txt", tmp_path / "tone_pad.txt", 0.6)
    with pytest.raises(MeasurementError, match="truncated"):
        read_table(data, TONE_NAMES, end=200e-12)


def test_table_stopped_by_timestep_too_small():
    with pytest.raises(MeasurementError, match="truncated"):
        read_table(CASES / "timestep.txt", ["v(a)"], end=10e-9)


def test_table_garbled_number(tmp_path):
    data = edit_row(CASES / "tone_pad.txt", tmp_path / "tone_pad.txt", 100, 1, "1.2e-0x")
    with pytest.raises(MeasurementError, match="not a number"):
        read_table(data, TONE_NAMES, end=200e-12)


def test_table_garbled_field_count(tmp_path):
    data = edit_row(CASES / "tone_pad.txt", tmp_path / "tone_pad.txt", 100, 2, None)
    with pytest.raises(MeasurementError, match="fields"):
        read_table(data, TONE_NAMES, end=200e-12)


@pytest.mark.parametrize("text", ["nan", "-inf"])
def test_table_not_finite(tmp_path, text):
    data = edit_row(CASES / "tone_pad.txt", tmp_path / "tone_pad.txt", 100, 1, text)
    with pytest.raises(MeasurementError, match="NaN or inf"):
        read_table(data, TONE_NAMES, end=200e-12)


def test_table_missing_node():
    with pytest.raises(MeasurementError, match=r"v\(xdut.x1.c1\) is missing"):
        read_table(CASES / "tone_pad.txt", ["v(rf_out)", "v(xdut.x1.c1)"], end=200e-12)


def test_table_reads_an_extracted_probe_by_its_schematic_name(tmp_path):
    path = tmp_path / "probes.txt"
    path.write_text("time v(xcore.xinput_q1c) v(xcore.vb2)\n0 0.61 0.9\n1e-9 0.62 0.9\n")
    table = read_table(path, ["v(xcore.xinput.q1c)", "v(xcore.vb2)"], end=1e-9)
    assert list(table["v(xcore.xinput.q1c)"]) == [0.61, 0.62]


def test_table_prefers_the_exact_spelling(tmp_path):
    path = tmp_path / "probes.txt"
    path.write_text("time v(xcore.xinput_q1c) v(xcore.xinput.q1c)\n0 0.3 0.61\n1e-9 0.3 0.62\n")
    table = read_table(path, ["v(xcore.xinput.q1c)"], end=1e-9)
    assert list(table["v(xcore.xinput.q1c)"]) == [0.61, 0.62]


def test_table_missing_under_both_spellings(tmp_path):
    path = tmp_path / "probes.txt"
    path.write_text("time v(xcore.xinput_q3c)\n0 0.61\n1e-9 0.62\n")
    with pytest.raises(MeasurementError, match=r"v\(xcore.xinput.q1c\) is missing"):
        read_table(path, ["v(xcore.xinput.q1c)"], end=1e-9)


def test_table_missing_header(tmp_path):
    data = tmp_path / "tone_pad.txt"
    data.write_text("".join((CASES / "tone_pad.txt").read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(MeasurementError, match="header"):
        read_table(data, TONE_NAMES)


def test_table_single_row(tmp_path):
    data = tmp_path / "tone_pad.txt"
    data.write_text("".join((CASES / "tone_pad.txt").read_text().splitlines(keepends=True)[:2]))
    with pytest.raises(MeasurementError, match="1 rows"):
        read_table(data, TONE_NAMES)


def test_table_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_table(tmp_path / "tone_pad.txt", TONE_NAMES)


# touchstone

def test_touchstone_reads_pad():
    network = read_touchstone(CASES / "pad6.s2p", 1e9, 60e9)
    assert len(network.f) == 9
    assert network.s[4, 1, 0] == pytest.approx(0.5)
    assert network.s[4, 0, 1] == pytest.approx(0.5)
    assert abs(network.s[4, 0, 0]) == 0.0


def test_touchstone_truncated():
    with pytest.raises(MeasurementError, match="truncated"):
        read_touchstone(CASES / "pad6_truncated.s2p", 1e9, 60e9)


def test_touchstone_late_start():
    with pytest.raises(MeasurementError, match="truncated"):
        read_touchstone(CASES / "pad6.s2p", 0.5e9, 60e9)


def test_touchstone_garbled(tmp_path):
    data = edit_row(CASES / "pad6.s2p", tmp_path / "pad6.s2p", 6, 3, "5.0x0e-01")
    with pytest.raises(MeasurementError, match="garbled"):
        read_touchstone(data, 1e9, 60e9)


def test_touchstone_garbled_short_row(tmp_path):
    data = edit_row(CASES / "pad6.s2p", tmp_path / "pad6.s2p", 6, 8, None)
    with pytest.raises(MeasurementError, match="garbled"):
        read_touchstone(data, 1e9, 60e9)


def test_touchstone_nan(tmp_path):
    data = edit_row(CASES / "pad6.s2p", tmp_path / "pad6.s2p", 6, 3, "nan")
    with pytest.raises(MeasurementError, match="NaN"):
        read_touchstone(data, 1e9, 60e9)


def test_touchstone_missing(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_touchstone(tmp_path / "pad6.s2p", 1e9, 60e9)
