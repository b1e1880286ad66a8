import csv
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.constants import zero_Celsius

from lepstep import MeasurementError
from lepstep import model
from lepstep.noise import noise_figure_db as bench_noise_figure_db
from lepstep.post import environment, report
from lepstep.readers import check_log, read_table, read_touchstone
from lepstep.rf import db20, phase_change_deg, s21_db
from lepstep.worst import highest

ROOT = Path(__file__).resolve().parent.parent
CORE = "lepstep_core"
TONE = 28e9
SPACING = 200e6
BANDWIDTH = 100e6
FREQUENCIES = np.linspace(1e9, 60e9, 119)
# range pin levels of the control law, fractions of vdd, with 0.15 and 0.85 among them. The model and
# the transistors share them, so both ends of the transistors' steepest step are measured
LAW = [step / 40 for step in range(41)]

# the model's nodes are the core's nets, and rf_in outside it
BLOCKS = [
    ("input stage", "rf_in", "c1", {"rf_in", "lg", "vb1", "e1", "xinput_q1c", "xinput_cb", "c1"}),
    ("output stage", "c1", "c2", {"c1", "vb2", "e2", "xoutput_q3c", "xoutput_cb2", "c2"}),
    ("output network", "c2", "out", {"c2", "xswitch_plate", "tert", "sec", "mo", "out"}),
]
# the reference nodes carry 2 pF each, under 3 ohm at 28 GHz
AC_GROUND = {"vss", "vcc", "xbias_ref1", "xbias_ref2"}

# the range block is measured in place at these nets, with their wiring
PROBES = ["tert", "xswitch_plate", "sec", "mo"]
# range block nets that the drawing may leave unlabelled, each beyond one kit capacitor from a port
BEYOND = {"xswitch_plate": "c2", "mo": "out"}

# hbt groups by base net, since the extraction renumbers devices that share their nets
GROUPS = {"vb1": "q1", "xinput_cb": "q2", "vb2": "q3", "xoutput_cb2": "q4"}
STAGES = {"input stage": ("q1", "q2"), "output stage": ("q3", "q4")}
ISOLATION = {"vb1": "xbias_ref1", "vb2": "xbias_ref2"}

OPERATING = ["ic", "ib", "gm", "go", "gpi", "gx", "cbe", "cbc", "cbcx", "cbep", "cbcp"]
MODEL_CARD = ["rbx", "re", "rcx", "rci", "cbeo", "cbco", "xrb", "xre", "xrc", "tnom"]


class Simulator:
    """Writes a deck into the run folder, runs ngspice there and refuses a failed run."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise MeasurementError("the kit's OSDI models are missing")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, name, body, with_core=True):
        includes = [f".include {self.header}"] + ([f".include {self.netlist}"] if with_core else [])
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"lepstep model, {name}\n" + "\n".join(includes) + "\n" + body + "\n.end\n")
        # ngspice's notes on stderr would break the printed lines, so they get their own file
        log, messages = self.folder / f"{name}.log", self.folder / f"{name}.err"
        with log.open("w") as output, messages.open("w") as errors:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output, stderr=errors)
        text = check_log(log)
        notes = check_log(messages) if messages.read_text(errors="replace").strip() else ""
        if result.returncode != 0 or re.search(r"^\s*(error|fatal)\b|interrupted due to error|no simulations run",
                                               text + "\n" + notes, re.I | re.M):
            raise MeasurementError(f"{log}: ngspice failed (exit {result.returncode})")
        return text


def bench_body(path):
    """A bench deck without its title, control block and .end, with its includes made absolute."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word != ".end":
            lines.append(re.sub(r"^\.include\s+(\S+)", lambda match: f".include {ROOT / match[1]}", line))
    return "\n".join(lines)


def bench_control(path):
    text = Path(path).read_text()
    match = re.search(r"^\.control\n(.*?)^\.endc", text, re.S | re.M | re.I)
    if not match:
        raise MeasurementError(f"{path}: no control block")
    return ".control\n" + match[1] + ".endc"


# the extracted core

