import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from lepstep import MeasurementError
from lepstep import model
from lepstep.model_bench import (PROBES, ROOT, flatten, law_errors, level_switches, probe_core, range_block, range_switches,
                                  read_core, read_operating_point, top_nodes, transistor_law)

CASES = Path(__file__).parent / "cases"
F = np.linspace(1e9, 60e9, 60)


def point(**changes):
    values = dict(ic=2.5e-3, ib=3e-6, gm=0.09, go=0.0, gpi=1.2e-4, gx=0.14, cbe=44e-15, cbc=4e-15, cbcx=0.0,
                  cbep=9e-15, cbcp=8e-15, cbeo=2e-15, cbco=6e-15, rbx=2.9, re=2.85, rcx=5.2, rci=5.2,
                  rsub=1300.0, csub=8e-15, temperature=300.0)
    values.update(changes)
    return model.HbtPoint(**values)


def test_hybrid_pi_gain_matches_closed_form():
    # bare gm and r_pi, base at port 1, collector at port 2: S21 = -2 gm Z0 / (1 + gpi Z0)
    stage = model.Circuit()
    bare = point(gx=1e6, re=1e-6, rbx=0.0, rcx=1e-6, rci=0.0, cbe=1e-30, cbc=0.0, cbep=0.0, cbcp=0.0,
                 cbeo=0.0, cbco=0.0, go=0.0, csub=0.0, rsub=1e30)
    model.hybrid_pi(stage, "q", "c", "b", model.GROUND, bare)
    two_port = model.network(stage, "b", "c", [1e9])
    expected = -2 * bare.gm * model.Z0 / (1 + bare.gpi * model.Z0)
    assert two_port.s[0, 1, 0] == pytest.approx(expected, rel=1e-6)


def test_lossless_transformer_gives_its_coupling():
    l1, l2, k = 250e-12, 200e-12, 0.7
    coupled = model.Circuit()
    mutual = [[l1, k * math.sqrt(l1 * l2)], [k * math.sqrt(l1 * l2), l2]]
    coupled.add(model.CoupledBranches([("p", model.GROUND), ("s", model.GROUND)], [lambda w: 0, lambda w: 0], mutual, 300))
    y, _ = coupled.two_port(2 * math.pi * 28e9, "p", "s")
    z = np.linalg.inv(y)
    assert z[1, 0] / np.sqrt(z[0, 0] * z[1, 1]) == pytest.approx(k, rel=1e-9)
    s = skrf.network.y2s(y[None], z0=50)[0]
    assert s.conj().T @ s == pytest.approx(np.eye(2), abs=1e-9)


def pad(temperature):
    # matched 6 dB tee pad in 50 ohm: 16.67 ohm arms, 66.67 ohm shunt
    circuit = model.Circuit()
    circuit.add(model.resistor("in", "mid", 50 / 3, temperature))
    circuit.add(model.resistor("mid", "out", 50 / 3, temperature))
    circuit.add(model.resistor("mid", model.GROUND, 200 / 3, temperature))
    return model.network(circuit, "in", "out", [28e9])


def test_resistive_pad_noise_figure_is_its_loss():
    # scikit-rf's Boltzmann constant differs from scipy's in the seventh digit
    one = pad(model.T0)
    assert model.noise_figure_db(one, 28e9) == pytest.approx(20 * math.log10(2), abs=1e-5)
    assert model.noise_figure_db(model.cascade([one, pad(model.T0)]), 28e9) == pytest.approx(40 * math.log10(2), abs=1e-5)


def test_cold_pad_is_quieter():
    assert model.noise_figure_db(pad(model.T0 / 2), 28e9) < 20 * math.log10(2)


