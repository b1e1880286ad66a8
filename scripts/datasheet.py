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
COILS = ROOT / "netlist/lepstep_coils.spice"
GROUND_BENCH = ROOT / "bench/ground.sp"
RECORDS = ROOT / "doc/records"
SWEEPS = ROOT / "build/records"
CORNERS = ["typ", "slow", "fast", "hot"]
BAND = (26.5e9, 29.5e9)

# the package: each ground pin on its own bump, as in the ground bench
BUMP = 20e-12
PACKAGE_NOISE = SWEEPS / "noise_package"
NOISE_SWEEP_COMMAND = "signoff sim bench/records.toml noise_sweep --corner typ,slow,fast,hot --samples 0 -j 2 --out build/records/noise_sweep"
PACKAGE_NOISE_COMMAND = ("signoff sim signoff/lepstep.toml noise --corner typ,slow,fast,hot --samples 0 -j 4 "
                         "--at bump=20e-12 --out build/records/noise_package")

# benches whose figures come from the extracted core, the block schematics or the model
SOURCE = {"sp": "extracted", "ground": "extracted", "noise": "extracted", "compress": "extracted", "headroom": "extracted", "power": "extracted",
          "function": "extracted", "ripple": "extracted", "bias": "schematic", "coupling": "schematic", "model": "model",
          "control_sp": "extracted", "control_noise": "extracted", "control_compress": "extracted", "control_standby": "extracted"}

# electrical characteristics: label, figure (row name or bench.figure), unit, format
ELECTRICAL = [
    ("S21 at 28 GHz, high range", "s21_high", "dB", "{:.1f}"),
    ("S21 at 28 GHz, low range", "sp.s21_low_db", "dB", "{:.1f}"),
    ("gain step at 28 GHz", "gain_step", "dB", "{:.2f}"),
    ("least step, 26.5 to 29.5 GHz", "sp.step_min_db", "dB", "{:.2f}"),
    ("greatest step, 26.5 to 29.5 GHz", "sp.step_max_db", "dB", "{:.2f}"),
    ("step flatness, greatest less least step, 26.5 to 29.5 GHz", "step_flatness", "dB", "{:.2f}"),
    ("S21 phase change between ranges at 28 GHz, high less low", "sp.phase_change_deg", "deg", "{:.1f}"),
    ("abs S21 phase change between ranges at 28 GHz", "phase_change", "deg", "{:.1f}"),
    ("highest abs S21 phase change between ranges, 26.5 to 29.5 GHz", "sp.phase_change_band_deg", "deg", "{:.1f}"),
    ("noise figure at 28 GHz, high range", "nf_high", "dB", "{:.2f}"),
    ("noise figure at 28 GHz, low range", "noise.nf_low_db", "dB", "{:.2f}"),
    ("noise figure change between ranges", "nf_change", "dB", "{:.2f}"),
    ("highest S11, 26.5 to 29.5 GHz, both ranges", "s11", "dB", "{:.1f}"),
    ("highest S11 in a package, 26.5 to 29.5 GHz, both ranges", "s11_package", "dB", "{:.1f}"),
    ("highest S22, 26.5 to 29.5 GHz, high range", "s22_high", "dB", "{:.1f}"),
    ("highest S22, 26.5 to 29.5 GHz, low range", "s22_low", "dB", "{:.1f}"),
    ("lowest Rollett K, 1 to 60 GHz", "rollett_k", "", "{:.0f}"),
    ("highest abs(delta), 1 to 60 GHz", "rollett_delta", "", "{:.3f}"),
    ("lowest Rollett K in a package, 20 pH on each ground pin", "ground_stability", "", "{:.1f}"),
    ("highest abs(delta) in a package, 20 pH on each ground pin", "ground_stability_delta", "", "{:.3f}"),
    ("largest bump shared by all ground pins with K above 1", "ground.shared_bump_max_ph", "pH", "{:.0f}"),
    ("gain drop at -20 dBm, low range", "gain_drop", "dB", "{:.2f}"),
    ("highest HBT collector-emitter voltage at -20 dBm", "vce_peak", "V", "{:.2f}"),
    ("lowest HBT collector-emitter voltage at -20 dBm", "vce_headroom", "V", "{:.2f}"),
    ("highest range switch voltage at -20 dBm, both ranges", "switch_stress", "V", "{:.2f}"),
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
    ("gain control: greatest S21 change within 0.15·vcc of either rail", "control_flat", "dB", "{:.3f}"),
    ("gain control: greatest phase change within 0.15·vcc of either rail", "control_flat_phase", "deg", "{:.2f}"),
    ("gain control: least S21 change from one pin level to the next", "control_monotonic", "dB", "{:.4f}"),
    ("gain control: greatest departure from the dB-linear law", "control_law_error", "dB", "{:.2f}"),
    ("gain control: greatest slope", "control_slope", "dB/V", "{:.1f}"),
    ("gain control: greatest phase change from the high range", "control_phase", "deg", "{:.1f}"),
    ("gain control: highest S11, 26.5 to 29.5 GHz", "control_s11", "dB", "{:.1f}"),
    ("gain control: highest S22, 26.5 to 29.5 GHz", "control_s22", "dB", "{:.1f}"),
    ("gain control: greatest noise figure above the high range's", "control_nf", "dB", "{:.2f}"),
    ("gain control: greatest supply current above the high range's", "control_current", "mA", "{:.3f}"),
    ("gain control: gain drop at -20 dBm, worse of two pin levels", "control_gain_drop", "dB", "{:.2f}"),
    ("gain control: model S21 against the transistors at the steepest level", "model_control_agreement", "dB", "{:.2f}"),
    ("range pin resistance", "control_sp.control_pin_resistance_kohm", "kohm", "{:.0f}"),
]