def flatten(path):
    """
    The netlist with the core's blocks brought to its top level, each inner net and device under
    its block's name (xinput_q1c), as the extraction labels them. An extracted core is returned as
    it is. Only blocks that the file defines are opened, so the kit's devices stay whole.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: netlist is missing")
    text = path.read_text()
    blocks = {match[1].lower(): (match[2].split(), match[3].splitlines())
              for match in re.finditer(r"^\.subckt\s+(\S+)[ \t]+(.*?)$(.*?)^\.ends", text, re.S | re.M | re.I)}
    if CORE not in blocks:
        raise MeasurementError(f"{path}: no subcircuit {CORE}")

    def expand(lines, nets, prefix, depth):
        if depth > 8:
            raise MeasurementError(f"{path}: blocks nested too deep")
        flat = []
        for line in lines:
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            name = words[0].lower()
            if name.startswith("x"):
                # a block of this file, or a kit device whose model precedes its parameters
                block = next((index for index, word in enumerate(words[1:], 1) if word.lower() in blocks), None)
                if block is not None:
                    ports, inner = blocks[words[block].lower()]
                    if len(ports) != block - 1 or block != len(words) - 1:
                        raise MeasurementError(f"{path}: '{line.strip()}' does not match its block's ports")
                    given = dict(zip(ports, (nets(net) for net in words[1:block])))
                    scope = f"{prefix}{name}_"
                    flat += expand(inner, lambda net, given=given, scope=scope: given.get(net, net if net == "0" else scope + net),
                                   scope, depth + 1)
                    continue
                model = next((index for index, word in enumerate(words) if "=" in word), len(words)) - 1
                terminals = range(1, model)
            elif name[0] in "crl":
                terminals = range(1, 3)
            else:
                raise MeasurementError(f"{path}: cannot flatten '{line.strip()}'")
            if not prefix or name.startswith("x"):
                device = prefix + words[0]
            else:
                # a device keeps its leading letter, which tells ngspice its kind
                device = words[0][0] + prefix + words[0]
            flat.append(" ".join([device] + [nets(word) if index in terminals else word for index, word in enumerate(words[1:], 1)]))
        return flat

    ports, lines = blocks[CORE]
    if not any(line.split() and line.split()[0].lower().startswith("x")
               and any(word.lower() in blocks for word in line.split()[1:]) for line in lines):
        return text
    flat = expand(lines, lambda net: net, "", 0)
    core = f".subckt {CORE} {' '.join(ports)}\n" + "\n".join(flat) + f"\n.ends {CORE}\n"
    return re.sub(rf"^\.subckt\s+{CORE}\s.*?^\.ends[^\n]*\n?", lambda match: core, text, flags=re.S | re.M | re.I)


def read_core(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: netlist is missing")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{CORE}\s+(.*?)$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise MeasurementError(f"{path}: no subcircuit {CORE}")
    core = {"ports": match[1].split(), "hbts": [], "parts": [], "wiring": []}
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith("x") and len(words) > 5 and words[5].lower() == "npn13g2":
            nx = re.search(r"\bnx=(\d+)", line, re.I)
            if not nx:
                raise MeasurementError(f"{path}: no nx on '{line.strip()}'")
            core["hbts"].append({"name": words[0].lower(), "nets": words[1:4], "nx": int(nx[1])})
        elif words[0].lower().startswith("x") and len(words) > 3 and words[3].lower() == "cap_cmim":
            core["parts"].append({"name": words[0].lower(), "kind": "capacitor", "nets": words[1:3], "line": line})
        elif words[0].lower().startswith("x") and len(words) > 4 and words[4].lower() in ("rsil", "rppd"):
            core["parts"].append({"name": words[0].lower(), "kind": "resistor", "nets": words[1:3], "line": line})
        elif words[0].lower().startswith("c") and len(words) == 4:
            core["wiring"].append({"nets": words[1:3], "value": float(words[3])})
    if not core["hbts"]:
        raise MeasurementError(f"{path}: {CORE} holds no npn13g2 at its top level; the model needs the extracted core")

    # the tuning plate and mo, under their drawn names and renamed
    core["drawn"] = {name: beyond(core, net) for name, net in BEYOND.items()}
    renamed = {drawn: name for name, drawn in core["drawn"].items()}
    for item in core["hbts"] + core["parts"] + core["wiring"]:
        item["nets"] = [renamed.get(net, net) for net in item["nets"]]
    return core


def beyond(core, net):
    """The one net, not AC ground, that a kit capacitor joins to net."""
    found = {other for part in core["parts"] if part["kind"] == "capacitor" and net in part["nets"]
             for other in part["nets"] if other != net and other not in AC_GROUND}
    if len(found) != 1:
        raise MeasurementError(f"{CORE}: {len(found)} kit capacitors from {net} to a signal net, one expected")
    return found.pop()


def groups(core):
    found = {}
    for hbt in core["hbts"]:
        group = GROUPS.get(hbt["nets"][1])
        if group:
            found.setdefault(group, []).append(hbt)
    missing = sorted(set(GROUPS.values()) - set(found))
    if missing:
        raise MeasurementError(f"no hbt with the base net of {', '.join(missing)}")
    return found


def top_nodes(core, bench):
    """The name of each core net in a bench that instantiates the core as xcore."""
    line = next((line for line in Path(bench).read_text().splitlines() if line.lower().startswith("xcore ")), None)
    if line is None:
        raise MeasurementError(f"{bench}: no xcore line")
    pins = dict(zip(core["ports"], line.split()[1:-1]))
    return lambda net: pins.get(net, f"xcore.{net}")


# block simulations

def parse_prints(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasurementError(f"unreadable value in '{line.strip()}'") from None
    return values


def operating_point(simulator, core, node, temperature):
    hbts = [hbt for members in groups(core).values() for hbt in members]
    prints = []
    for hbt in hbts:
        device = f"q.xcore.{hbt['name']}.qnpn13g2"
        card = f"xcore.{hbt['name']}:npn13g2_nx_vbic"
        prints += [f"print @{device}[{name}]" for name in OPERATING]
        prints += [f"print @{card}[{name}]" for name in MODEL_CARD]
        prints += [f"print @r.xcore.{hbt['name']}.rsub[resistance]", f"print @c.xcore.{hbt['name']}.csub[capacitance]",
                   f"print v(xcore.{hbt['name']}.t)"]
        prints += [f"print v({node(net)})" for net in hbt["nets"] if node(net) != "0"]
    prints += [f"print v({node(net)})" for pair in ISOLATION.items() for net in pair]
    text = simulator.run("operating_point", bench_body(ROOT / "bench/sp.sp") + "\n.control\nop\n" + "\n".join(prints) + "\n.endc")
    return read_operating_point(text, core, node, temperature)


def read_operating_point(text, core, node, temperature):
    """Each gain and cascode hbt's small-signal point, and the isolation resistors, from the printed operating point."""
    group_of = {hbt["name"]: group for group, hbts in groups(core).items() for hbt in hbts}
    hbts = [hbt for hbt in core["hbts"] if hbt["name"] in group_of]
    values = parse_prints(text)

    def value(name):
        if name.lower() not in values:
            raise MeasurementError(f"operating point: {name} was not printed")
        return values[name.lower()]

    def voltage(net):
        return 0.0 if node(net) == "0" else value(f"v({node(net)})")

    points = {}
    for hbt in hbts:
        device = f"@q.xcore.{hbt['name']}.qnpn13g2"
        card = {name: value(f"@xcore.{hbt['name']}:npn13g2_nx_vbic[{name}]") for name in MODEL_CARD}
        heat = temperature + value(f"v(xcore.{hbt['name']}.t)")
        nominal = card["tnom"] + zero_Celsius
        points[hbt["name"]] = {
            "point": model.HbtPoint(
                **{name: value(f"{device}[{name}]") for name in OPERATING},
                cbeo=card["cbeo"], cbco=card["cbco"],
                rbx=model.heated(card["rbx"], card["xrb"], heat, nominal),
                re=model.heated(card["re"], card["xre"], heat, nominal),
                rcx=model.heated(card["rcx"], card["xrc"], heat, nominal),
                rci=model.heated(card["rci"], card["xrc"], heat, nominal),
                rsub=value(f"@r.xcore.{hbt['name']}.rsub[resistance]"),
                csub=value(f"@c.xcore.{hbt['name']}.csub[capacitance]"),
                temperature=heat),
            "group": group_of[hbt["name"]], "nets": hbt["nets"], "nx": hbt["nx"],
            "vce": voltage(hbt["nets"][0]) - voltage(hbt["nets"][2]),
            "vbe": voltage(hbt["nets"][1]) - voltage(hbt["nets"][2]),
            "rise": heat - temperature,
        }

    # each isolation resistor from its drop and the base current of its stage
    isolation = {}
    for base, reference in ISOLATION.items():
        current = sum(entry["point"].ib for entry in points.values() if entry["nets"][1] == base)
        isolation[base] = (voltage(reference) - voltage(base)) / current
        if not 100 < isolation[base] < 1e5:
            raise MeasurementError(f"isolation resistor at {base} reads {isolation[base]:g} ohm")
    return points, isolation