def test_cubic_transconductance_intercept():
    # the source emf halves across the 50 ohm shunt, so the control amplitude at the
    # intercept is sqrt(4/3 |g1/g3|) and the emf is twice that
    g1, g3 = 0.02, -0.5
    circuit = model.Circuit()
    circuit.add(model.resistor("in", model.GROUND, 50, None))
    circuit.add(model.Transconductance(("in", model.GROUND), ("out", model.GROUND), g1))
    circuit.add(model.Nonlinearity(("in", model.GROUND), ("out", model.GROUND), 0.0, g3))
    emf = 2 * math.sqrt(4 / 3 * abs(g1 / g3))
    expected = 10 * math.log10(emf**2 / (8 * 50) / 1e-3)
    assert model.third_order_intercept_dbm(circuit, "in", "out", 28e9, 28.1e9) == pytest.approx(expected, abs=0.01)


def test_cubic_charge_intercept():
    # a charge k3 v^3 gives its product as a current 2 pi f3 times the cubic term, f3 = 2 f1 - f2
    g1, k3 = 0.02, 1e-12
    f1, f2 = 28e9, 28.2e9
    circuit = model.Circuit()
    circuit.add(model.resistor("in", model.GROUND, 50, None))
    circuit.add(model.Transconductance(("in", model.GROUND), ("out", model.GROUND), g1))
    circuit.add(model.Nonlinearity(("in", model.GROUND), ("out", model.GROUND), 0.0, k3, charge=True))
    emf = 2 * math.sqrt(4 / 3 * g1 / (2 * math.pi * (2 * f1 - f2) * k3))
    expected = 10 * math.log10(emf**2 / (8 * 50) / 1e-3)
    assert model.third_order_intercept_dbm(circuit, "in", "out", f1, f2) == pytest.approx(expected, abs=0.01)


def test_degenerated_exponential_intercept():
    # resistive degeneration: a1 = g1 / L, a3 = (g3 L - 2 g2^2 Re) / L^5 with L = 1 + g1 Re
    thermal, g1, emitter = 0.026, 0.1, 20.0
    g2, g3 = g1 / (2 * thermal), g1 / (6 * thermal**2)
    circuit = model.Circuit()
    circuit.add(model.resistor("in", model.GROUND, 50, None))
    circuit.add(model.resistor("e", model.GROUND, emitter, None))
    circuit.add(model.Transconductance(("in", "e"), ("out", "e"), g1))
    circuit.add(model.Nonlinearity(("in", "e"), ("out", "e"), g2, g3))
    loop = 1 + g1 * emitter
    a1, a3 = g1 / loop, (g3 * loop - 2 * g2**2 * emitter) / loop**5
    emf = 2 * math.sqrt(4 / 3 * abs(a1 / a3))
    expected = 10 * math.log10(emf**2 / (8 * 50) / 1e-3)
    assert model.third_order_intercept_dbm(circuit, "in", "out", 28e9, 28.2e9) == pytest.approx(expected, abs=0.01)


def test_square_law_alone_gives_no_product_without_feedback():
    circuit = model.Circuit()
    circuit.add(model.resistor("in", model.GROUND, 50, None))
    circuit.add(model.Transconductance(("in", model.GROUND), ("out", model.GROUND), 0.02))
    circuit.add(model.Nonlinearity(("in", model.GROUND), ("out", model.GROUND), 0.1, 0.0))
    with pytest.raises(MeasurementError):
        model.third_order_intercept_dbm(circuit, "in", "out", 28e9, 28.1e9)


def test_cascaded_intercepts():
    assert model.cascaded_intercept_dbm([0.0, 0.0]) == pytest.approx(-10 * math.log10(2))


def test_spurious_free_range():
    # floor -174 dBm/Hz + 80 dB for 100 MHz + 3 dB
    assert model.spurious_free_range_db(0.0, 3.0, 100e6) == pytest.approx(2 / 3 * 90.98, abs=0.01)


def test_coil_has_its_q_at_28_ghz_and_its_dc_resistance():
    omega0 = 2 * math.pi * 28e9
    z = model.coil_impedance(omega0, 200e-12, 0.36, 15, omega0)
    assert z.imag / z.real == pytest.approx(15)
    assert z.imag / omega0 == pytest.approx(200e-12)
    assert model.coil_impedance(1e-3, 200e-12, 0.36, 15, omega0).real == pytest.approx(0.36, rel=1e-6)


