import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from lepstep import MeasurementError
from lepstep import model
from lepstep.model_bench import ROOT, read_core, read_operating_point, top_nodes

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
    netlist.write_text(".subckt lepstep_core lg e1 c1 e2 c2 out tert vcc vss range iref\n"
                       "xinput lg e1 c1 vb1 vcc vss lepstep_input\n.ends lepstep_core\n")
    with pytest.raises(MeasurementError):
        read_core(netlist)