def is_model_net(net):
    return net in AC_GROUND or any(net in nodes for _, _, _, nodes in BLOCKS)


def parts(simulator, core):
    """Each kit capacitor and resistor between model nets, alone at 28 GHz: C and its series R, or R and its shunt C."""
    # the isolation resistors are read from their drop, and a drawing may leave one in a single piece
    isolation = [set(pair) for pair in ISOLATION.items()]
    chosen = [part for part in core["parts"]
              if all(is_model_net(net) for net in part["nets"]) and not all(net in AC_GROUND for net in part["nets"])
              and set(part["nets"]) not in isolation]
    lines = []
    for part in chosen:
        words = part["line"].split()
        terminals = 2 if part["kind"] == "capacitor" else 3
        lines.append(f"{words[0]} p{part['name']} " + " ".join(["0"] * (terminals - 1)) + " " + " ".join(words[1 + terminals:]))
        lines.append(f"v{part['name']} p{part['name']} 0 dc 0 ac 1")
    text = simulator.run("parts", "\n".join(lines) + f"\n.control\nac lin 1 {TONE:g} {TONE:g}\n" + "\n".join(
        f"print real(i(v{part['name']})) imag(i(v{part['name']}))" for part in chosen) + "\n.endc", with_core=False)
    values = _complex_prints(text)
    omega = 2 * math.pi * TONE
    result = []
    for part in chosen:
        admittance = -single(values, f"i(v{part['name']})")
        if part["kind"] == "capacitor":
            impedance = 1 / admittance
            if impedance.imag >= 0:
                raise MeasurementError(f"capacitor {part['name']} reads {impedance:g} ohm at 28 GHz")
            result.append({"nets": part["nets"], "kind": "capacitor",
                           "capacitance": -1 / (omega * impedance.imag), "resistance": impedance.real})
        else:
            if admittance.real <= 0:
                raise MeasurementError(f"resistor {part['name']} reads {admittance:g} S at 28 GHz")
            result.append({"nets": part["nets"], "kind": "resistor",
                           "resistance": 1 / admittance.real, "capacitance": admittance.imag / omega})
    return result


def _complex_prints(text):
    """Each printed vector, real and imaginary, in the order of the prints."""
    reals, imaginaries = {}, {}
    for line in text.splitlines():
        match = re.match(r"^(real|imag)\(([vi]\(\w+\)|s_\d_\d)\)\s+=\s+(\S+)", line.strip(), re.I)
        if match:
            try:
                value = float(match[3])
            except ValueError:
                raise MeasurementError(f"unreadable value in '{line.strip()}'") from None
            (reals if match[1].lower() == "real" else imaginaries).setdefault(match[2].lower(), []).append(value)
    if reals.keys() != imaginaries.keys() or any(len(reals[name]) != len(imaginaries[name]) for name in reals):
        raise MeasurementError("a vector was printed in part only")
    return {name: [complex(real, imaginary) for real, imaginary in zip(reals[name], imaginaries[name])] for name in reals}