# figures with and without the package: label, bench on the ideal ground, printed figure, unit, format.
# the ground bench gives the packaged S-parameters, the package noise run the packaged noise figure
PACKAGE = [
    ("S21 at 28 GHz, high range", "sp", "s21_high_db", "dB", "{:.1f}"),
    ("S21 at 28 GHz, low range", "sp", "s21_low_db", "dB", "{:.1f}"),
    ("highest S11, 26.5 to 29.5 GHz, both ranges", "sp", "s11_max_db", "dB", "{:.1f}"),
    ("noise figure at 28 GHz, high range", "noise", "nf_high_db", "dB", "{:.2f}"),
    ("noise figure at 28 GHz, low range", "noise", "nf_low_db", "dB", "{:.2f}"),
]


# standby figures: label, bench, printed figure, unit, format, the rows that bind it
STANDBY = [
    ("supply current in standby, iref sink excluded, both ranges", "en", "standby_current_ua", "uA", "{:.2f}", ("standby_current", "standby_current_hot")),
    ("turn-on time from en rising", "en", "turn_on_ns", "ns", "{:.1f}", ("turn_on",)),
    ("turn-off time from en falling", "en", "turn_off_ns", "ns", "{:.1f}", ("turn_off",)),
    ("S21 at 28 GHz in standby, both ranges", "en", "standby_s21_db", "dB", "{:.1f}", ("standby_isolation",)),
    ("supply current in standby while the range pin ramps from vss to vdd", "control_standby", "standby_current_control_ua", "uA", "{:.2f}", ("standby_current_control", "standby_current_control_hot")),
    ("highest HBT collector-emitter voltage, -5 dBm at rf_in in standby", "standby_overload", "vce_peak_v", "V", "{:.2f}", ("standby_overload",)),
    ("highest range switch voltage, -5 dBm at rf_in in standby", "standby_overload", "switch_stress_v", "V", "{:.2f}", ("standby_overload_switches",)),
]
SINK_A = 100e-6

def fail(message):
    raise MeasurementError(message)


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def changed_since(time):
    """Tracked measurement code, benches, netlists, layout and configuration changed after time."""
    tracked = git("ls-files", "lepstep", "bench", "netlist", "layout", "signoff").splitlines()
    return [name for name in tracked if not (ROOT / name).is_file() or (ROOT / name).stat().st_mtime > time]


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
    stale += changed_since(report_path.stat().st_mtime)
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


def read_figures(folder):
    """The figures a run folder's post script printed, one `name = value` a line."""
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


@cache
def printed(bench, corner):
    return read_figures(RUN / "spec" / bench / corner)


def figure(figures, name, where):
    if name not in figures:
        fail(f"{where} printed no {name}")
    return figures[name]


@cache
def fresh_record(folder, command):
    """A record's runs, refused when missing or when the tree changed after any of them."""
    logs = sorted((folder / "spec").glob("*/*/post.log"))
    if not logs:
        fail(f"{folder} holds no run: run `{command}` (make datasheet runs it)")
    stale = changed_since(min(log.stat().st_mtime for log in logs))
    if stale:
        fail(f"the runs in {folder} are older than this tree ({', '.join(stale)} changed): run `{command}` again")
    return folder


def run_name(corner, **values):
    """signoff's name for a run folder with --at values, each printed as a Python float."""
    return "_".join([corner] + [f"{name}_{float(value)}" for name, value in values.items()])


@cache
def package_noise(corner):
    folder = fresh_record(PACKAGE_NOISE, PACKAGE_NOISE_COMMAND) / "spec/noise" / run_name(corner, bump=BUMP)
    if not folder.is_dir():
        fail(f"{folder} is missing: run `{PACKAGE_NOISE_COMMAND}` (make datasheet runs it)")
    return read_figures(folder)