def test_coil_values_are_read_with_their_functions():
    values = model.CoilValues(
        ".param height=10\n.param l_a=250p\n.func wire_l(length, width) {0.2e-12*length*ln(8*height/width)}\n"
        ".param lt_a={l_a-wire_l(10, 5)}\n")
    assert values["lt_a"] == pytest.approx(250e-12 - 0.2e-12 * 10 * math.log(16))


def test_garbled_coil_value_fails():
    with pytest.raises(MeasurementError):
        model.CoilValues(".param l_a={l_b*2}\n")["l_a"]


def test_operating_point_must_be_numbers():
    with pytest.raises(MeasurementError):
        point(gm=float("nan"))
    with pytest.raises(MeasurementError):
        point(ic=-1e-3)


def operating_point_text(drop=None, replace=None):
    lines = (CASES / "model_op.log").read_text().splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if replace:
        lines = [line.replace(*replace) for line in lines]
    return "\n".join(lines)


def read_case(text):
    core = read_core(CASES / "model_core.spice")
    return read_operating_point(text, core, top_nodes(core, ROOT / "bench/sp.sp"), 300.15)


def test_operating_point_of_the_case():
    points, isolation = read_case(operating_point_text())
    assert sorted(points) == ["x238", "x239", "x240", "x241", "x242", "x243", "x244", "xinput_xq2"]
    assert points["x241"]["point"].ic == pytest.approx(2.51e-3, rel=0.01)
    assert isolation["vb1"] == pytest.approx(1526, rel=0.01)


def test_missing_operating_point_value_fails():
    with pytest.raises(MeasurementError):
        read_case(operating_point_text(drop="@q.xcore.x241.qnpn13g2[gpi]"))


def test_garbled_operating_point_value_fails():
    with pytest.raises(MeasurementError):
        read_case(operating_point_text(replace=("[gm] = 8.6690", "[gm] = 8.6x690")))


def test_core_without_hbts_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lepstep_core lg e1 c1 e2 c2 sec out tert vcc vss range en iref\n"
                       "xinput lg e1 c1 vb1 vcc vss lepstep_input\n.ends lepstep_core\n")
    with pytest.raises(MeasurementError):
        read_core(netlist)


def test_unlabelled_plate_is_named_by_its_capacitor():
    core = read_core(CASES / "model_core.spice")
    assert core["drawn"] == {"xswitch_plate": "net_61_3", "mo": "mo"}
    assert ["c2", "xswitch_plate"] in [part["nets"] for part in core["parts"]]


def test_probe_core_brings_out_the_drawn_nets():
    core = read_core(CASES / "model_core.spice")
    first, *_ = probe_core(CASES / "model_core.spice", core).splitlines()
    assert first == ".subckt lepstep_core_probe lg e1 c1 e2 c2 sec out tert vcc vss range en iref net_61_3 mo"


def test_core_with_two_tuning_plates_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_core.spice").read_text().replace(
        ".ends", "X250 c2 net_70 cap_cmim l=5u w=5u\n.ends"))
    with pytest.raises(MeasurementError):
        read_core(netlist)


OMEGA = 2 * math.pi * 28e9
PASSIVE = [
    {"nets": ["c2", "xswitch_plate"], "kind": "capacitor", "capacitance": 77e-15, "resistance": 0.055},
    {"nets": ["sec", "mo"], "kind": "resistor", "resistance": 25.0, "capacitance": 0.4e-15},
    {"nets": ["mo", "out"], "kind": "capacitor", "capacitance": 210e-15, "resistance": 0.055},
]
RANGES = {
    "high": {"coupling_switch": {"capacitance": 30e-15, "series_resistance": 1.2},
             "tuning_switch": {"capacitance": 10e-15, "series_resistance": 2.0},
             "output_switch": {"resistance": 6.0, "shunt_capacitance": 4e-15},
             "sec_shunt": {"capacitance": 22e-15, "series_resistance": 5.0},
             "mo_shunt": {"capacitance": 24e-15, "series_resistance": 4.0}},
    "low": {"coupling_switch": {"resistance": 7.7, "shunt_capacitance": 45e-15},
            "tuning_switch": {"resistance": 25.0, "shunt_capacitance": 13e-15},
            "output_switch": {"capacitance": 14e-15, "series_resistance": 0.0},
            "sec_shunt": {"capacitance": 22e-15, "series_resistance": 4.5},
            "mo_shunt": {"capacitance": 24e-15, "series_resistance": 3.9}},
}