def single(values, name, count=1):
    if len(values.get(name, [])) != count:
        raise MeasurementError(f"{name}: {len(values.get(name, []))} values printed, {count} expected")
    return values[name][0] if count == 1 else values[name]


def part_admittance(part, omega):
    """A kit part as the model places it: C with its series R, or R with its shunt C."""
    if part["kind"] == "capacitor":
        return 1 / (part["resistance"] + 1 / (1j * omega * part["capacitance"]))
    return 1 / part["resistance"] + 1j * omega * part["capacitance"]


def admittance_between(passive, a, b, omega):
    """The kit parts between a and b together, since a drawing may split one into units."""
    found = [part for part in passive if set(part["nets"]) == {a, b}]
    if not found:
        raise MeasurementError(f"no kit part between {a} and {b}")
    return sum(part_admittance(part, omega) for part in found)


def probe_core(path, core):
    """The core with the tuning plate and mo brought out as ports, under its own name."""
    match = re.search(rf"^\.subckt\s+{CORE}\s+(.*?)$(.*?)^\.ends", Path(path).read_text(), re.S | re.M | re.I)
    ports = " ".join(core["drawn"].values())
    return f".subckt {CORE}_probe {match[1]} {ports}{match[2]}.ends {CORE}_probe\n"


def range_block(simulator, core, levels):
    """
    The range block's admittances in place on the core at 28 GHz, at each range pin level (volts
    behind the pin's 1 kohm). tert, the tuning plate, sec and mo are the ports of one sp run at each
    level, and admittance[level][m][k] is the current into net m with net k driven and the others held.
    """
    probe = simulator.folder / "probe.spice"
    probe.write_text(probe_core(simulator.netlist, core))
    pins = {"lg": "0", "e1": "0", "c1": "vcc", "e2": "0", "c2": "c2", "sec": "sec", "out": "out", "tert": "tert",
            "vcc": "vcc", "vss": "0", "range": "range", "en": "en", "iref": "iref"}
    missing = [port for port in core["ports"] if port not in pins]
    if missing:
        raise MeasurementError(f"{CORE}: no probe pin for {', '.join(missing)}")

    # one sp run a level, since every ac run would solve the operating point again
    entries = [f"s_{row}_{column}" for row in range(1, len(PROBES) + 1) for column in range(1, len(PROBES) + 1)]
    runs = []
    for level in levels:
        runs += [f"alter vrange dc={level:.9g}", f"sp lin 1 {TONE:g} {TONE:g}",
                 *(f"print real({entry}) imag({entry})" for entry in entries)]
    body = f"""
.include {probe}
vsupply vcc 0 {{vdd}}
isink iref 0 100u
vrange rdrive 0 0
rrange rdrive range 1k
ven endrive 0 {{vdd}}
ren endrive en 1k
xcore {" ".join(pins[port] for port in core["ports"])} {" ".join(BEYOND)} {CORE}_probe
vc2 c2 0 {{vdd}}
vout out 0 0
vtert tert 0 dc 0 ac 1 portnum 1 z0 {model.Z0:g}
* the plate keeps its own bias behind 1 uF. 1 F gave a 0.06 fF error in ngspice's solution
vxswitch_plate plate_feed 0 dc 0 ac 1 portnum 2 z0 {model.Z0:g}
cplate_feed plate_feed xswitch_plate 1u
vsec sec 0 dc 0 ac 1 portnum 3 z0 {model.Z0:g}
vmo mo 0 dc 0 ac 1 portnum 4 z0 {model.Z0:g}
.control
{chr(10).join(runs)}
.endc"""
    values = _complex_prints(simulator.run("range_block", body))

    scattering = np.array([single(values, entry, count=len(levels)) for entry in entries]).T.reshape(-1, len(PROBES), len(PROBES))
    admittance = skrf.network.s2y(scattering, z0=model.Z0)
    return [{m: {k: complex(y[row, column]) for column, k in enumerate(PROBES)} for row, m in enumerate(PROBES)} for y in admittance]


def branches(y, passive, omega):
    """Each switch's impedance at one pin level, and the output switch's admittance, less the kit parts at its nets."""
    ctune = admittance_between(passive, "c2", "xswitch_plate", omega)
    xrout = admittance_between(passive, "sec", "mo", omega)
    xcout = admittance_between(passive, "mo", "out", omega)
    plate = "xswitch_plate"
    impedances = {
        "coupling_switch": 1 / y["tert"]["tert"],
        "tuning_switch": 1 / (y[plate][plate] - ctune),
        "sec_shunt": 1 / (y["sec"]["sec"] + y["mo"]["sec"]),
        "mo_shunt": 1 / (y["mo"]["mo"] + y["sec"]["mo"] - xcout),
    }
    return impedances, -y["sec"]["mo"] - xrout


def range_switches(admittance, passive, omega):
    """The switches of each range from the range block's admittances at 28 GHz."""
    result = {}
    for mode, y in admittance.items():
        low = mode == "low"
        values, output_switch = branches(y, passive, omega)
        impedances = {name: (value, low and name.endswith("switch")) for name, value in values.items()}
        if not low:
            impedances["output_switch"] = (1 / output_switch, True)
        result[mode] = {}
        for name, (impedance, on) in impedances.items():
            if (impedance.real <= 0) if on else (impedance.real < 0 or impedance.imag >= 0):
                raise MeasurementError(f"range block, {mode} range: {name} reads {impedance:.4g} ohm at 28 GHz")
            result[mode][name] = lumped(impedance, on, omega)

        # off, the output switch's floating gate makes a tee of its overlap capacitances, whose
        # conductance from sec to mo comes out slightly negative, so only its susceptance is kept
        if low:
            if output_switch.imag <= 0:
                raise MeasurementError(f"range block, low range: output_switch reads {output_switch:.4g} S at 28 GHz")
            result[mode]["output_switch"] = {"capacitance": output_switch.imag / omega, "series_resistance": 0.0}
    return result