def ground_bumps():
    """Check that the ground bench puts BUMP on each of its three ground pins, as the package noise run does."""
    bumps = dict(re.findall(r"^(lbump\w*) \S+ \S+ (\S+)$", GROUND_BENCH.read_text(), re.M))
    if sorted(bumps) != ["lbump", "lbump_in", "lbump_out"]:
        fail(f"{GROUND_BENCH} holds the bumps {', '.join(sorted(bumps)) or 'none'}, not lbump, lbump_in and lbump_out")
    odd = {name: value for name, value in bumps.items() if not math.isclose(spice_number(value), BUMP, rel_tol=1e-9)}
    if odd:
        fail(f"{GROUND_BENCH} puts {', '.join(f'{value} on {name}' for name, value in odd.items())}, not the {BUMP * 1e12:g} pH of the package noise run")


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        fail(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def coil_values():
    """The plain numeric .param values of the coil netlist (inductances in H, couplings)."""
    values = {}
    for line in COILS.read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([^\s{}]+)(?=\s|$)", line[len(".param"):]):
                values[name] = spice_number(value)
    missing = [name for name in ("l_le", "l_lp", "l_ls", "l_le2", "l_l3", "k_ps", "k_p3") if name not in values]
    if missing:
        fail(f"{COILS} sets no {', '.join(missing)}")
    return values


def limits():
    """Each row's figure, its bounds and its bound in words, from the locked limits and the project's rows."""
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
        table[row["name"]] = {"figure": row["figure"], "limit": text, "row": row}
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


def spread(by_corner, style):
    """Least, typical and greatest of a figure over the corners, as table cells."""
    measured = [value for value in by_corner.values() if value is not None]
    typical = by_corner.get("typ")
    return [style.format(min(measured)), style.format(typical) if typical is not None else "", style.format(max(measured))]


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
        cells = spread(by_corner, style)
        if len(measured) == 1:
            # a row bound at one corner gives its value there, in the column of its bound
            corner, value = next((corner, value) for corner, value in by_corner.items() if value is not None)
            text = style.format(value) + ("" if corner == "typ" else f" ({corner})")
            column = 1 if corner == "typ" else (0 if "at least" in limit else 2)
            cells = [text if index == column else "" for index in range(3)]
        lines.append(f"| {label} | {' | '.join(cells)} | {limit} | {unit} | {SOURCE[figure.split('.')[0]]} |")
    return "\n".join(lines)


def package_table():
    lines = ["| parameter | ground | min | typ | max | unit |", "| --- | --- | --- | --- | --- | --- |"]
    for label, bench, name, unit, style in PACKAGE:
        ideal = {corner: figure(printed(bench, corner), name, f"the {bench} bench at {corner}") for corner in CORNERS}
        if bench == "sp":
            packaged = {corner: figure(printed("ground", corner), name, f"the ground bench at {corner}") for corner in CORNERS}
        else:
            packaged = {corner: figure(package_noise(corner), name, f"the package noise run at {corner}") for corner in CORNERS}
        lines.append(f"| {label} | ideal | {' | '.join(spread(ideal, style))} | {unit} |")
        lines.append(f"| {label} | {BUMP * 1e12:g} pH on each pin | {' | '.join(spread(packaged, style))} | {unit} |")
    return "\n".join(lines)


def extreme(by_corner, pick):
    """The corner and value of the lowest (pick=min) or highest (pick=max) figure."""
    corner = pick(by_corner, key=by_corner.get)
    return corner, by_corner[corner]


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


def band_plot(path, step_bounds, phase_bound):
    figure, (step_axis, phase_axis) = plt.subplots(1, 2, figsize=(8, 3), dpi=80)
    widest = phase_bound
    for number, corner in enumerate(CORNERS):
        high = read_touchstone(RUN / f"spec/sp/{corner}/sp_high.s2p", 1e9, 60e9)
        low = read_touchstone(RUN / f"spec/sp/{corner}/sp_low.s2p", 1e9, 60e9)
        keep = (high.f >= 24e9) & (high.f <= 32e9)
        frequency = high.f[keep] / 1e9
        step_axis.plot(frequency, db20(high.s[keep, 1, 0]) - db20(low.s[keep, 1, 0]), f"C{number}", label=corner)
        phase = np.angle(high.s[keep, 1, 0] / low.s[keep, 1, 0], deg=True)
        phase_axis.plot(frequency, phase, f"C{number}", label=corner)
        widest = max(widest, float(np.abs(phase).max()))
    for axis, label in ((step_axis, "step (dB)"), (phase_axis, "S21 phase, high less low (deg)")):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(True, color="0.85")
    step_axis.axhspan(*step_bounds, color="C2", alpha=0.08)

    # a scale set by the data alone would make a turn of a degree or two look large
    phase_axis.axhspan(-phase_bound, phase_bound, color="C2", alpha=0.08)
    phase_axis.set_ylim(-1.2 * widest, 1.2 * widest)
    step_axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def noise_sweep(corner, mode):
    folder = fresh_record(SWEEPS / "noise_sweep", NOISE_SWEEP_COMMAND) / "spec/noise_sweep" / corner
    path = folder / f"noise_sweep_{mode}.txt"
    if not path.is_file():
        fail(f"{path} is missing: run `{NOISE_SWEEP_COMMAND}` (make datasheet runs it)")
    temperature = float(re.search(r"^\.temp (\S+)", (folder / "run.sp").read_text(), re.M)[1])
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
    ground_bumps()
    coils = coil_values()
    commit = git("rev-parse", "--short", "HEAD") + ("-dirty" if git("status", "--porcelain", "--untracked-files=no") else "")

    # every record is read before anything is written
    compress, compress_title = read_records("compress_sweep.csv", "compress-sweep")
    twotone, twotone_title = read_records("twotone.csv", "twotone")
    ranges, ranges_title = read_records("dynamic_range.csv", "twotone")
    package = package_table()
    standby, standby_power = standby_table(bounds, corners)
    turn_on, turn_on_title = read_records("turn_on.csv", "turn-on")
    tone_settle = tone_settling(turn_on)
    band_worst = band_noise_worst()

    gain_step = bounds["gain_step"]["row"]
    sp_plot(ROOT / "doc/datasheet_sp.png")
    band_plot(ROOT / "doc/datasheet_band.png", (gain_step["min"], gain_step["max"]), bounds["phase_change"]["row"]["max"])
    lowest_nf = noise_plot(ROOT / "doc/datasheet_nf.png")

    count, least, greatest, sigma = mismatch(values)
    peak_db, peak_hz, lower_hz, upper_hz = peak_and_bandwidth()
    p1db, safe = compression(compress)
    safe_mode, safe_device = safe_limit(compress, safe)
    dc_power = values["dc_power"]["typ"]
    noise_factor_min = 10 ** (lowest_nf / 10)
    fom = 10 ** (peak_db / 10) * (upper_hz - lower_hz) / 1e6 / (noise_factor_min - 1) * 10 ** (p1db[("typ", "high")] / 10) / dc_power

    sp = {corner: printed("sp", corner) for corner in CORNERS}
    shared_corner, shared = extreme({corner: figure(printed("ground", corner), "shared_bump_max_ph", f"the ground bench at {corner}") for corner in CORNERS}, min)
    package_k_corner, package_k = extreme(values["ground_stability"], min)
    stress = values["switch_stress"]
    stress_corner = next(iter(stress))
    stresses = {name: figure(printed("headroom", stress_corner), f"{name}_switch_stress_v", f"the headroom bench at {stress_corner}")
                for name in ("coupling", "tuning", "output")}
    attempt = coupling_attempt(bounds["coupling_shorted"]["row"])
    compress_commits = sorted({row["commit"] for row in compress})
    nf_corner, nf_mode, nf_band, nf_frequency = band_worst

    pending = [line.split(None, 1) for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()]
    text = TEMPLATE.format(
        commit=commit, verdict=report["verdict"],
        s21_high=sp["typ"]["s21_high_db"], s21_low=sp["typ"]["s21_low_db"], step_typ=sp["typ"]["gain_step_db"],
        step_least=min(sp[corner]["step_min_db"] for corner in CORNERS),
        step_greatest=max(sp[corner]["step_max_db"] for corner in CORNERS),
        flatness=max(sp[corner]["step_flatness_db"] for corner in CORNERS),
        phase_band=max(sp[corner]["phase_change_band_deg"] for corner in CORNERS),
        s11_worst=max(values["s11"].values()), s11_package_worst=max(values["s11_package"].values()),
        s22_worst=max(max(sp[corner]["s22_high_max_db"], sp[corner]["s22_low_max_db"]) for corner in CORNERS),
        nf_typ=values["nf_high"]["typ"],
        le_ph=coils["l_le"] * 1e12, lp_ph=coils["l_lp"] * 1e12, ls_ph=coils["l_ls"] * 1e12, le2_ph=coils["l_le2"] * 1e12,
        l3_ph=coils["l_l3"] * 1e12, k_ps=coils["k_ps"], k_p3=coils["k_p3"],
        bump_ph=BUMP * 1e12, package_k=package_k, package_k_corner=package_k_corner,
        shared=shared, shared_corner=shared_corner,
        electrical=electrical(values, bounds), package=package,
        mismatch_count=count, mismatch_least=least, mismatch_greatest=greatest, mismatch_sigma=sigma,
        compress_title=f"run at {', '.join(compress_commits)} at {' and '.join(sorted({row['corner'] for row in compress}, reverse=True))}",
        compress_vintage=vintage(compress_commits),
        twotone_title=record_commit(twotone_title), ranges_title=record_commit(ranges_title),
        twotone_vintage=vintage(sorted({title_commit(twotone_title), title_commit(ranges_title)})),
        model_iip3_low=model_low_iip3(ranges), check_iip3=check_iip3(twotone),
        p1db_high=p1db[("typ", "high")], p1db_low=p1db[("typ", "low")],
        safe_high=safe[("fast", "high")], safe_low=safe[("fast", "low")], safe_input=safe_input(safe),
        safe_mode=safe_mode, safe_device=safe_device.upper(), safe_goal=SAFE_INPUT_GOAL,
        safe_against="short of" if safe_input(safe) < SAFE_INPUT_GOAL else "which meets",
        dynamic=dynamic_table(ranges), twotone_check=twotone_table(twotone),
        peak_db=peak_db, peak_ghz=peak_hz / 1e9, lower_ghz=lower_hz / 1e9, upper_ghz=upper_hz / 1e9,
        lowest_nf=lowest_nf, dc_power=dc_power, fom=fom,
        stress=stress[stress_corner], stress_corner=stress_corner, stress_switch=max(stresses, key=stresses.get),
        stress_rating=bounds["switch_stress"]["row"]["max"], stress_margin=bounds["switch_stress"]["row"]["max"] - stress[stress_corner],
        coupling_shorted=values["coupling_shorted"]["typ"], coupling_open=values["coupling_open"]["typ"],
        coupling_bound=bounds["coupling_shorted"]["row"]["max"],
        attempt_k=attempt["k"], attempt_shorted=attempt["shorted"], attempt_step_least=min(attempt["steps"]),
        attempt_step_greatest=max(attempt["steps"]), step_bound=gain_step["max"],
        nf_band=nf_band, nf_band_ghz=nf_frequency / 1e9, nf_band_corner=nf_corner, nf_band_mode=nf_mode,
        nf_at_28=printed("noise", nf_corner)[f"nf_{nf_mode}_db"], nf_bound=bounds["nf_high"]["row"]["max"],
        corners=corner_table(corners),
        standby=standby, standby_power_typ=standby_power.get("typ", float("nan")),
        tone_settle=tone_settle, turn_on_commit=title_commit(turn_on_title),
        turn_on_vintage=vintage([title_commit(turn_on_title)]),
        control=(ROOT / "doc/control_law.md").read_text(), settle=pin_settling(read_records("pin_step.csv", "pin-step")[0]),
        pending="\n".join(f"| {key} | {reason.strip()} |" for key, reason in pending) or "| none | |",
    )
    (ROOT / "doc/datasheet.md").write_text(text)
    print(f"wrote doc/datasheet.md from the sign-off run in {RUN.relative_to(ROOT)} (verdict {report['verdict']}) at {commit}")
    return 0


# the goal for the safe input that the fourth design review set
SAFE_INPUT_GOAL = -12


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


def safe_limit(records, safe):
    """The range that sets the safe input at fast, and the HBT that first reaches 1.5 V above it."""
    mode = min(("high", "low"), key=lambda mode: safe[("fast", mode)])
    above = sorted((row for row in records if row["corner"] == "fast" and row["range"] == mode
                    and float(row["level_dbm"]) > safe[("fast", mode)]), key=lambda row: float(row["level_dbm"]))
    if not above:
        fail(f"the compression record holds no level above {safe[('fast', mode)]:g} dBm at fast in the {mode} range, so nothing limits it")
    peaks = {name[len("vce_peak_"):-len("_v")]: float(value) for name, value in above[0].items() if name.startswith("vce_peak_")}
    return mode, max(peaks, key=peaks.get)


def title_commit(title):
    match = re.search(r" at (\S+?):", title)
    if not match:
        fail(f"a record names no commit in its first line: {title}")
    return match[1]


def record_commit(title):
    return f"`make twotone` at {title_commit(title)}"


def vintage(commits):
    """A sentence for records run on netlists or a layout other than this tree's, else nothing."""
    older = []
    for commit in commits:
        revision = commit.removesuffix("-dirty")
        result = subprocess.run(["git", "diff", "--quiet", revision, "--", "netlist", "layout"], cwd=ROOT, capture_output=True, text=True)
        if result.returncode not in (0, 1):
            fail(f"a record names {commit}, which git cannot read: {result.stderr.strip()}")
        if result.returncode == 1:
            older.append(commit)
    if not older:
        return ""
    return (f" The netlists or the layout have changed since {' and '.join(older)}, so these figures are those of the design at that commit"
            " and have not been run on this one.")


def pin_settling(records):
    (commit,), worst = {row["commit"] for row in records}, max(records, key=lambda row: float(row["settle_ns"]))
    return (f"After a step of the pin from 0.35·vcc to 0.65·vcc or back, every gate is within 5 mV of its final value in {float(worst['settle_ns']):.0f} ns"
            f" or less ({worst['corner']}, the {worst['gate']} gate, `make pin-step` at {commit}).{vintage([commit])}")


def coupling_attempt(row):
    """The couplings and whole-circuit steps of the last recorded attempt at the shorted coupling."""
    records = row.get("out_of_reach", [])
    if not records:
        fail("the row coupling_shorted names no recorded attempt")
    path = ROOT / records[-1]
    if not path.is_file():
        fail(f"{path} is missing")
    text = path.read_text()
    coupling = re.search(r"k_p3 = k_s3 = ([\d.]+)", text)
    shorted = re.search(r"k_eff_low=([\d.]+)", text)
    steps = [float(value) for value in re.findall(r"\bstep ([\d.]+) db", text)]
    if not (coupling and shorted and steps):
        fail(f"{path} gives no k_p3 = k_s3, k_eff_low or whole-circuit step")
    return {"k": float(coupling[1]), "shorted": float(shorted[1]), "steps": steps}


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


def band_noise_worst():
    """The highest noise figure in the band over the corners and both ranges, with its corner, range and frequency."""
    worst = None
    for corner in CORNERS:
        for mode in ("high", "low"):
            frequency, nf = noise_sweep(corner, mode)
            keep = np.flatnonzero((frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9)))
            if keep.size == 0:
                fail(f"the noise sweep at {corner} holds no point from 26.5 to 29.5 GHz")
            index = keep[np.argmax(nf[keep])]
            if worst is None or nf[index] > worst[2]:
                worst = (corner, mode, float(nf[index]), float(frequency[index]))
    return worst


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


