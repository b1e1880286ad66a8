import re
from pathlib import Path

import numpy as np
import skrf

from lepstep import MeasurementError

# ngspice prints 'Transient op started' only after the ordinary operating
# point has failed, and the fallback can settle on a wrong state, so it is
# refused even when it reports success.
LOG_FAULTS = [
    ("timestep too small", re.compile(r"timestep too small", re.IGNORECASE)),
    ("operating point failed", re.compile(r"operating point (could not be simulated|failed)", re.IGNORECASE)),
    ("operating point failed", re.compile(r"transient op (started|failed)", re.IGNORECASE)),
    ("simulation aborted", re.compile(r"simulation\(s\) aborted", re.IGNORECASE)),
]


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: log is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasurementError(f"{path}: log is empty")

    # the deck title is echoed on the Circuit: line and is not a message
    faults = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("Circuit:"):
            continue
        for reason, pattern in LOG_FAULTS:
            if pattern.search(line):
                faults.append(f"{reason} (line {number}: {line.strip()})")
                break
    if faults:
        raise MeasurementError(f"{path}: " + "; ".join(faults))
    return text


def read_table(path, names, end=None, rel_tol=1e-6, min_rows=2):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")
    text = path.read_text(errors="replace")
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # header
    header = [name.lower() for name in lines[0][1].split()]
    if not header or any(_is_number(name) for name in header):
        raise MeasurementError(f"{path}: no header line of vector names")
    columns = {}
    for name in names:
        for spelling in (name.lower(), extracted_name(name).lower()):
            if spelling in header:
                columns[name] = header.index(spelling)
                break
        else:
            raise MeasurementError(f"{path}: vector {name} is missing")

    # rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}: line {number} holds something that is not a number") from None
    data = np.array(rows, dtype=float).reshape(-1, len(header))

    # contents
    if len(data) < min_rows:
        raise MeasurementError(f"{path}: {len(data)} rows, at least {min_rows} needed")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds NaN or inf")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: {header[0]} goes backwards")
    if end is not None and scale[-1] < end - rel_tol * abs(end):
        raise MeasurementError(f"{path}: truncated, {header[0]} ends at {scale[-1]:g}, short of {end:g}")

    table = {header[0]: scale}
    for name, column in columns.items():
        table[name] = data[:, column]
    return table


def extracted_name(name):
    """The name of a probe once its cell is extracted flat: v(xcore.xinput.q1c) is v(xcore.xinput_q1c)."""
    match = re.fullmatch(r"(\w+\()([^.()]+)\.([^()]+)(\))", name)
    if not match:
        return name
    return match[1] + match[2] + "." + match[3].replace(".", "_") + match[4]


def read_touchstone(path, f_start, f_stop, rel_tol=1e-6):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file is missing")

    # skrf raises many kinds of error on a damaged file
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: garbled Touchstone file ({error})") from error

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    if len(network.f) < 2:
        raise MeasurementError(f"{path}: fewer than two frequencies")
    if np.any(np.isnan(network.s)) or np.any(np.isnan(network.f)):
        raise MeasurementError(f"{path}: holds NaN")
    if network.f[0] > f_start + rel_tol * f_start or network.f[-1] < f_stop - rel_tol * f_stop:
        raise MeasurementError(
            f"{path}: truncated, spans {network.f[0]:g} to {network.f[-1]:g} Hz, short of {f_start:g} to {f_stop:g} Hz"
        )
    return network


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