def level_switches(y, passive, omega, level):
    """
    The switches at one pin level, where each may be half on. A switch whose conductance outweighs
    its susceptance is placed as R with its shunt C, any other as C with its series R. Both forms
    give its measured impedance at 28 GHz.
    """
    impedances, output_switch = branches(y, passive, omega)
    result = {}
    for name, impedance in impedances.items():
        admittance = 1 / impedance
        on = name.endswith("switch") and admittance.real >= abs(admittance.imag)
        if impedance.real < 0 or not (on or impedance.imag < 0):
            raise MeasurementError(f"range block at {level:.4g} V: {name} reads {impedance:.4g} ohm at 28 GHz")
        result[name] = lumped(impedance, on, omega)

    # the off output switch's tee may read a slightly negative conductance, and then only its
    # susceptance is kept, as in the low range
    if output_switch.real > 0:
        on = output_switch.real >= abs(output_switch.imag)
        if not (on or output_switch.imag > 0):
            raise MeasurementError(f"range block at {level:.4g} V: output_switch reads {output_switch:.4g} S at 28 GHz")
        result["output_switch"] = lumped(1 / output_switch, on, omega)
    elif output_switch.imag > 0:
        result["output_switch"] = {"capacitance": output_switch.imag / omega, "series_resistance": 0.0}
    else:
        raise MeasurementError(f"range block at {level:.4g} V: output_switch reads {output_switch:.4g} S at 28 GHz")
    return result


def lumped(impedance, on, omega):
    """An on switch as Ron with its junctions' capacitance across it, anything else as C with its series R."""
    if on:
        admittance = 1 / impedance
        return {"resistance": 1 / admittance.real, "shunt_capacitance": admittance.imag / omega}
    return {"capacitance": -1 / (omega * impedance.imag), "series_resistance": impedance.real}


def transfer_curves(simulator, points, devices):
    """
    One device of each group at its own vce and temperature, without self-heating, which is too
    slow to follow the tones. ic, ib and cbe against the inner vbe, with the collector held, and
    cbc + cbep against the inner vbc, with the base held. Their second- and third-order terms, the
    charges' from c = dq/dv, are the device's nonlinearity at its operating point.
    """
    lines, control = [], ["set wr_vecnames", "set wr_singlescale"]
    for group, name in devices.items():
        entry = points[name]
        lines += [f"vcollector_{group} collector_{group} 0 {entry['vce']:.6f}",
                  f"vbase_{group} base_{group} 0 {entry['vbe']:.6f}",
                  f"xcurve_{group} collector_{group} base_{group} 0 0 npn13G2 Nx={entry['nx']} selft=0 dtemp={entry['rise']:.4f}"]
        device = f"@q.xcurve_{group}.qnpn13g2"
        control += [f"save {device}[vbe] {device}[ic] {device}[ib] {device}[cbe]",
                    f"dc vbase_{group} {entry['vbe'] - 0.02:.6f} {entry['vbe'] + 0.02:.6f} 0.001",
                    f"let vbe_{group} = {device}[vbe]", f"let ic_{group} = {device}[ic]",
                    f"let ib_{group} = {device}[ib]", f"let cbe_{group} = {device}[cbe]",
                    f"wrdata base_curve_{group}.txt vbe_{group} ic_{group} ib_{group} cbe_{group}", "reset",
                    f"save {device}[vbc] {device}[cbc] {device}[cbep]",
                    f"dc vcollector_{group} {entry['vce'] - 0.2:.6f} {entry['vce'] + 0.2:.6f} 0.01",
                    f"let vbc_{group} = {device}[vbc]", f"let cbc_{group} = {device}[cbc] + {device}[cbep]",
                    f"wrdata collector_curve_{group}.txt vbc_{group} cbc_{group}", "reset"]
    simulator.run("curves", "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc", with_core=False)

    curves = {}
    for group, name in devices.items():
        point = points[name]["point"]
        table = read_table(simulator.folder / f"base_curve_{group}.txt",
                           [f"vbe_{group}", f"ic_{group}", f"ib_{group}", f"cbe_{group}"], min_rows=41)
        vbe = table[f"vbe_{group}"]
        centre = np.interp(points[name]["vbe"], table["v-sweep"], vbe)
        keep = np.abs(vbe - centre) <= 0.012
        x = vbe[keep] - centre
        k3, k2, g1, _ = np.polyfit(x, table[f"ic_{group}"][keep], 3)
        b3, b2, _, _ = np.polyfit(x, table[f"ib_{group}"][keep], 3)
        c2, c1, c0 = np.polyfit(x, table[f"cbe_{group}"][keep], 2)
        if not 0.8 < g1 / point.gm < 1.2 or not 0.8 < c0 / point.cbe < 1.2:
            raise MeasurementError(f"transfer curve of {group}: gm {g1:g} S and cbe {c0:g} F against {point.gm:g} S and "
                                   f"{point.cbe:g} F at the operating point")

        table = read_table(simulator.folder / f"collector_curve_{group}.txt", [f"vbc_{group}", f"cbc_{group}"], min_rows=41)
        vbc = table[f"vbc_{group}"]
        centre = np.interp(points[name]["vce"], table["v-sweep"], vbc)
        keep = np.abs(vbc - centre) <= 0.1
        d2, d1, d0 = np.polyfit(vbc[keep] - centre, table[f"cbc_{group}"][keep], 2)
        if not 0.8 < d0 / (point.cbc + point.cbep) < 1.2:
            raise MeasurementError(f"transfer curve of {group}: cbc {d0:g} F against {point.cbc + point.cbep:g} F at the operating point")
        curves[group] = {"ic": (k2, k3), "ib": (b2, b3), "qbe": (c1 / 2, c2 / 3), "qbc": (d1 / 2, d2 / 3)}
    return curves


