"""PCSNIM sizing tests."""

import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lna import sizing

ZIN_TOLERANCE = 0.5


def network_zin(inputs, network, ct=None, gm=None, lossy=True, shunt=True,
                dc_block=True, include_pad=True):
    """Solve the input network by nodal analysis, independent of the sizing."""
    w = 2 * math.pi * inputs.frequency
    ct = network.ct if ct is None else ct
    gm = inputs.gm if gm is None else gm

    # Build gate and source admittances
    y_ct = 1j * w * ct
    z_ls = 1j * w * network.ls + (w * network.ls / inputs.q_ls if lossy else 0.0)
    y_gate = 0.0
    if shunt:
        c_pad = inputs.c_pad if include_pad else 0.0
        c_miller = inputs.cgd * (1 + gm / inputs.gm_cascode)
        y_gate = 1j * w * (c_pad + inputs.c_wire + c_miller + inputs.cgb)

    # Drive the gate with 1 A; gm (vg - vs) flows into the source node
    matrix = np.array([
        [y_ct + y_gate, -y_ct],
        [-y_ct - gm, y_ct + gm + 1 / z_ls],
    ])
    voltages = np.linalg.solve(matrix, np.array([1.0, 0.0]))
    z_gate = voltages[0]

    # Add L_G and the DC block in series
    z_series = 1j * w * network.lg + (w * network.lg / inputs.q_lg if lossy else 0.0)
    if dc_block:
        z_series += 1 / (1j * w * inputs.c_block)
    return z_series + z_gate


def zin_matches(zin, inputs):
    return abs(zin - inputs.source_resistance) <= ZIN_TOLERANCE


@pytest.fixture
def inputs():
    return sizing.Inputs()


def test_bare_branch_real_part(inputs):
    network = sizing.bare_network(inputs)
    zin = network_zin(inputs, network, lossy=False, shunt=False, dc_block=False)
    print(f"bare Zin {zin.real:.3f} {zin.imag:+.3f}j ohm")
    assert zin.real == pytest.approx(inputs.source_resistance, rel=1e-9)
    assert abs(zin.imag) < 1e-6


def test_bare_ct_and_equations(inputs):
    network = sizing.bare_network(inputs)
    w0 = 2 * math.pi * inputs.frequency
    print(f"Ct {network.ct * 1e15:.2f} fF, C_ex {network.c_ex * 1e15:.2f} fF")
    assert network.ct == pytest.approx(217.4e-15, rel=2e-3)
    assert network.c_ex == pytest.approx(network.ct - inputs.cgs, rel=1e-12)
    assert network.ls == pytest.approx(inputs.source_resistance * network.ct / inputs.gm)
    assert network.lg == pytest.approx(1 / (w0**2 * network.ct) - network.ls)


def test_bare_network_misses_with_shunt(inputs):
    network = sizing.bare_network(inputs)
    zin = network_zin(inputs, network)
    print(f"bare sizing on the real gate node: Zin {zin.real:.2f} {zin.imag:+.2f}j ohm")
    assert not zin_matches(zin, inputs)


def test_absorbed_network_matches(inputs):
    network = sizing.absorbed_network(inputs)
    zin = network_zin(inputs, network)
    print(f"absorbed Ls {network.ls * 1e9:.3f} nH, L_G {network.lg * 1e9:.2f} nH, "
          f"Zin {zin.real:.3f} {zin.imag:+.3f}j ohm")
    assert zin_matches(zin, inputs)


def test_design_review_figures():
    inputs = sizing.Inputs(gm=15e-3, gm_cascode=15e-3, cgd=12e-15, cgb=1e-21, c_wire=1e-21)
    network = sizing.absorbed_network(inputs)
    print(f"gm 15 mS, shunt {network.c_shunt * 1e15:.1f} fF: "
          f"Ls {network.ls * 1e9:.3f} nH, L_G {network.lg * 1e9:.2f} nH")
    assert 1.0e-9 < network.ls < 1.25e-9
    assert 14e-9 < network.lg < 15e-9


def test_pad_left_out_fails(inputs):
    network = sizing.absorbed_network(inputs, include_pad=False)
    zin_with_pad = network_zin(inputs, network)
    zin_without_pad = network_zin(inputs, network, include_pad=False)
    print(f"sized without pad: Zin {zin_with_pad.real:.2f} {zin_with_pad.imag:+.2f}j ohm "
          f"on the padded node, {zin_without_pad.real:.2f} {zin_without_pad.imag:+.2f}j without")
    assert zin_matches(zin_without_pad, inputs)
    assert not zin_matches(zin_with_pad, inputs)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_gm_error_caught(inputs, factor):
    wrong = dataclasses.replace(inputs, gm=inputs.gm * factor)
    network = sizing.absorbed_network(wrong)
    zin = network_zin(inputs, network)
    print(f"gm sized at x{factor}: Zin {zin.real:.2f} {zin.imag:+.2f}j ohm")
    assert not zin_matches(zin, inputs)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_ct_error_caught(inputs, factor):
    network = sizing.absorbed_network(inputs)
    zin = network_zin(inputs, network, ct=network.ct * factor)
    print(f"Ct built at x{factor}: Zin {zin.real:.2f} {zin.imag:+.2f}j ohm")
    assert not zin_matches(zin, inputs)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_q_in_error_caught(inputs, factor):
    wrong = dataclasses.replace(inputs, q_in=inputs.q_in * factor)
    network = sizing.absorbed_network(wrong)
    built = sizing.absorbed_network(inputs)
    zin = network_zin(inputs, network, ct=built.ct)
    print(f"Ct sized at Q_in x{factor}: Zin {zin.real:.2f} {zin.imag:+.2f}j ohm")
    assert not zin_matches(zin, inputs)