def held_block(values):
    # the probe deck holds c2 and out at ac ground
    block = model.Circuit(grounds=(model.GROUND, "c2", "out"))
    for part in PASSIVE:
        if part["kind"] == "capacitor":
            block.add(model.capacitor(*part["nets"], part["capacitance"], part["resistance"]))
        else:
            block.add(model.Admittance(*part["nets"],
                                       lambda omega, part=part: 1 / part["resistance"] + 1j * omega * part["capacitance"]))
    for name, (a, b) in {"coupling_switch": ("tert", model.GROUND), "tuning_switch": ("xswitch_plate", model.GROUND),
                         "output_switch": ("sec", "mo"), "sec_shunt": ("sec", model.GROUND),
                         "mo_shunt": ("mo", model.GROUND)}.items():
        value = values[name]
        if "resistance" in value:
            block.add(model.Admittance(a, b, lambda omega, value=value:
                                       1 / value["resistance"] + 1j * omega * value["shunt_capacitance"]))
        else:
            block.add(model.capacitor(a, b, value["capacitance"], value["series_resistance"]))
    y = block.matrix(OMEGA)
    return {m: {k: y[block.index(m), block.index(k)] for k in PROBES} for m in PROBES}


def test_range_block_returns_the_switches_that_made_it():
    found = range_switches({mode: held_block(values) for mode, values in RANGES.items()}, PASSIVE, OMEGA)
    for mode, values in RANGES.items():
        for name, value in values.items():
            assert found[mode][name] == pytest.approx(value, rel=1e-9, abs=0), (mode, name)


def test_inductive_off_switch_fails():
    admittance = {mode: held_block(values) for mode, values in RANGES.items()}
    admittance["high"]["tert"]["tert"] = 1 / complex(1.0, 20.0)
    with pytest.raises(MeasurementError):
        range_switches(admittance, PASSIVE, OMEGA)


def test_split_tuning_capacitor_counts_whole():
    half = {"nets": ["xswitch_plate", "c2"], "kind": "capacitor", "capacitance": 38.5e-15, "resistance": 0.11}
    split = [half, dict(half)] + PASSIVE[1:]
    admittance = {mode: held_block(values) for mode, values in RANGES.items()}
    found, whole = range_switches(admittance, split, OMEGA), range_switches(admittance, PASSIVE, OMEGA)
    for mode, values in whole.items():
        for name, value in values.items():
            assert found[mode][name] == pytest.approx(value, rel=1e-6, abs=0), (mode, name)


# control law

HALF_ON = {"coupling_switch": {"resistance": 60.0, "shunt_capacitance": 20e-15},
           "tuning_switch": {"capacitance": 40e-15, "series_resistance": 90.0},
           "output_switch": {"resistance": 30.0, "shunt_capacitance": 19e-15},
           "sec_shunt": {"capacitance": 22e-15, "series_resistance": 4.5},
           "mo_shunt": {"capacitance": 24e-15, "series_resistance": 3.9}}


def test_half_on_switches_are_returned_in_their_form():
    found = level_switches(held_block(HALF_ON), PASSIVE, OMEGA, 0.9)
    for name, value in HALF_ON.items():
        assert found[name] == pytest.approx(value, rel=1e-9, abs=0), name