# the model

def build(core, coils, points, isolation, passive, switches, temperature, nonlinear=None):
    """The three blocks as circuits in one range, with that range's switches. nonlinear maps an HBT group to its curves."""
    nonlinear = nonlinear or {}
    circuits = [model.Circuit(grounds=AC_GROUND) for _ in BLOCKS]

    def home(nets):
        for index, (_, _, _, nodes) in enumerate(BLOCKS):
            if all(net in nodes or net in AC_GROUND for net in nets):
                return index
        raise MeasurementError(f"no block holds {' and '.join(nets)}")

    def place(part):
        circuits[home(part.terminals)].add(part)

    for name in ("lg", "le", "l1", "le2"):
        place(model.coil_path(coils, name, temperature))
    place(model.transformer(coils, temperature))

    for name, entry in points.items():
        c, b, e = entry["nets"]
        model.hybrid_pi(circuits[home((c, b, e))], name, c, b, e, entry["point"], nonlinear.get(entry["group"]))

    for base, resistance in isolation.items():
        place(model.resistor(base, model.GROUND, resistance, temperature))

    for part in passive:
        place(model.Admittance(*part["nets"], lambda omega, part=part: part_admittance(part, omega), temperature))

    # range block switches, as measured in place
    def switch(a, b, value):
        if "resistance" in value:
            resistance, capacitance = value["resistance"], value["shunt_capacitance"]
            place(model.Admittance(a, b, lambda omega: 1 / resistance + 1j * omega * capacitance, temperature))
        else:
            place(model.capacitor(a, b, value["capacitance"], value["series_resistance"], temperature))

    switch("xswitch_plate", model.GROUND, switches["tuning_switch"])
    switch("tert", model.GROUND, switches["coupling_switch"])
    switch("sec", "mo", switches["output_switch"])
    switch("sec", model.GROUND, switches["sec_shunt"])
    switch("mo", model.GROUND, switches["mo_shunt"])

    # the range block's measurement holds the wiring at its nets, so that wiring is left out
    for wire in core["wiring"]:
        a, b = wire["nets"]
        if a in PROBES or b in PROBES or not (is_model_net(a) or is_model_net(b)):
            continue
        inside = [net for net in (a, b) if is_model_net(net) and net not in AC_GROUND]
        if not inside:
            continue
        try:
            place(model.capacitor(a if is_model_net(a) else model.GROUND, b if is_model_net(b) else model.GROUND, wire["value"]))
        except MeasurementError:
            # a capacitor between two blocks loads each end to ground
            for net in inside:
                place(model.capacitor(net, model.GROUND, wire["value"]))
    return circuits


def evaluate(core, coils, points, isolation, passive, switches, curves, temperature):
    results = {}
    for mode in ("high", "low"):
        circuits = build(core, coils, points, isolation, passive, switches[mode], temperature)
        blocks = [model.network(circuit, port1, port2, FREQUENCIES) for circuit, (_, port1, port2, _) in zip(circuits, BLOCKS)]
        whole = model.cascade(blocks)

        def intercept(nonlinear_groups):
            parts = build(core, coils, points, isolation, passive, switches[mode], temperature,
                          nonlinear={group: curves[group] for group in nonlinear_groups})
            return model.third_order_intercept_dbm(parts[0].merged(*parts[1:]), "rf_in", "out", TONE, TONE + SPACING)

        intercepts = {stage: intercept(members) for stage, members in STAGES.items()}
        iip3 = model.cascaded_intercept_dbm(intercepts.values())
        together = intercept([group for members in STAGES.values() for group in members])
        nf = model.noise_figure_db(whole, TONE)
        results[mode] = {"network": whole, "s21_db": s21_db(whole), "nf_db": nf, "iip3_dbm": iip3,
                         "iip3_stage_dbm": intercepts, "iip3_together_dbm": together,
                         "sfdr_db": model.spurious_free_range_db(iip3, nf, BANDWIDTH)}
    return results


def transistor_law(simulator, levels):
    """S21 at 28 GHz at each range pin level, from the sp bench itself."""
    runs = []
    for level in levels:
        runs += [f"alter vrange dc={level:.9g}", f"sp lin 1 {TONE:g} {TONE:g}", "print real(s_2_1) imag(s_2_1)"]
    text = simulator.run("law", bench_body(ROOT / "bench/sp.sp") + "\n.control\n" + "\n".join(runs) + "\n.endc")
    return single(_complex_prints(text), "s_2_1", count=len(levels))


def model_law(core, coils, points, isolation, passive, switches, temperature):
    """The model's S21 at 28 GHz with each pin level's switches."""
    law = []
    for values in switches:
        circuits = build(core, coils, points, isolation, passive, values, temperature)
        blocks = [model.network(circuit, port1, port2, [TONE]) for circuit, (_, port1, port2, _) in zip(circuits, BLOCKS)]
        law.append(complex(model.cascade(blocks).s[0, 1, 0]))
    return law


