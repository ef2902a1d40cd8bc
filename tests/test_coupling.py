"""Coupling capacitance read from extracted netlists."""

import pytest

from keastep.coupling import coupling, spice_number

NETLIST = """* extracted
.subckt keastep_ota inp inn out vtail vcasn vcasp vdda vss
X0 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=1
C0 inn out 0.12f
C1 out inn 0.30fF
C2 inn vss 2.5f
C3 out d2
+ 1.5e-16
.ends
.subckt other inn out
C0 inn out 9f
.ends
"""


@pytest.mark.parametrize("text, value", [("0.12f", 0.12e-15), ("1.5e-16", 1.5e-16), ("2p", 2e-12), ("0.3fF", 0.3e-15), ("3meg", 3e6)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second", [("inn", "out"), ("out", "inn")])
def test_coupling_sums_both_orders(first, second):
    assert coupling(NETLIST, first, second, "keastep_ota") == pytest.approx(0.42e-15, rel=1e-6, abs=0)


def test_coupling_keeps_to_its_cell():
    assert coupling(NETLIST, "inn", "out", "other") == pytest.approx(9e-15, rel=1e-6, abs=0)
    assert coupling(NETLIST, "inn", "out") == pytest.approx(9.42e-15, rel=1e-6, abs=0)


def test_coupling_reads_continued_line():
    assert coupling(NETLIST, "d2", "out", "keastep_ota") == pytest.approx(1.5e-16, rel=1e-6, abs=0)


@pytest.mark.parametrize("broken", [NETLIST.replace("0.12f", "small"), NETLIST.replace("C2 inn vss 2.5f", "C2 inn vss")])
def test_coupling_refuses_garbled_line(broken):
    with pytest.raises(ValueError):
        coupling(broken, "inn", "out", "keastep_ota")


def test_coupling_refuses_missing_cell():
    with pytest.raises(ValueError):
        coupling(NETLIST, "inn", "out", "keastep_bias")
