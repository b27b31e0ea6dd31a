"""Stress pair list from known netlists."""

import pytest

from lna import stress

NETLIST = """* two-level test netlist
.subckt pair a b s vss
XMa a g s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XR g vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends pair
.subckt lna_macro in out vdd vss
Xp out in vdd vss pair
XMb out in
+ vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
.ends lna_macro
"""


def test_devices_take_the_deck_names():
    devices = stress.mos_devices(stress.read_subcircuits([NETLIST]))
    print(devices)
    assert devices == [
        ("xlna.xp.xma", {"drain": "out", "gate": "xlna.xp.g", "source": "vdd", "body": "vss"}),
        ("xlna.xmb", {"drain": "out", "gate": "in", "source": "vss", "body": "vss"})]


def test_pairs_are_unique_and_skip_shorted_terminals():
    pairs = stress.net_pairs(stress.mos_devices(stress.read_subcircuits([NETLIST])))
    print(sorted(pairs))
    # xma gives six pairs; xmb adds in-out and in-vss, and its out-vss is already there
    assert len(pairs) == 8
    assert ("in", "out") in pairs
    assert ("vss", "vss") not in pairs


def test_control_lines_check_every_pair():
    pairs = {("a", "b"): "x drain-gate", ("a", "c"): "x drain-source"}
    text = "\n".join(stress.control_lines(pairs))
    assert text.count("vecmax(abs(v(") == 2
    assert "let stress_over = stress_worst - stress_supply" in text


@pytest.mark.parametrize("netlist, message", [
    (".subckt lna_macro a b\nXM a b sky130_fd_pr__nfet_01v8 W=1\n.ends lna_macro\n", "terminals"),
    (".subckt lna_macro a b\nXM a b c d sky130_fd_pr__nfet_01v8 W=1\n", "no .ends"),
    (".subckt other a\n.ends other\n", "no .subckt lna_macro"),
    (".subckt lna_macro a\nXr a 0 sky130_fd_pr__res_high_po w=1 l=1\n.ends lna_macro\n", "no MOS"),
    (".subckt lna_macro a b\nXp a pair\n.ends lna_macro\n.subckt pair a b\n.ends pair\n", "ports"),
])
def test_garbled_netlists_fail(netlist, message):
    with pytest.raises(stress.NetlistError, match=message):
        stress.mos_devices(stress.read_subcircuits([netlist]))


def test_committed_include_is_up_to_date():
    assert stress.main(["--check"]) == 0