def law_errors(levels, modelled, measured):
    """
    The model's law against the transistors'. The steepest step is the largest change of the
    transistors' gain per volt between neighbouring levels, and its errors are the larger at its
    two ends. Phases are in degrees, wrapped to +-180.
    """
    levels = np.asarray(levels, dtype=float)
    modelled, measured = np.asarray(modelled, dtype=complex), np.asarray(measured, dtype=complex)
    if len(levels) < 2 or modelled.shape != levels.shape or measured.shape != levels.shape:
        raise MeasurementError(f"{len(levels)} levels against {modelled.size} model and {measured.size} transistor values")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise MeasurementError("the pin levels must rise")
    if not np.all(np.isfinite(modelled)) or not np.all(np.isfinite(measured)) or np.any(modelled == 0) or np.any(measured == 0):
        raise MeasurementError("an S21 of the law is zero or not a number")

    gain = db20(measured)
    error_db = np.abs(db20(modelled) - gain)
    error_deg = np.abs((np.degrees(np.angle(modelled / measured)) + 180) % 360 - 180)
    slope = np.abs(np.diff(gain)) / np.diff(levels)
    step = int(np.argmax(slope))
    ends = [step, step + 1]
    return {
        "steepest_v": float(levels[ends].mean()),
        "steepest_slope_db_per_v": float(slope[step]),
        "error_db": highest(error_db[ends]),
        "phase_error_deg": highest(error_deg[ends]),
        "error_max_db": highest(error_db),
        "phase_error_max_deg": highest(error_deg),
    }


def transistors(simulator):
    """The sp and noise benches themselves, on the same extracted core and corner."""
    simulator.run("sp", bench_body(ROOT / "bench/sp.sp") + "\n" + bench_control(ROOT / "bench/sp.sp"))
    simulator.run("noise", bench_body(ROOT / "bench/noise.sp") + "\n" + bench_control(ROOT / "bench/noise.sp"))
    return {mode: read_touchstone(simulator.folder / f"sp_{mode}.s2p", 1e9, 60e9) for mode in ("high", "low")}


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP")) + zero_Celsius
    flat = folder / "core.spice"
    flat.write_text(flatten(environment("SIGNOFF_NETLIST")))
    simulator = Simulator(folder, environment("SIGNOFF_HEADER"), flat)

    core = read_core(simulator.netlist)
    coils = model.read_coils(ROOT / "netlist/lepstep_coils.spice")
    node = top_nodes(core, ROOT / "bench/sp.sp")

    points, isolation = operating_point(simulator, core, node, temperature)
    coefficients = transfer_curves(simulator, points, {group: hbts[0]["name"] for group, hbts in groups(core).items()})
    passive = parts(simulator, core)
    omega = 2 * math.pi * TONE
    levels = [fraction * float(environment("SIGNOFF_VDD")) for fraction in LAW]
    admittance = range_block(simulator, core, levels)
    switches = range_switches({"high": admittance[-1], "low": admittance[0]}, passive, omega)
    law_switches = [level_switches(y, passive, omega, level) for y, level in zip(admittance, levels)]

    results = evaluate(core, coils, points, isolation, passive, switches, coefficients, temperature)
    law = {"model": model_law(core, coils, points, isolation, passive, law_switches, temperature),
           "transistors": transistor_law(simulator, levels)}
    measured = transistors(simulator)
    measured_nf = {mode: bench_noise_figure_db(folder / f"noise_{mode}.txt", temperature - zero_Celsius) for mode in ("high", "low")}

    errors = []
    for mode in ("high", "low"):
        result = results[mode]
        result["network"].write_touchstone(str(folder / f"model_{mode}"))
        transistor = s21_db(measured[mode])
        errors.append(abs(result["s21_db"] - transistor))
        report(f"s21_{mode}_model_db", result["s21_db"])
        report(f"s21_{mode}_transistor_db", transistor)
        report(f"nf_{mode}_model_db", result["nf_db"])
        report(f"nf_{mode}_transistor_db", measured_nf[mode])
        report(f"iip3_{mode}_input_stage_dbm", result["iip3_stage_dbm"]["input stage"])
        report(f"iip3_{mode}_output_stage_dbm", result["iip3_stage_dbm"]["output stage"])
        report(f"sfdr_{mode}_db", result["sfdr_db"])
    report("iip3_high_dbm", results["high"]["iip3_dbm"])
    report("iip3_low_dbm", results["low"]["iip3_dbm"])
    report("s21_error_db", max(errors))
    phase = {"model": phase_change_deg(results["high"]["network"], results["low"]["network"]),
             "transistors": phase_change_deg(measured["high"], measured["low"])}
    report("model_phase_change_deg", phase["model"])
    report("transistor_phase_change_deg", phase["transistors"])

    control = law_errors(levels, law["model"], law["transistors"])
    report("model_control_error_db", control["error_db"])
    report("model_control_phase_error_deg", control["phase_error_deg"])
    report("model_control_error_max_db", control["error_max_db"])
    report("model_control_phase_error_max_deg", control["phase_error_max_deg"])
    report("model_control_steepest_v", control["steepest_v"])
    report("model_control_slope_db_per_v", control["steepest_slope_db_per_v"])

    summary = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "tone_hz": TONE, "spacing_hz": SPACING, "bandwidth_hz": BANDWIDTH,
        "range_block": switches,
        "control": {
            **control,
            "levels_v": levels,
            "switches": law_switches,
            "impedances_ohm": [{**{name: [value.real, value.imag] for name, value in impedances.items()},
                                "output_switch": [(1 / output_switch).real, (1 / output_switch).imag]}
                               for impedances, output_switch in (branches(y, passive, omega) for y in admittance)],
            **{f"{source}_s21_db": [float(db20(value)) for value in values] for source, values in law.items()},
            **{f"{source}_phase_deg": [float(np.degrees(np.angle(value))) for value in values] for source, values in law.items()},
        },
        "phase_change_deg": phase,
        "isolation_ohm": isolation,
        "curves": coefficients,
        "devices": {name: {"group": entry["group"], "vce": entry["vce"], "vbe": entry["vbe"], **vars(entry["point"])}
                    for name, entry in points.items()},
        "ranges": {mode: {key: value for key, value in result.items() if key != "network"} for mode, result in results.items()},
        "transistors": {mode: {"s21_db": s21_db(measured[mode]), "nf_db": measured_nf[mode]} for mode in ("high", "low")},
    }
    (folder / "model.json").write_text(json.dumps(summary, indent=1))
    return 0