def test_rail_switches_read_as_in_their_range():
    for values in RANGES.values():
        found = level_switches(held_block(values), PASSIVE, OMEGA, 0.0)
        for name, value in values.items():
            assert found[name] == pytest.approx(value, rel=1e-9, abs=0), name


def test_negative_output_conductance_keeps_its_susceptance():
    admittance = held_block(RANGES["low"])
    admittance["sec"]["mo"] += 1e-4
    admittance["mo"]["sec"] += 1e-4
    found = level_switches(admittance, PASSIVE, OMEGA, 0.0)
    assert found["output_switch"] == pytest.approx({"capacitance": 14e-15, "series_resistance": 0.0}, rel=1e-9, abs=0)


def test_inductive_half_on_switch_fails():
    # the tuning switch reads 90 + j200 ohm in place of 90 ohm in series with 40 fF
    admittance = held_block(HALF_ON)
    plate = admittance["xswitch_plate"]
    plate["xswitch_plate"] += 1 / complex(90.0, 200.0) - 1 / complex(90.0, -1 / (OMEGA * 40e-15))
    with pytest.raises(MeasurementError):
        level_switches(admittance, PASSIVE, OMEGA, 0.9)


LEVELS = [0.0, 0.5, 1.0, 1.5]


def law(gains_db, phases_deg):
    return [10 ** (gain / 20) * np.exp(1j * np.radians(phase)) for gain, phase in zip(gains_db, phases_deg)]


def test_law_errors_at_the_steepest_step():
    # the transistors rise 3 dB between 0.5 and 1.0 V, 6 dB/V
    transistors = law([0, 1, 4, 5], [-110, -112, -114, -116])
    modelled = law([0.1, 1.2, 3.7, 5.05], [-109, -114, -111, -126])
    errors = law_errors(LEVELS, modelled, transistors)
    assert errors["steepest_v"] == pytest.approx(0.75)
    assert errors["steepest_slope_db_per_v"] == pytest.approx(6.0)
    assert errors["error_db"] == pytest.approx(0.3)
    assert errors["phase_error_deg"] == pytest.approx(3.0)
    assert errors["error_max_db"] == pytest.approx(0.3)
    assert errors["phase_error_max_deg"] == pytest.approx(10.0)


def test_law_errors_take_the_larger_end_in_both_orders():
    transistors = law([0, 1, 4, 5], [0, 0, 0, 0])
    lower = law_errors(LEVELS, law([0, 1.4, 4.1, 5], [0, -2, 1, 0]), transistors)
    upper = law_errors(LEVELS, law([0, 1.1, 4.4, 5], [0, -1, 2, 0]), transistors)
    assert (lower["error_db"], lower["phase_error_deg"]) == pytest.approx((0.4, 2.0))
    assert (upper["error_db"], upper["phase_error_deg"]) == pytest.approx((0.4, 2.0))


def test_steepest_step_is_per_volt_and_either_sign():
    # 1 dB over 0.1 V beats 2 dB over 0.5 V, and a falling gain counts
    levels = [0.0, 0.5, 0.6, 1.0]
    errors = law_errors(levels, law([0, 2, 1, 1.5], [0] * 4), law([0, 2, 1, 1.5], [0] * 4))
    assert errors["steepest_v"] == pytest.approx(0.55)
    assert errors["steepest_slope_db_per_v"] == pytest.approx(10.0)
    assert errors["error_max_db"] == pytest.approx(0.0, abs=1e-12)


def test_law_phase_error_wraps():
    errors = law_errors(LEVELS, law([0, 1, 4, 5], [179, 179, 179, 179]), law([0, 1, 4, 5], [-179, -179, -179, -179]))
    assert errors["phase_error_max_deg"] == pytest.approx(2.0)


