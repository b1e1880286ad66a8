#!/usr/bin/env python3
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from functools import cache
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lepstep import MeasurementError
from lepstep.noise import noise_figure_curve_db
from lepstep.readers import read_touchstone
from lepstep.rf import db20
from lepstep.tone import input_p1db

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/lepstep"
LIMITS = ROOT / "signoff/lepstep.limits.toml"
RECORDS = ROOT / "doc/records"
SWEEPS = ROOT / "build/records"
CORNERS = ["typ", "slow", "fast", "hot"]
BAND = (26.5e9, 29.5e9)

# benches whose figures come from the extracted core, the block schematics or the model
SOURCE = {"sp": "extracted", "ground": "extracted", "noise": "extracted", "compress": "extracted", "headroom": "extracted", "power": "extracted",
          "function": "extracted", "ripple": "extracted", "bias": "schematic", "coupling": "schematic", "model": "model"}

# electrical characteristics: label, figure (row name or bench.figure), unit, format
ELECTRICAL = [
    ("S21 at 28 GHz, high range", "s21_high", "dB", "{:.1f}"),
    ("S21 at 28 GHz, low range", "sp.s21_low_db", "dB", "{:.1f}"),
    ("gain step at 28 GHz", "gain_step", "dB", "{:.2f}"),
    ("least step, 26.5 to 29.5 GHz", "sp.step_min_db", "dB", "{:.2f}"),
    ("greatest step, 26.5 to 29.5 GHz", "sp.step_max_db", "dB", "{:.2f}"),
    ("S21 phase change between ranges at 28 GHz", "sp.phase_change_deg", "deg", "{:.0f}"),
    ("noise figure at 28 GHz, high range", "nf_high", "dB", "{:.2f}"),
    ("noise figure at 28 GHz, low range", "noise.nf_low_db", "dB", "{:.2f}"),
    ("noise figure change between ranges", "nf_change", "dB", "{:.2f}"),
    ("highest S11, 26.5 to 29.5 GHz, both ranges", "s11", "dB", "{:.1f}"),
    ("highest S22, 26.5 to 29.5 GHz, high range", "sp.s22_high_max_db", "dB", "{:.1f}"),
    ("highest S22, 26.5 to 29.5 GHz, low range", "sp.s22_low_max_db", "dB", "{:.1f}"),
    ("lowest Rollett K, 1 to 60 GHz", "rollett_k", "", "{:.0f}"),
    ("highest abs(delta), 1 to 60 GHz", "rollett_delta", "", "{:.3f}"),
    ("lowest Rollett K in a package, 20 pH on each ground pin", "ground_stability", "", "{:.0f}"),
    ("highest abs(delta) in a package, 20 pH on each ground pin", "ground_stability_delta", "", "{:.3f}"),
    ("largest bump shared by all ground pins with K above 1", "ground.shared_bump_max_ph", "pH", "{:.0f}"),
    ("gain drop at -20 dBm, low range", "gain_drop", "dB", "{:.2f}"),
    ("highest HBT collector-emitter voltage at -20 dBm", "vce_peak", "V", "{:.2f}"),
    ("lowest HBT collector-emitter voltage at -20 dBm", "vce_headroom", "V", "{:.2f}"),
    ("DC power", "dc_power", "mW", "{:.1f}"),
    ("supply ripple to rf_out at 0.1 GHz, high range", "ripple.ripple_high_0p1ghz_db", "dB", "{:.1f}"),
    ("supply ripple to rf_out at 1 GHz, high range", "ripple.ripple_high_1ghz_db", "dB", "{:.1f}"),
    ("supply ripple to rf_out at 2.5 GHz, high range", "ripple.ripple_high_2p5ghz_db", "dB", "{:.1f}"),
    ("supply ripple to rf_out at 0.1 GHz, low range", "ripple.ripple_low_0p1ghz_db", "dB", "{:.1f}"),
    ("supply ripple to rf_out at 1 GHz, low range", "ripple.ripple_low_1ghz_db", "dB", "{:.1f}"),
    ("supply ripple to rf_out at 2.5 GHz, low range", "ripple.ripple_low_2p5ghz_db", "dB", "{:.1f}"),
    ("highest supply ripple to rf_out, 0.05 to 5 GHz", "supply_ripple", "dB", "{:.1f}"),
    ("output stage current for 10 mV of supply ripple at 1 GHz, high range", "ripple.output_ripple_high_ma", "mA", "{:.2f}"),
    ("tone gain in a transient, high range", "function_tt", "dB", "{:.1f}"),
    ("tone step after the range pin toggles", "function", "dB", "{:.2f}"),
    ("IIP3 at 28 GHz, high range", "model.iip3_high_dbm", "dBm", "{:.1f}"),
    ("IIP3 at 28 GHz, low range", "iip3_low", "dBm", "{:.1f}"),
    ("model S21 against the transistors at 28 GHz", "model_agreement", "dB", "{:.2f}"),
    ("iref pin below vcc at 100 uA", "iref_pin", "V", "{:.2f}"),
    ("input stage current", "input_stage_current", "mA", "{:.2f}"),
    ("bias PMOS saturation margin", "bias_saturation", "V", "{:.2f}"),
    ("bias reference impedance peak over its DC value", "bias_stability", "", "{:.2f}"),
    ("effective coupling, third coil open", "coupling_open", "", "{:.2f}"),
    ("effective coupling, third coil shorted", "coupling_shorted", "", "{:.2f}"),
]