def tone_settling(records):
    """The time after en rises from which the tone's gain and phase stay within 0.5 dB and 5 degrees."""
    failed = [row["status"] for row in records if row["status"] != "ok"]
    if failed or not records:
        fail(f"the turn-on record holds no settled run: {failed[0] if failed else 'no rows'}")
    outside = [float(row["time_ns"]) for row in records
               if abs(float(row["gain_db"])) > 0.5 or abs(float(row["phase_deg"])) > 5.0]
    later = [float(row["time_ns"]) for row in records if not outside or float(row["time_ns"]) > max(outside)]
    if not later:
        fail("the tone of the turn-on record never settles within 0.5 dB and 5 degrees")
    return min(later)


def bench_corners(bench):
    """The corners at which the sign-off run simulated a bench."""
    corners = [corner for corner in CORNERS if (RUN / "spec" / bench / corner).is_dir()]
    if not corners:
        fail(f"the sign-off run holds no {bench} bench")
    return corners


def standby_table(bounds, corners):
    """The standby figures over the corners that ran them, with the bounds of their rows, and the standby power."""
    supply = {corner["name"]: corner["vdd"] for corner in corners}
    lines = ["| parameter | min | typ | max | limit | unit |", "| --- | --- | --- | --- | --- | --- |"]
    current = {}
    for label, bench, name, unit, style, row_names in STANDBY:
        by_corner = {corner: figure(printed(bench, corner), name, f"the {bench} bench at {corner}") for corner in bench_corners(bench)}
        if bench == "en" and name == "standby_current_ua":
            current = by_corner
        for row_name in row_names:
            if row_name not in bounds:
                fail(f"no row {row_name} in the limits or the project's rows")
        limit = "; ".join(bounds[row_name]["limit"] for row_name in row_names)
        if len(by_corner) == 1:
            corner, value = next(iter(by_corner.items()))
            cells = ["", "", f"{style.format(value)} ({corner})"]
        else:
            cells = spread(by_corner, style)
        lines.append(f"| {label} | {' | '.join(cells)} | {limit} | {unit} |")
    if set(current) - set(supply):
        fail(f"no supply for the corners {', '.join(sorted(set(current) - set(supply)))}")
    power = {corner: value * supply[corner] for corner, value in current.items()}
    lines.append(f"| power in standby, iref sink excluded | {' | '.join(spread(power, '{:.1f}'))} | figure | uW |")
    sink = {corner: SINK_A * 1e6 * supply[corner] for corner in current}
    lines.append(f"| power of the iref sink's current from vcc, if it is left on | {' | '.join(spread(sink, '{:.0f}'))} | figure | uW |")
    return "\n".join(lines), power