def summary(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: the model bench wrote no summary")
    result = json.loads(path.read_text())
    print(f"model at {result['corner']}, from {path.parent}")
    print(f"{'range':6} {'S21 model':>10} {'S21 trans.':>10} {'error':>7} {'NF model':>9} {'NF trans.':>9} "
          f"{'IIP3 in':>8} {'IIP3 out':>8} {'IIP3':>7} {'SFDR':>6}")
    for mode in ("high", "low"):
        model_range, transistor = result["ranges"][mode], result["transistors"][mode]
        stages = model_range["iip3_stage_dbm"]
        print(f"{mode:6} {model_range['s21_db']:10.2f} {transistor['s21_db']:10.2f} "
              f"{model_range['s21_db'] - transistor['s21_db']:7.2f} {model_range['nf_db']:9.2f} {transistor['nf_db']:9.2f} "
              f"{stages['input stage']:8.1f} {stages['output stage']:8.1f} {model_range['iip3_dbm']:7.1f} {model_range['sfdr_db']:6.1f}")
    phase = result["phase_change_deg"]
    print(f"phase change, high range less low: model {phase['model']:.1f} deg, transistors {phase['transistors']:.1f} deg")
    print(f"dB and dBm at {result['tone_hz'] / 1e9:g} GHz; IIP3 with tones {result['spacing_hz'] / 1e6:g} MHz apart, "
          f"per stage referred to the input; SFDR in {result['bandwidth_hz'] / 1e6:g} MHz")
    control_law(result)

    # the transistors' IIP3 is a record, too long for this bench
    record = ROOT / "doc/records/twotone.csv"
    if record.is_file():
        title, *lines = record.read_text().splitlines()
        checks = [row for row in csv.DictReader(lines) if row["source"] == "transistors" and row["status"] == "ok"]
        levels = ", ".join(f"{float(row['iip3_dbm']):.1f} dBm at {float(row['level_dbm']):.0f} dBm per tone" for row in checks)
        revision = re.search(r" at (\S+?):", title)
        print(f"transistor two-tone check, {checks[0]['corner']}, {checks[0]['range']} range: {levels} "
              f"({record.relative_to(ROOT)}, {revision[1] if revision else 'commit not named'})"
              if checks else f"{record.relative_to(ROOT)} holds no transistor check")
    else:
        print("no transistor two-tone record: run make twotone")


def control_law(result):
    if "control" not in result:
        raise MeasurementError("the summary holds no control law; run make model again")
    law = result["control"]
    print(f"\ncontrol law at {result['tone_hz'] / 1e9:g} GHz over the range pin (dB, deg, and each switch's impedance in ohm)")
    print(f"{'pin V':>6} {'S21 model':>10} {'S21 trans.':>10} {'error':>6} {'phase model':>11} {'phase trans.':>12} {'error':>6}"
          f" {'coupling':>15} {'tuning':>15} {'output':>15}")
    for index, level in enumerate(law["levels_v"]):
        model_db, transistor_db = law["model_s21_db"][index], law["transistors_s21_db"][index]
        model_deg, transistor_deg = law["model_phase_deg"][index], law["transistors_phase_deg"][index]
        switches = "".join(f" {value[0]:7.1f}{value[1]:+7.1f}j" for value in
                           (law["impedances_ohm"][index][name] for name in ("coupling_switch", "tuning_switch", "output_switch")))
        print(f"{level:6.3f} {model_db:10.2f} {transistor_db:10.2f} {model_db - transistor_db:6.2f} {model_deg:11.1f} "
              f"{transistor_deg:12.1f} {(model_deg - transistor_deg + 180) % 360 - 180:6.1f}{switches}")
    print(f"steepest step of the transistors' gain at {law['steepest_v']:.3f} V ({law['steepest_slope_db_per_v']:.1f} dB/V): "
          f"model error {law['error_db']:.2f} dB and {law['phase_error_deg']:.1f} deg at its ends, "
          f"{law['error_max_db']:.2f} dB and {law['phase_error_max_deg']:.1f} deg over every level")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--summary":
            summary(sys.argv[2])
            sys.exit(0)
        sys.exit(main())
    except MeasurementError as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