def fail(message):
    raise MeasurementError(message)


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def sign_off_run():
    """The latest signoff run of signoff/lepstep.toml, refused when any source it read has changed since."""
    report_path = RUN / "report.json"
    if not report_path.is_file():
        fail(f"{report_path} is missing: run `signoff run signoff/lepstep.toml` (or make test) first")
    report = json.loads(report_path.read_text())
    stale = [name for name, digest in report["inputs"].items()
             if not name.startswith("build/") and (not (ROOT / name).is_file()
                                                   or hashlib.sha256((ROOT / name).read_bytes()).hexdigest() != digest)]
    # the measurement code and the configuration are not among signoff's inputs, so their times are checked
    tracked = git("ls-files", "lepstep", "bench", "netlist", "layout", "signoff").splitlines()
    stale += [name for name in tracked if (ROOT / name).stat().st_mtime > report_path.stat().st_mtime]
    if stale:
        fail(f"the sign-off run in {RUN} is older than this tree ({', '.join(stale)} changed): run it again")
    return report


def rows():
    path = RUN / "spec/values.csv"
    if not path.is_file():
        fail(f"{path} is missing")
    values = {}
    with path.open() as file:
        for record in csv.DictReader(file):
            values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return values


@cache
def printed(bench, corner):
    folder = RUN / "spec" / bench / corner
    log = next((folder / name for name in ("post.log", "command.log", "run.log") if (folder / name).is_file()), None)
    if log is None:
        fail(f"{folder}: no log with printed figures")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures


def limits():
    """Each row's figure and its bound in words, from the locked limits and the project's rows."""
    rows = []
    for name in ("signoff/lepstep.limits.toml", "signoff/lepstep.toml"):
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    table = {}
    for row in rows:
        bounds = [f"at least {row['min']}"] if "min" in row else []
        bounds += [f"at most {row['max']}"] if "max" in row else []
        text = " and ".join(bounds)
        if "corners" in row:
            text += " at " + ", ".join(row["corners"])
        if row.get("stretch"):
            text += " (stretch)"
        table[row["name"]] = {"figure": row["figure"], "limit": text}
    return table