TEMPLATE = """# lepstep datasheet

Generated by `make datasheet` (scripts/datasheet.py) from the sign-off run of signoff/lepstep.toml at {commit}, whose verdict was SIGNOFF {verdict}, from the package noise run and the noise sweep that `make datasheet` runs, and from the records in doc/records. Do not edit by hand.

## Description

lepstep is a two-range low-noise amplifier IP for the 28 GHz receive channel of a 5G phased-array element, on IHP SG13G2. Two cascode npn13G2 stages give about {s21_high:.1f} dB of gain at 28 GHz in the high range (typ). In the low range an sg13_lv switch shorts a third coil under the output transformer, which lowers the coupling to the secondary, and a second switch puts 68 fF from c2 to vss, which holds the primary's resonance near 28 GHz. The gain steps down by about {step_typ:.1f} dB (typ), and the step and S21's phase hold across the band in both ranges. Between the ranges the range pin is a continuous gain control through the switch gates, dB-linear between 0.15·vcc and 0.85·vcc. The output is matched to 50 ohm in both ranges. A 167 ohm load across the primary lowers the tank's Q, a 25 ohm resistor in series with the secondary is shorted by a third switch in the high range, and a 280 fF capacitor is the series match and the DC block at rf_out.

The core holds both stages, the range block (the coupling, tuning and output switches and their driver), the output network, the bias and the supply decoupling (185 by 140 um). The coils are the integrator's, on top metal beside the core, with the values of netlist/lepstep_coils.spice: Lp {lp_ph:.0f} pH, Ls {ls_ph:.0f} pH with k(p,s) = {k_ps:.2f}, L3 {l3_ph:.0f} pH with k(p,3) = k(s,3) = {k_p3:.2f}, Le {le_ph:.0f} pH and Le2 {le2_ph:.0f} pH.

```
                                 vcc                        vcc
                                 |                          |
                                 L1 || rc1         rload || Lp ::: Ls -- sec --+-- 25 ohm --+-- 280 fF -- rf_out
                                 |                          |   :::            +-- switch --+
 rf_in -- Lg --| input stage |-- c1 --| output stage |------+ c2  L3 -- tert -- coupling switch -- vss
               |   Q1 + Q2   |        |   Q3 + Q4    |      |
                    |   ^                 |   ^             +-- 59 fF -- vss
                    Le  | vb1            Le2  | vb2         +-- 68 fF -- tuning switch -- vss
                    |   +------| bias |-------+
                 vss_in          |                          range -- driver -- switch gates
                               iref
```

## Features

- S21 of {s21_high:.1f} dB in the high range and {s21_low:.1f} dB in the low range at 28 GHz (typ)
- gain step of {step_least:.1f} to {step_greatest:.1f} dB from 26.5 to 29.5 GHz over the four corners, flat within {flatness:.2f} dB at each corner
- S21's phase between the ranges held within {phase_band:.1f} degrees from 26.5 to 29.5 GHz over the four corners
- noise figure of {nf_typ:.2f} dB at 28 GHz in the high range (typ)
- input and output matched to 50 ohm in both ranges, with S11 at most {s11_worst:.1f} dB ({s11_package_worst:.1f} dB in a package) and S22 at most {s22_worst:.1f} dB from 26.5 to 29.5 GHz at every corner
- rf_in and rf_out DC blocked inside the core
- {dc_power:.1f} mW from 1.5 V (typ), an analog range pin that keeps CMOS levels at its ends, a CMOS pin for standby, {standby_power_typ:.1f} uW in standby (typ, iref sink excluded)

## Pins

| pin | layer and edge | direction | function |
| --- | --- | --- | --- |
| vcc | TopMetal2, north | supply | 1.425 to 1.575 V |
| vss | TopMetal2, south | supply | ground and substrate of the core, the returns of Le2 and L3, and the range block |
| vss_in | at Le | supply | return of Le, the input stage's emitter coil, on its own bump |
| vss_out | at Ls | supply | return of the secondary Ls, on its own bump |
| iref | TopMetal2, west | input | bias reference, 100 uA drawn out of the pin to ground |
| range | TopMetal2, east | input | gain control from vss to vcc: high range above 0.85·vcc, low range below 0.15·vcc |
| en | TopMetal2, west | input | CMOS level, high is active and low is standby |
| lg | TopMetal2, west | RF | cold end of Lg, the RF input through the core's DC block |
| e1 | TopMetal2, west | RF | Q1 emitters, to Le |
| c1 | TopMetal2, north | RF | first stage output, to L1 |
| e2 | TopMetal2, south | RF | Q3 emitters, to Le2 |
| c2 | TopMetal2, east | RF | second stage output, to Lp |
| sec | TopMetal2, east | RF | hot end of Ls, to the output switch and its 25 ohm resistor |
| out | TopMetal2, east | RF | rf_out, behind the 280 fF DC block, matched to 50 ohm in both ranges |
| tert | TopMetal2, east | RF | hot end of L3, to the coupling switch |

rf_in is the outer end of Lg and rf_out is the core's out pin, in a 50 ohm system. Both are DC blocked inside the core. rf_out carries no DC and is matched to 50 ohm in both ranges by the secondary, the switched 25 ohm resistor and the 280 fF series capacitor (the rows s22_high and s22_low).

## Application notes

- vss, vss_in and vss_out must each reach the package or board ground on their own bump or via, and must not be joined on the die. vss carries the core's current, the decoupling's return and the local loops of Le2 and L3. vss_in carries only the input stage's emitter current through Le, and vss_out only the secondary's current, which closes through the load. The input match assumes {bump_ph:.0f} pH of bump on vss_in in series with Le's {le_ph:.0f} pH, and the package table below gives S11 with and without it. With both ports returned off the die and {bump_ph:.0f} pH on each pin, the lowest Rollett K is {package_k:.1f} ({package_k_corner}). Joined on one shared bump, the pins keep K above 1 only up to {shared:.0f} pH at {shared_corner} (ground.shared_bump_max_ph), because the output loop's current then crosses Le's return and feeds back into the input stage. These package figures are with an ideal 100 uA sink on iref. With 1 pF across the sink, returned off the die like the ports and the supply, the 15 pH shared bump fails at fast (K 0.98 in the high range at 24 GHz) and on separate 20 pH bumps the lowest K falls to 1.78 (from the ground bench at fast with that capacitor added, run outside sign-off at 02a7d2b), since the sink's capacitance returns iref straight to the package ground while vss sits on its bump.
- iref must sink 100 uA to ground. The pin sits one PMOS gate voltage below vcc (0.3 to 1.0 V, the iref_pin row). A source that pushes current into the pin holds it at vcc and leaves both stages unbiased.
- range is an analog input on the vcc domain (Gain control, below). Above 0.85·vcc the high range is selected, with the coupling and tuning switches off and the output switch shorting the 25 ohm resistor. Below 0.15·vcc the coupling switch shorts L3 through 30 ohm, the tuning switch returns the 68 fF capacitor to vss through 60 ohm and the output switch opens, so a CMOS driver on vcc still selects either range. The benches drive the pin through 1 kohm.
- en is a CMOS input on the vcc domain, the gate of a minimum inverter. At vcc the amplifier is active. At 0 V the PMOS multiplier's legs are off and both bias reference nodes are pulled to vss, so every HBT is off (Standby, below). The benches drive the pin through 1 kohm with 100 ps edges.
- The core carries 9.6 pF of supply decoupling (four 2.4 pF MIM capacitors). Two of them reach vcc through 29 ohm of rppd each, which damps the ring of the bond wire against the decoupling near 2.5 GHz, and two are undamped to hold vcc at 28 GHz. The integrator adds the bond wire or bump to the supply and its off-chip decoupling. Every figure here was simulated with 0.5 nH and 0.5 ohm of bond wire to an ideal supply. The supply ripple rows give the transfer from ripple behind that bond wire to rf_out.
- The coils are lumped in netlist/lepstep_coils.spice with a Q of 15 at 28 GHz and top-metal DC resistance. Each path's inductance includes the wire from the core pin, and the transformer's coupling is {k_ps:.2f} between the primary and the secondary ({coupling_open:.2f} from c2 to rf_out with the wires, typ). A drawn coil set must be extracted and checked against these values.

## Gain control

Between 0.15·vcc and 0.85·vcc the gain rises with the range pin on a dB-linear law, ratiometric to vcc, so a DAC on the same supply sets it. A driver in the range block (a degenerated pair against a vcc divider, and one generator for each gate, a diode-connected replica of the switches plus a resistive overdrive) sets the three gates, so the law follows the switches' threshold over process and temperature. The driver's bias is a copy of the bias block's multiplier, so it draws nothing in standby and starts with the stages when en rises (turn_on counts the gates, at the steepest pin voltage and with en and range rising together). The pin is a resistive divider to vss that the pin's source must drive. The table gives S21 at 28 GHz and its phase less the high range's at seven pin voltages, and the rows control_flat to control_gain_drop below hold the law at every corner. {settle}

{control}
## Electrical characteristics

Corners are those of the specification. Min and max are over the four corners, typ is the typical corner. Every row comes from `signoff run signoff/lepstep.toml` at {commit}. The source column says whether the figure was simulated on the extracted core, on a block's schematic, or computed by the Python model from the extracted core's operating point. A limit marked figure is printed by the bench and holds no row. A row bound at one corner gives its value at that corner only, since the sign-off run simulates its bench at that corner alone.

{corners}

{electrical}

The gain step over {mismatch_count} fixed-seed mismatch samples at typ runs from {mismatch_least:.2f} to {mismatch_greatest:.2f} dB (sigma {mismatch_sigma:.2f} dB), on the extracted core.

## Package

The sp and noise benches return every ground pin to an ideal ground. In a package, with both ports returned off the die and {bump_ph:.0f} pH on each ground pin, S21 and S11 come from the ground bench of the same sign-off run, and the noise figure from `make datasheet`'s package noise run, the noise bench at the four corners with `--at bump={bump_ph:.0f}e-12`. The ideal rows are the sp and noise benches of the sign-off run.

{package}

## Standby

A time-division duplex array turns its receivers off while it transmits. With en at 0 V the pass device parts the legs' gates from iref and a pull-up takes them to vcc, so both legs of the PMOS multiplier are off, and two NMOS pull-downs take the reference nodes to vss, with vb1 and vb2 following through the 1.5 kohm isolation resistors. Every HBT is then off. The diode device keeps its gate and drain on iref, so the pin stays one PMOS gate voltage below vcc and the external sink's 100 uA still flows from vcc, which the integrator may turn off as well. The range block has no enable. It follows range in both states, so en and range may change together, and the amplifier settles in the new range once it has turned on. With en low while the supply comes up, the pull-up holds the legs' gates at vcc and the pull-downs hold the reference nodes at vss, so no HBT conducts. The figures come from the en bench of the sign-off run at {commit} (a transient with no tone, en driven through 1 kohm with 100 ps edges, and an ac run at 28 GHz) and from the standby overload bench at fast.

{standby}

A 28 GHz tone at -40 dBm stays within 0.5 dB and 5 degrees of its active gain and phase from {tone_settle:.1f} ns after en rises, in the high range at typ (`make turn-on` at {turn_on_commit}, on the extracted core).{turn_on_vintage}

![Tone after en rises](records/turn_on.png)

## Compression and safe input

From `make compress-sweep` ({compress_title}), on the extracted core at 28 GHz. The input 1 dB compression point at typ is {p1db_high:.1f} dBm in the high range and {p1db_low:.1f} dBm in the low range. At fast, every HBT's collector-emitter voltage stays under 1.5 V up to {safe_high:.0f} dBm in the high range and {safe_low:.0f} dBm in the low range.{compress_vintage}

![Compression sweep](records/compress_sweep.png)

## Linearity and dynamic range

The IIP3 is computed by the Python model (lepstep/model.py) from the transfer curves of every HBT group at the extracted core's operating point, with tones 200 MHz apart, and each stage's figure combines into the input-referred IIP3. The transistor two-tone check ({twotone_title}) runs the extracted core in the low range at typ.{twotone_vintage}

{twotone_check}

![Two-tone record](records/twotone.png)

Spurious-free dynamic range from the model's noise figure and IIP3 in a 100 MHz channel ({ranges_title}), as (2/3)(IIP3 + 174 dBm - NF - 80 dB):

{dynamic}

## Figure of merit

Equation 1 of the continually-stepped variable-gain LNA paper (A Continually-Stepped Variable-Gain LNA in 65-nm CMOS Enabled by a Tunable-Transformer for mm-Wave 5G Communications) is FoM = G_peak BW / (F_min - 1) x IP1dB / P_dc, in MHz. In the high range at typ, G_peak is the highest S21, {peak_db:.1f} dB at {peak_ghz:.1f} GHz. BW is its 3 dB band, {lower_ghz:.1f} to {upper_ghz:.1f} GHz. F_min is the lowest noise figure from 24 to 32 GHz, {lowest_nf:.2f} dB. IP1dB is the input 1 dB point of the compression sweep ({compress_title}), {p1db_high:.1f} dBm, and P_dc is the DC power, {dc_power:.1f} mW. The FoM is {fom:.0f} MHz.

## Plots

S-parameters of both ranges at the four corners, from the sp bench of the sign-off run at {commit} (solid high range, dashed low range, the band shaded):

![S-parameters](datasheet_sp.png)

Gain step and S21 phase change across the band at the four corners, from the same runs. The shading marks the gain_step row's bounds and the phase_change row's bound, which both rows hold at 28 GHz:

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
| en pin | 0 V to vcc | the gate of a 1.5 V sg13_lv inverter; levels outside the supply were not simulated |
| RF input at 28 GHz | {safe_input:.0f} dBm available | the lower of both ranges' highest inputs at which every HBT stays under 1.5 V at fast, from the compression sweep |

## Known limits

- In the package the lowest Rollett K is {package_k:.1f} ({package_k_corner}), but the ground pins keep K above 1 on one shared bump only up to {shared:.0f} pH at {shared_corner}. Both figures are with an ideal 100 uA sink on iref, and 1 pF across the sink lowers both at fast (Application notes). A package or board that joins vss, vss_in and vss_out near the die must keep their common inductance below that.
- With -20 dBm at 28 GHz at {stress_corner}, the highest voltage across any range switch is {stress:.2f} V, on the {stress_switch} switch, {stress_margin:.2f} V under the {stress_rating} V rating of the thin-oxide devices. The compression sweep records no switch voltages, so the switches' stress above -20 dBm is not known, and the RF input rating rests on the HBTs alone.
- The absolute maximum RF input is {safe_input:.0f} dBm, {safe_against} the {safe_goal} dBm goal of the fourth design review (Design review). {safe_device} is the first HBT to reach 1.5 V above it, in the {safe_mode} range at fast ({compress_title}).
- The effective coupling from c2 to rf_out is {coupling_open:.2f} with the third coil open and {coupling_shorted:.2f} with it shorted (typ), against the specification's about 0.3 shorted. The last recorded attempt raised k(p,3) and k(s,3) to {attempt_k:.2f} on this design and reached {attempt_shorted:.2f} shorted with a whole-circuit step of {attempt_step_least:.1f} to {attempt_step_greatest:.1f} dB, past the binding {step_bound} dB. The third coil is sized by the step, and the stretch row coupling_shorted (at most {coupling_bound}) stays unmet and out of reach (Design failures, Shorted coupling out of reach).
- The noise figure is highest in the band at its edge. At {nf_band_corner} it reaches {nf_band:.2f} dB at {nf_band_ghz:.1f} GHz in the {nf_band_mode} range, against {nf_at_28:.2f} dB at 28 GHz and the {nf_bound} dB that the specification binds at 28 GHz.
- The model's IIP3 comes from each HBT's quasi-static nonlinearity at its operating point (collector and base current, base-emitter and base-collector charge). In the low range at typ it reads {model_iip3_low:.1f} dBm against the transistor check's {check_iip3[0]:.1f} and {check_iip3[1]:.1f} dBm ({twotone_title}).
- The crossed corners (fast at 85 C, wcs passives with bcs HBTs, slow at 1.575 V, iref at 90 and 110 uA) were last run outside CI at f6770ac, before the ranges were retuned and the output matched (Design failures, Q4 headroom at the crossed corners). They have not been run on this design.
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
