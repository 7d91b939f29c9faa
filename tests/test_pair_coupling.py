# ==============================================================================
# test_pair_coupling.py : wiring budget and pair coupling of a netlist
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


# ------------------------------------------------------------------------------
# Budget of the switching nets
# ------------------------------------------------------------------------------

SLICE = """* habix_slice, extracted by Magic
.subckt habix_slice vdd vss inp inn bias ck ckb out
C0 ck vss 3f
C1 ck ckb 1e-15
C2 ckb vdd 2f
C3 ap an 0.5f
C4 ap vss 2.0f
C5 an vss 2.2f
C6 q ck 2.5e-16
C7 inp q 0.5f
.ends habix_slice
"""


def test_budget_known_answer():
    found = coupling.capacitors(SLICE.splitlines())
    total = coupling.totals(found)
    assert total["ck"] == pytest.approx(4.25)
    assert total["ckb"] == pytest.approx(3.0)
    assert total["q"] == pytest.approx(0.75)
    assert total["vss"] == pytest.approx(7.2)

    figures = coupling.budget(found)
    assert figures["all_wiring"] == pytest.approx(11.45)
    assert figures["switching"] == pytest.approx(8.0)
    assert figures["once"] == pytest.approx(6.75)
    assert figures["ap"] == pytest.approx(2.5)
    assert figures["an"] == pytest.approx(2.7)
    assert figures["over"] == []
    assert "an - ap +0.20 fF (+7.7 % of their mean)" in coupling.summary(figures)


def test_static_nets_left_out():
    lines = [f"C{number} {net} vss 20f" for number, net in enumerate(coupling.STATIC) if net != "vss"]
    lines += ["C10 ck vss 1f", "C11 ck bias 0.5f"]
    figures = coupling.budget(coupling.capacitors(lines))
    assert figures["switching"] == pytest.approx(1.5)
    assert figures["once"] == pytest.approx(1.5)
    assert figures["over"] == []
    assert figures["all_wiring"] == pytest.approx(20 * (len(coupling.STATIC) - 1) + 1.5)


@pytest.mark.parametrize("reverse", [False, True])
def test_heavy_nets_in_either_order(reverse):
    lines = ["Ca ck vss 5f", "Cb vss ck 3.5f", "Cc ckb q 4f", "Cd q vdd 4f", "Ce xcomp_lp vss 7.9f"]
    if reverse:
        lines = [" ".join([name, second, first, value])
                 for name, first, second, value in (line.split() for line in reversed(lines))]
    figures = coupling.budget(coupling.capacitors(lines))
    assert figures["over"] == [("ck", pytest.approx(8.5))]
    assert figures["switching"] == pytest.approx(8.5 + 4 + 8 + 7.9)
    assert figures["once"] == pytest.approx(8.5 + 4 + 4 + 7.9)


def test_budget_verdict():
    lines = [f"C{number} xcomp_fp{number} vss 7.5f" for number in range(5)]
    text = coupling.summary(coupling.budget(coupling.capacitors(lines)))
    assert "37.50 fF, over the 35 fF budget" in text
    assert "none" in text


def test_rst_table_sorted():
    lines = coupling.rst_table(coupling.totals(coupling.capacitors(SLICE.splitlines()))).splitlines()
    assert lines[0] == lines[2] == lines[-1]
    assert lines[0].split() == ["=" * len("vss"), "=" * len("Wiring (fF)")]
    names = [line.split()[0] for line in lines[3:-1]]
    assert names == ["vss", "ck", "ckb", "an", "ap", "vdd", "q", "inp"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_prints_table(tmp_path, capsys):
    path = tmp_path / "habix_slice.spice"
    path.write_text(SLICE)
    assert coupling.main([str(path)]) == 0
    output = capsys.readouterr().out
    assert ["ck", "4.25"] in [line.split() for line in output.splitlines()]
    assert "all wiring, each capacitor once" in output


@pytest.mark.parametrize("text, message", [
    (None, "no netlist"),
    (SLICE.replace("3f", "3q"), "line 3: not a capacitance"),
    (SLICE.replace("C1 ck ckb 1e-15", "C1 ck ckb"), "line 4: capacitor not written"),
    (SLICE.replace("C1 ck ckb 1e-15", "C1 ck ckb 1e-15 m=2"), "line 4: capacitor not written"),
    (SLICE.replace("C2 ckb vdd 2f", "C2 ckb vdd 2f\n+ m=2"), "line 6: capacitor continued"),
    ("\n".join(line for line in SLICE.splitlines() if not line.startswith("C")), "no capacitor"),
])
def test_command_line_refuses_bad_input(tmp_path, capsys, text, message):
    path = tmp_path / "habix_slice.spice"
    if text is not None:
        path.write_text(text)
    assert coupling.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""