def read_corners(path):
    """The [[corner]] entries of a limits file, each with its name, process, supply and temperature."""
    if not Path(path).is_file():
        fail(f"{path} is missing")
    try:
        corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: {error}")
    if not corners:
        fail(f"{path} holds no [[corner]]")
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            fail(f"{path}: corner {corner.get('name', '')} has no {' or '.join(missing)}")
        for key in ("vdd", "temp"):
            value = corner[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                fail(f"{path}: corner {corner['name']} has {key} = {value!r}, not a number")
    return corners


def corner_table(corners):
    lines = ["| corner | process | resistors | capacitors | HBTs | supply | temperature |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for corner in corners:
        # signoff loads the kit's typ libraries where a corner names none
        passives = " | ".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        lines.append(f"| {corner['name']} | {corner['process']} | {passives} | {corner['vdd']:g} V | {corner['temp']:g} C |")
    return "\n".join(lines)


def electrical(values, bounds):
    lines = ["| parameter | min | typ | max | limit | unit | source |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for label, key, unit, style in ELECTRICAL:
        if key in bounds:
            figure = bounds[key]["figure"]
            by_corner = {corner: values.get(key, {}).get(corner) for corner in CORNERS}
            limit = bounds[key]["limit"]
        else:
            figure = key
            by_corner = {corner: printed(key.split(".")[0], corner).get(key.split(".")[1]) for corner in CORNERS}
            limit = "figure"
        measured = [value for value in by_corner.values() if value is not None]
        if not measured:
            fail(f"no value of {key} in the sign-off run")
        typical = by_corner.get("typ")
        cells = [style.format(min(measured)), style.format(typical) if typical is not None else "", style.format(max(measured))]
        if len(measured) == 1:
            # a row bound at one corner gives its value there, in the column of its bound
            corner, value = next((corner, value) for corner, value in by_corner.items() if value is not None)
            text = style.format(value) + ("" if corner == "typ" else f" ({corner})")
            column = 1 if corner == "typ" else (0 if "at least" in limit else 2)
            cells = [text if index == column else "" for index in range(3)]
        lines.append(f"| {label} | {' | '.join(cells)} | {limit} | {unit} | {SOURCE[figure.split('.')[0]]} |")
    return "\n".join(lines)


def mismatch(values):
    samples = [value for where, value in values["gain_step_mismatch"].items() if "sample" in where]
    if len(samples) < 2:
        fail("no mismatch samples of the gain step in the sign-off run")
    return len(samples), min(samples), max(samples), float(np.std(samples, ddof=1))


def read_records(name, required):
    path = RECORDS / name
    if not path.is_file():
        fail(f"{path} is missing: run make {required} first")
    with path.open() as file:
        lines = [line for line in file if not line.startswith("#")]
    return list(csv.DictReader(lines)), path.read_text().splitlines()[0]


# plots

def sp_plot(path):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), dpi=80, sharex=True)
    for number, corner in enumerate(CORNERS):
        for mode, style in (("high", "-"), ("low", "--")):
            network = read_touchstone(RUN / f"spec/sp/{corner}/sp_{mode}.s2p", 1e9, 60e9)
            frequency = network.f / 1e9
            for axis, (i, j) in zip(axes, ((1, 0), (0, 0), (1, 1))):
                axis.plot(frequency, db20(network.s[:, i, j]), f"C{number}{style}", linewidth=1,
                          label=f"{corner}, {mode}" if axis is axes[0] else None)
    for axis, title in zip(axes, ("S21", "S11", "S22")):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("frequency (GHz)")
        axis.set_xlim(10, 50)
        axis.grid(True, color="0.85")
    axes[0].set_ylabel("dB")
    axes[0].set_ylim(-10, 22)
    axes[1].set_ylim(-30, 0)
    axes[2].set_ylim(-30, 0)
    axes[0].legend(fontsize=6, ncol=2, loc="lower center")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def band_plot(path):
    figure, (step_axis, phase_axis) = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    for number, corner in enumerate(CORNERS):
        high = read_touchstone(RUN / f"spec/sp/{corner}/sp_high.s2p", 1e9, 60e9)
        low = read_touchstone(RUN / f"spec/sp/{corner}/sp_low.s2p", 1e9, 60e9)
        keep = (high.f >= 24e9) & (high.f <= 32e9)
        frequency = high.f[keep] / 1e9
        step_axis.plot(frequency, db20(high.s[keep, 1, 0]) - db20(low.s[keep, 1, 0]), f"C{number}", label=corner)
        phase = np.angle(high.s[keep, 1, 0] / low.s[keep, 1, 0], deg=True)
        phase_axis.plot(frequency, phase, f"C{number}", label=corner)
    for axis, label in ((step_axis, "step (dB)"), (phase_axis, "S21 phase, high less low (deg)")):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(True, color="0.85")
    step_axis.axhspan(4, 8, color="C2", alpha=0.08)
    step_axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def noise_sweep(corner, mode):
    path = SWEEPS / f"noise_sweep/spec/noise_sweep/{corner}/noise_sweep_{mode}.txt"
    temperature = float(re.search(r"^\.temp (\S+)", (path.parent / "run.sp").read_text(), re.M)[1])
    return noise_figure_curve_db(path, temperature)


def noise_plot(path):
    figure, axes = plt.subplots(figsize=(5, 3), dpi=80)
    lowest = None
    for number, corner in enumerate(CORNERS):
        for mode, style in (("high", "-"), ("low", "--")):
            frequency, nf = noise_sweep(corner, mode)
            axes.plot(frequency / 1e9, nf, f"C{number}{style}", label=f"{corner}, {mode}")
            if corner == "typ" and mode == "high":
                lowest = float(nf.min())
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return lowest


def peak_and_bandwidth():
    network = read_touchstone(RUN / "spec/sp/typ/sp_high.s2p", 1e9, 60e9)
    gain = db20(network.s[:, 1, 0])
    peak = int(np.argmax(gain))
    frequency = np.linspace(network.f[0], network.f[-1], 5901)
    fine = np.interp(frequency, network.f, gain)
    inside = fine >= gain[peak] - 3
    edges = np.flatnonzero(np.diff(inside.astype(int)))
    if len(edges) < 2:
        fail("the high range has no 3 dB band within 1 to 60 GHz")
    centre = np.argmin(np.abs(frequency - network.f[peak]))
    lower = frequency[max(edge for edge in edges if edge < centre) + 1]
    upper = frequency[min(edge for edge in edges if edge >= centre)]
    return float(gain[peak]), float(network.f[peak]), float(lower), float(upper)


def main():
    corners = read_corners(LIMITS)
    if sorted(corner["name"] for corner in corners) != sorted(CORNERS):
        fail(f"{LIMITS} names the corners {', '.join(corner['name'] for corner in corners)}, not {', '.join(CORNERS)}")
    report = sign_off_run()
    values = rows()
    bounds = limits()
    commit = git("rev-parse", "--short", "HEAD") + ("-dirty" if git("status", "--porcelain", "--untracked-files=no") else "")

    sp_plot(ROOT / "doc/datasheet_sp.png")
    band_plot(ROOT / "doc/datasheet_band.png")
    lowest_nf = noise_plot(ROOT / "doc/datasheet_nf.png")

    compress, compress_title = read_records("compress_sweep.csv", "compress-sweep")
    twotone, twotone_title = read_records("twotone.csv", "twotone")
    ranges, ranges_title = read_records("dynamic_range.csv", "twotone")

    count, least, greatest, sigma = mismatch(values)
    peak_db, peak_hz, lower_hz, upper_hz = peak_and_bandwidth()
    p1db, safe = compression(compress)
    dc_power = values["dc_power"]["typ"]
    noise_factor_min = 10 ** (lowest_nf / 10)
    fom = 10 ** (peak_db / 10) * (upper_hz - lower_hz) / 1e6 / (noise_factor_min - 1) * 10 ** (p1db[("typ", "high")] / 10) / dc_power

    pending = [line.split(None, 1) for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()]
    text = TEMPLATE.format(
        commit=commit, verdict=report["verdict"],
        electrical=electrical(values, bounds),
        mismatch_count=count, mismatch_least=least, mismatch_greatest=greatest, mismatch_sigma=sigma,
        compress_title=f"run at {', '.join(sorted({row['commit'] for row in compress}))} at {' and '.join(sorted({row['corner'] for row in compress}, reverse=True))}", 
        twotone_title=record_commit(twotone_title), ranges_title=record_commit(ranges_title),
        model_iip3_low=model_low_iip3(ranges), check_iip3=check_iip3(twotone),
        s22_worst=max(max(printed("sp", corner)["s22_high_max_db"], printed("sp", corner)["s22_low_max_db"]) for corner in CORNERS),
        s22_best=min(min(printed("sp", corner)["s22_high_max_db"], printed("sp", corner)["s22_low_max_db"]) for corner in CORNERS),
        hot_band_nf=band_noise_figure("hot", "high"),
        p1db_high=p1db[("typ", "high")], p1db_low=p1db[("typ", "low")],
        safe_high=safe[("fast", "high")], safe_low=safe[("fast", "low")], safe_input=safe_input(safe),
        dynamic=dynamic_table(ranges), twotone_check=twotone_table(twotone),
        peak_db=peak_db, peak_ghz=peak_hz / 1e9, lower_ghz=lower_hz / 1e9, upper_ghz=upper_hz / 1e9,
        lowest_nf=lowest_nf, dc_power=dc_power, fom=fom,
        step_least=min(printed("sp", corner)["step_min_db"] for corner in CORNERS),
        step_greatest=max(printed("sp", corner)["step_max_db"] for corner in CORNERS),
        phase_typ=printed("sp", "typ")["phase_change_deg"],
        coupling_shorted=values["coupling_shorted"]["typ"], coupling_open=values["coupling_open"]["typ"],
        corners=corner_table(corners),
        pending="\n".join(f"| {key} | {reason.strip()} |" for key, reason in pending) or "| none | |",
    )
    (ROOT / "doc/datasheet.md").write_text(text)
    print(f"wrote doc/datasheet.md from the sign-off run in {RUN.relative_to(ROOT)} (verdict {report['verdict']}) at {commit}")
    return 0


def compression(records):
    """The input 1 dB point of each corner and range, and the highest input with every HBT under 1.5 V."""
    failed = [row for row in records if row["status"] != "ok"]
    if failed:
        fail(f"the compression record holds failed runs ({failed[0]['corner']} {failed[0]['range']} {failed[0]['level_dbm']} dBm)")
    p1db, safe = {}, {}
    for key in sorted({(row["corner"], row["range"]) for row in records}):
        chosen = sorted((row for row in records if (row["corner"], row["range"]) == key), key=lambda row: float(row["level_dbm"]))
        p1db[key] = input_p1db([float(row["level_dbm"]) for row in chosen], [float(row["gain_db"]) for row in chosen])
        under = None
        for row in chosen:
            if max(float(value) for name, value in row.items() if name.startswith("vce_peak_")) >= 1.5:
                break
            under = float(row["level_dbm"])
        safe[key] = under
    return p1db, safe


def safe_input(safe):
    """The lower of both ranges' highest inputs that keep every HBT under 1.5 V at fast."""
    levels = [safe.get(("fast", mode)) for mode in ("high", "low")]
    if any(level is None or math.isnan(level) for level in levels):
        fail("the compression record gives no safe input at fast in both ranges")
    return min(levels)


def record_commit(title):
    match = re.search(r" at (\S+?):", title)
    if not match:
        fail(f"a record names no commit in its first line: {title}")
    return f"`make twotone` at {match[1]}"


def model_low_iip3(records):
    row = next((row for row in records if row["corner"] == "typ" and row["range"] == "low" and row["status"] == "ok"), None)
    if row is None:
        fail("the dynamic-range record holds no low-range model figure at typ")
    return float(row["iip3_dbm"])


def check_iip3(records):
    values = [float(row["iip3_dbm"]) for row in records if row["source"] == "transistors" and row["status"] == "ok"]
    if not values:
        fail("the two-tone record holds no transistor check")
    return values


def band_noise_figure(corner, mode):
    frequency, nf = noise_sweep(corner, mode)
    keep = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    return float(nf[keep].max())


def dynamic_table(records):
    lines = ["| corner | range | NF (dB) | IIP3 (dBm) | SFDR (dB) |", "| --- | --- | --- | --- | --- |"]
    for row in records:
        lines.append(f"| {row['corner']} | {row['range']} | {float(row['nf_db']):.2f} | {float(row['iip3_dbm']):.1f} | {float(row['sfdr_db']):.1f} |")
    return "\n".join(lines)


def twotone_table(records):
    lines = ["| source | range | input per tone (dBm) | IIP3 (dBm) |", "| --- | --- | --- | --- |"]
    for row in records:
        if row["source"] == "transistors":
            lines.append(f"| transistors (typ) | {row['range']} | {float(row['level_dbm']):.0f} | {float(row['iip3_dbm']):.1f} |")
    return "\n".join(lines)


TEMPLATE = """# lepstep datasheet

Generated by `make datasheet` (scripts/datasheet.py) from the sign-off run of signoff/lepstep.toml at {commit}, whose verdict was SIGNOFF {verdict}, and from the records in doc/records. Do not edit by hand.

## Description

lepstep is a two-range low-noise amplifier IP for the 28 GHz receive channel of a 5G phased-array element, on IHP SG13G2. Two cascode npn13G2 stages give about 16.5 dB of gain in the high range. A third coil under the output transformer, shorted by an sg13_lv switch, steps the gain down by about 6.7 dB in the low range while the noise figure holds within about 0.1 dB. The core holds both stages, the range switch, the bias and the supply decoupling (185 by 140 um). The coils are the integrator's, on top metal beside the core, with the values of netlist/lepstep_coils.spice.

```
                          vcc                              vcc
                           |                                |
                           L1 || rc1                        Lp ::: Ls ---- rf_out
                           |                                |   :::
 rf_in -- Lg --| input stage   |--- c1 ---| output stage    |   L3 --- tert --| switch |--- range
               |  Q1 + Q2      |          |  Q3 + Q4        |
                     |   ^                    |   ^
                     Le  | vb1                Le2 | vb2
                     |   +----| bias |-----------+
                  vss_in         |
                               iref
```

## Pins

| pin | layer and edge | direction | function |
| --- | --- | --- | --- |
| vcc | TopMetal2, north | supply | 1.425 to 1.575 V |
| vss | TopMetal2, south | supply | ground and substrate of the core, and the returns of Le2 and L3 |
| vss_in | at Le | supply | return of Le, the input stage's emitter coil, on its own bump |
| vss_out | at Ls | supply | return of the secondary Ls, on its own bump |
| iref | TopMetal2, west | input | bias reference, 100 uA drawn out of the pin to ground |
| range | TopMetal2, east | input | CMOS level, high selects the high range |
| lg | TopMetal2, west | RF | cold end of Lg, the RF input through the core's DC block |
| e1 | TopMetal2, west | RF | Q1 emitters, to Le |
| c1 | TopMetal2, north | RF | first stage output, to L1 |
| e2 | TopMetal2, south | RF | Q3 emitters, to Le2 |
| c2 | TopMetal2, east | RF | second stage output, to Lp |
| out | TopMetal2, east | RF | hot end of Ls, which is rf_out |
| tert | TopMetal2, east | RF | hot end of L3, to the switch |

rf_in and rf_out are the ends of Lg and Ls outside the core, in a 50 ohm system. rf_in is DC blocked inside the core, and rf_out is DC grounded through Ls.

## Application notes

- vss, vss_in and vss_out must each reach the package or board ground on their own bump or via, and must not be joined on the die. vss carries the core's current, the decoupling's return and the local loops of Le2 and L3. vss_in carries only the input stage's emitter current through Le, and vss_out only the secondary's current, which closes through the load. With both ports returned off the die and 20 pH on each pin, the lowest Rollett K is in the table below (ground_stability). Joined on one shared bump, the pins keep K above 1 only up to the inductance in the table, because the output loop's current then crosses Le's return and feeds back into the input stage.
- iref must sink 100 uA to ground. The pin sits one PMOS gate voltage below vcc (0.3 to 1.0 V, the iref_pin row). A source that pushes current into the pin holds it at vcc and leaves both stages unbiased.
- range is a CMOS input on the vcc domain. At vcc the switch is open and the high range is selected, at 0 V the switch shorts L3 and the low range is selected. It drives a minimum inverter, whose output charges the switch gate through 4.7 kohm, and the benches drive it through 1 kohm with 100 ps edges.
- The core carries 9.6 pF of supply decoupling (four 2.4 pF MIM capacitors). Two of them reach vcc through 29 ohm of rppd each, which damps the ring of the bond wire against the decoupling near 2.5 GHz, and two are undamped to hold vcc at 28 GHz. The integrator adds the bond wire or bump to the supply and its off-chip decoupling. Every figure here was simulated with 0.5 nH and 0.5 ohm of bond wire to an ideal supply. The supply ripple rows give the transfer from ripple behind that bond wire to rf_out.
- The coils are lumped in netlist/lepstep_coils.spice with a Q of 15 at 28 GHz and top-metal DC resistance. Each path's inductance includes the wire from the core pin, and the transformer's coupling is 0.79 between the coils (0.67 from c2 to rf_out with the wires). A drawn coil set must be extracted and checked against these values.

## Electrical characteristics

Corners are those of the specification. Min and max are over the four corners, typ is the typical corner. Every row comes from `signoff run signoff/lepstep.toml` at {commit}. The source column says whether the figure was simulated on the extracted core, on a block's schematic, or computed by the Python model from the extracted core's operating point. A limit marked figure is printed by the bench and holds no row.

{corners}

{electrical}

The gain step over {mismatch_count} fixed-seed mismatch samples at typ runs from {mismatch_least:.2f} to {mismatch_greatest:.2f} dB (sigma {mismatch_sigma:.2f} dB), on the extracted core.

## Compression and safe input

From `make compress-sweep` ({compress_title}), on the extracted core at 28 GHz. The input 1 dB compression point at typ is {p1db_high:.1f} dBm in the high range and {p1db_low:.1f} dBm in the low range. At fast, every HBT's collector-emitter voltage stays under 1.5 V up to {safe_high:.0f} dBm in the high range and {safe_low:.0f} dBm in the low range.

![Compression sweep](records/compress_sweep.png)

## Linearity and dynamic range

The IIP3 is computed by the Python model (lepstep/model.py) from the transfer curves of every HBT group at the extracted core's operating point, with tones 200 MHz apart, and each stage's figure combines into the input-referred IIP3. The transistor two-tone check ({twotone_title}) runs the extracted core in the low range at typ.

{twotone_check}

![Two-tone record](records/twotone.png)

Spurious-free dynamic range from the model's noise figure and IIP3 in a 100 MHz channel ({ranges_title}), as (2/3)(IIP3 + 174 dBm - NF - 80 dB):

{dynamic}

## Figure of merit

Equation 1 of the continually-stepped variable-gain LNA paper (A Continually-Stepped Variable-Gain LNA in 65-nm CMOS Enabled by a Tunable-Transformer for mm-Wave 5G Communications) is FoM = G_peak BW / (F_min - 1) x IP1dB / P_dc, in MHz. In the high range at typ, G_peak is the highest S21, {peak_db:.1f} dB at {peak_ghz:.1f} GHz. BW is its 3 dB band, {lower_ghz:.1f} to {upper_ghz:.1f} GHz. F_min is the lowest noise figure from 24 to 32 GHz, {lowest_nf:.2f} dB. IP1dB is the input 1 dB point of the compression sweep, {p1db_high:.1f} dBm, and P_dc is the DC power, {dc_power:.1f} mW. The FoM is {fom:.0f} MHz.

## Plots

S-parameters of both ranges at the four corners, from the sp bench of the sign-off run (solid high range, dashed low range, the band shaded):

![S-parameters](datasheet_sp.png)

Gain step and S21 phase change across the band, from the same runs:

![Step and phase change](datasheet_band.png)

Noise figure from 24 to 32 GHz in both ranges at the four corners, from `make datasheet`'s noise sweep on the extracted core:

![Noise figure](datasheet_nf.png)

The drawn core:

![Layout](lepstep_core.png)

## Absolute maximum ratings

| parameter | rating | basis |
| --- | --- | --- |
| supply vcc | 1.575 V | the highest supply simulated; no stress or ageing simulation was run beyond it |
| range pin | 0 V to vcc | the gate of a 1.5 V sg13_lv inverter; levels outside the supply were not simulated |
| RF input at 28 GHz | {safe_input:.0f} dBm available | the lower of both ranges' highest inputs at which every HBT stays under 1.5 V at fast |

## Known limits

- The effective coupling from c2 to rf_out is {coupling_open:.2f} with the third coil open and {coupling_shorted:.2f} with it shorted, against the specification's about 0.3. Three recorded attempts raised k(p,3) and k(s,3) from 0.64 to 0.70, 0.74 and 0.78. The shorted coupling fell only to 0.49, 0.46 and 0.42, since the wires in series dilute it, while the step grew to 8.4, 9.7 and 11.1 dB, past the binding 4 to 8 dB. The third coil is sized by the step, and the stretch row coupling_shorted stands unmet and out of reach (doc/failures.rst, Shorted coupling out of reach).
- The step is not flat across the band. Over 26.5 to 29.5 GHz and the four corners it runs from {step_least:.2f} to {step_greatest:.2f} dB, since the low range is a detuned amplifier. S21's phase turns by {phase_typ:.0f} degrees between the ranges at 28 GHz (typ), which a phased-array user calibrates per range.
- At the crossed corners (fast at 85 C, wcs passives with bcs HBTs, slow at 1.575 V, iref at 90 and 110 uA), run outside CI on the extraction at f6770ac, every HBT kept at least 0.41 V of collector-emitter voltage at -20 dBm, against 0.4 V at slow in the specification (doc/failures.rst, Q4 headroom at the crossed corners).
- The output match is poor. The highest S22 over the band is {s22_best:.1f} to {s22_worst:.1f} dB over both ranges and the four corners, since the secondary is sized for the step and the gain, not for a match. The specification holds no S22 row, so an integrator who needs a 50 ohm output match adds it after rf_out.
- The absolute maximum RF input is {safe_input:.0f} dBm, short of the -12 dBm that the fourth design review set as a goal: Q4's collector swing at c2 sets it in the high range at fast.
- The noise figure rises toward the top of the band. At hot it reaches {hot_band_nf:.2f} dB at 29.5 GHz in the high range, against the 4.5 dB that the specification binds at 28 GHz.
- The model's IIP3 comes from each HBT's quasi-static nonlinearity at its operating point (collector and base current, base-emitter and base-collector charge). In the low range at typ it reads {model_iip3_low:.1f} dBm against the transistor check's {check_iip3[0]:.1f} and {check_iip3[1]:.1f} dBm ({twotone_title}). Q4, the output cascode, dominates it.
- Open items in signoff/pending at this commit:

| item | reason |
| --- | --- |
{pending}
"""


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