@pytest.mark.parametrize("levels, modelled", [
    ([0.0, 0.5, 1.0], law([0, 1, 4, 5], [0] * 4)),
    ([0.0, 1.0, 0.5, 1.5], law([0, 1, 4, 5], [0] * 4)),
    (LEVELS, law([0, 1, float("nan"), 5], [0] * 4)),
    (LEVELS, [0, 1, 1, 1]),
])
def test_garbled_law_fails(levels, modelled):
    with pytest.raises(MeasurementError):
        law_errors(levels, modelled, law([0, 1, 4, 5], [0] * 4))


class Replay:
    """Stands in for the simulator and returns a stored ngspice log."""

    def __init__(self, folder, log, change=None):
        self.folder = folder
        self.netlist = CASES / "model_core.spice"
        self.text = (CASES / "model" / log).read_text()
        if change:
            self.text = change(self.text)

    def run(self, name, body, with_core=True):
        return self.text


def test_transistor_law_reads_every_level(tmp_path):
    found = transistor_law(Replay(tmp_path, "law.log"), [0.0, 0.0375, 0.075])
    assert found == [complex(-1.277696389, -2.210353029), complex(-1.277565954, -2.210410801),
                     complex(-1.277387941, -2.210490733)]


@pytest.mark.parametrize("change", [
    lambda text: text.rsplit("imag(s_2_1)", 1)[0],
    lambda text: text.replace("-2.210410801e+00", "-2.2104x0801e+00"),
])
def test_broken_transistor_law_fails(tmp_path, change):
    with pytest.raises(MeasurementError):
        transistor_law(Replay(tmp_path, "law.log", change), [0.0, 0.0375, 0.075])


def test_transistor_law_with_a_level_short_fails(tmp_path):
    with pytest.raises(MeasurementError):
        transistor_law(Replay(tmp_path, "law.log"), [0.0, 0.0375, 0.075, 0.1125])


def test_range_block_reads_each_level(tmp_path):
    core = read_core(CASES / "model_core.spice")
    found = range_block(Replay(tmp_path, "range_block.log"), core, [0.0, 0.0375])
    assert len(found) == 2

    # tert couples to the other ports by nS only, so its admittance is that of its own reflection
    reflection = complex(-1.133500309e-01, -1.078528698e-02)
    assert found[0]["tert"]["tert"] == pytest.approx((1 - reflection) / (1 + reflection) / 50, rel=1e-6)
    # the coupling switch is on in the low range, about 40 ohm with its series resistor
    assert 1 / found[0]["tert"]["tert"] == pytest.approx(complex(39.8, -0.9), abs=0.1)
    assert found[1]["sec"]["mo"] == pytest.approx(found[1]["mo"]["sec"], rel=1e-6)
    assert found[1]["sec"]["mo"].real < 0


@pytest.mark.parametrize("change", [
    lambda text: text.rsplit("real(s_4_4)", 1)[0],
    lambda text: text.replace("-1.078528698e-02", "-1.07852x698e-02"),
    lambda text: "",
])
def test_broken_range_block_fails(tmp_path, change):
    core = read_core(CASES / "model_core.spice")
    with pytest.raises(MeasurementError):
        range_block(Replay(tmp_path, "range_block.log", change), core, [0.0, 0.0375])


def test_flatten_names_inner_nets_as_the_extraction():
    netlist = Path(__file__).parent / "cases" / "model" / "hierarchical.spice"
    text = flatten(netlist)
    core = text[text.index(".subckt lepstep_core"):].splitlines()
    assert core[1:5] == ["xinput_xq1 lg xinput_inner vss vss npn13G2 nx=10",
                         "xinput_xr xinput_inner e1 vss rppd w=1u l=2u",
                         "xc lg vss cap_cmim w=5u l=5u", "c9 e1 vss 1e-15"]


def test_flatten_leaves_an_extracted_core(tmp_path):
    assert flatten(CASES / "model_core.spice") == (CASES / "model_core.spice").read_text()


def test_flatten_with_wrong_ports_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model" / "hierarchical.spice").read_text().replace("xinput lg e1 vss", "xinput lg e1"))
    with pytest.raises(MeasurementError):
        flatten(netlist)


def test_flatten_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        flatten(tmp_path / "cells.spice")
