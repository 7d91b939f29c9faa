# ==============================================================================
# test_pair_coupling.py : coupling table of the differential nets
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("pair_coupling", ROOT / "bench" / "design" / "pair_coupling.py")
coupling = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(coupling)

NETLIST = """* extracted
.subckt cell vdd vss a b ck
X0 a ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a ck 2e-16
Cw1 ck b 1e-16
Cw2 a b 5e-16
Cw3 a vss 1.5f
Cw4 b vss 1.2e-15
.ends cell
"""

PAIRS = [("a", "b")]


def rows(text, pairs=PAIRS):
    return {third: (one, two) for _, _, third, one, two in coupling.table(coupling.capacitors(text.splitlines()), pairs)}


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_answer():
    found = rows(NETLIST)
    assert found["ck"] == (pytest.approx(0.2), pytest.approx(0.1))
    assert found["partner"] == (pytest.approx(0.5), pytest.approx(0.5))
    assert found["vss"] == (pytest.approx(1.5), pytest.approx(1.2))
    assert found["total"] == (pytest.approx(2.2), pytest.approx(1.8))


def test_sides_follow_pair_order():
    found = rows(NETLIST, [("b", "a")])
    assert found["ck"] == (pytest.approx(0.1), pytest.approx(0.2))
    assert found["total"] == (pytest.approx(1.8), pytest.approx(2.2))


def test_other_pair_compared_as_mirror():
    text = NETLIST.replace(".ends", "Cw5 a c 3e-16\nCw6 b d 4e-16\nCw7 a d 1e-16\n.ends")
    found = rows(text, [("a", "b"), ("c", "d")])
    assert found["c|d"] == (pytest.approx(0.3), pytest.approx(0.4))
    assert found["d|c"] == (pytest.approx(0.1), pytest.approx(0.0))


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_garbled_value_fails():
    with pytest.raises(ValueError, match="capacitance"):
        coupling.capacitors(NETLIST.replace("2e-16", "2x-16").splitlines())


def test_short_line_fails():
    with pytest.raises(ValueError, match="line"):
        coupling.capacitors(NETLIST.replace("Cw1 ck b 1e-16", "Cw1 ck b").splitlines())


def test_no_capacitor_fails():
    with pytest.raises(ValueError, match="no capacitor"):
        coupling.capacitors([line for line in NETLIST.splitlines() if not line.startswith("Cw")])