def test_bank_centred(inputs):
    network = sizing.absorbed_network(inputs)
    bank = sizing.size_bank(inputs, network)
    steps = [bank.capacitance(code + 1) - bank.capacitance(code) for code in range(7)]
    print(f"C_fixed {bank.c_fixed * 1e15:.2f} fF, C_unit {bank.c_unit * 1e15:.2f} fF")
    assert (bank.capacitance(3) + bank.capacitance(4)) / 2 == pytest.approx(network.c_ex)
    for step in steps:
        assert step == pytest.approx(inputs.step_fraction * network.ct)


@pytest.mark.parametrize("code", [-1, 8, 3.5, True, None])
def test_bank_rejects_bad_code(inputs, code):
    bank = sizing.size_bank(inputs, sizing.absorbed_network(inputs))
    with pytest.raises(ValueError, match="code"):
        bank.capacitance(code)


@pytest.mark.parametrize("name", [field.name for field in dataclasses.fields(sizing.Inputs)])
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_non_positive_input_rejected(name, value):
    print(f"{name} = {value}")
    with pytest.raises(ValueError, match=name):
        sizing.Inputs(**{name: value})


@pytest.mark.parametrize("name", [field.name for field in dataclasses.fields(sizing.Inputs)])
@pytest.mark.parametrize("value", [None, "12m"])
def test_missing_input_rejected(name, value):
    print(f"{name} = {value!r}")
    with pytest.raises(TypeError, match=name):
        sizing.Inputs(**{name: value})


def test_cgs_above_ct_rejected():
    with pytest.raises(ValueError, match="Cgs"):
        sizing.absorbed_network(sizing.Inputs(cgs=300e-15))


def test_induced_gate_noise_known_answer():
    inputs = sizing.Inputs(cgs=40e-15, gm=12.5e-3)
    g = sizing.induced_gate_noise_transconductance(inputs)
    print(f"G {g * 1e3:.4f} mS")
    assert g == pytest.approx(3.4690e-3, rel=1e-4)
    doubled = sizing.induced_gate_noise_transconductance(dataclasses.replace(inputs, gm=25e-3))
    assert doubled == pytest.approx(g / 2**0.5, rel=1e-9)


def test_gate_resistance_known_answer():
    single = sizing.gate_resistance(finger_width=2e-6, finger_count=1, length=0.15e-6,
                                    sheet=48.2, contact=152.0, contacts_per_end=1)
    print(f"one finger {single:.3f} ohm")
    assert single == pytest.approx(48.2 * 2 / (12 * 0.15) + 76.0, rel=1e-9)
    assert sizing.gate_resistance(finger_count=25, contacts_per_end=1) == pytest.approx(
        single / 25, rel=1e-9)
    assert sizing.gate_resistance() <= 5.0


@pytest.mark.parametrize("name", ["finger_width", "finger_count", "length", "sheet",
                                  "contact", "contacts_per_end"])
def test_gate_resistance_rejects_bad_input(name):
    with pytest.raises(ValueError, match=name):
        sizing.gate_resistance(**{name: 0})


@pytest.mark.parametrize("network", [sizing.bare_network, sizing.absorbed_network])
def test_negative_c_ex_rejected(network):
    with pytest.raises(ValueError, match=r"C_ex comes out at -32\.3 fF"):
        network(sizing.Inputs(q_in=100))


def test_negative_lg_rejected():
    with pytest.raises(ValueError, match="L_G comes out at -"):
        sizing.bare_network(sizing.Inputs(q_in=0.05))


def test_command_rejects_unknown_flags():
    root = Path(__file__).resolve().parent.parent
    done = subprocess.run([sys.executable, "-m", "lna.sizing", "--q-in", "100"], cwd=root,
                          capture_output=True, text=True, timeout=60)
    print(done.stderr)
    assert done.returncode == 2 and "unrecognized arguments: --q-in 100" in done.stderr
    assert not done.stdout
    helped = subprocess.run([sys.executable, "-m", "lna.sizing", "--help"], cwd=root,
                            capture_output=True, text=True, timeout=60)
    assert helped.returncode == 0 and "usage: python3 -m lna.sizing" in helped.stdout
    plain = subprocess.run([sys.executable, "-m", "lna.sizing"], cwd=root, capture_output=True,
                           text=True, timeout=60)
    assert plain.returncode == 0 and "C_ex bank per side" in plain.stdout
