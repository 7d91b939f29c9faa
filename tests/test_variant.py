# ==============================================================================
# test_variant.py : comparator netlist edits for design copies
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "design"))

import variant  # noqa: E402

PATHS = ["xm29", "xm30", "xm31", "xm32"]

NETLIST = """\
* test netlist
xm29  ln   rn1  jn   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.subckt habix_comparator vdd vss inp inn ck ckb outp outn
XM1   fp   inp  tn   vss  sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm29  ln   rn1  jn   vss  sky130_fd_pr__nfet_01v8
+ w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm30  jn   fp1  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends habix_comparator
"""


def test_width_and_junctions():
    # drawn as w=1: ad=0.29 and pd=2.58, as xm24 of the comparator
    text = variant.edit(NETLIST, widths={"xm30": 1.0})
    assert ("xm30  jn   fp1  vss  vss  sky130_fd_pr__nfet_01v8 "
            "w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58") in text.splitlines()


def test_width_on_continuation_line():
    lines = variant.edit(NETLIST, widths={"xm29": 2.4}).splitlines()
    assert lines[5] == "+ w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38"

    # the same name outside the subcircuit is left as it was
    assert lines[1] == NETLIST.splitlines()[1]


def test_upper_case_instance():
    lines = variant.edit(NETLIST, widths={"xm1": 1.0}).splitlines()
    assert "w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" in lines[3]


def test_remove_with_continuation():
    lines = variant.edit(NETLIST, remove=["xm29"]).splitlines()
    assert len(lines) == len(NETLIST.splitlines()) - 2
    assert not any(line.startswith("+") for line in lines)
    assert lines[1].startswith("xm29")


def test_wire_loads_before_ends():
    lines = variant.edit(NETLIST, loads={"fp": 1.25, "jn": 0.5}).splitlines()
    ends = lines.index(".ends habix_comparator")
    assert lines[ends - 2].split() == ["cwire_fp", "fp", "vss", "1.25f"]
    assert lines[ends - 1].split() == ["cwire_jn", "jn", "vss", "0.5f"]
    assert lines[:ends - 2] == NETLIST.splitlines()[:ends - 2]


def test_wire_load_on_a_port():
    lines = variant.edit(NETLIST, loads={"ck": 8.0}).splitlines()
    assert "cwire_ck" in lines[-2]


def test_capacitor_removed_from_another_cell():
    text = ".subckt habix_bias vdd vss bias\nxm1 bias bias vss vss nfet w=4 l=2\nxc1 bias vss cap w=20 l=20\n.ends\n"
    lines = variant.edit(text, remove=["xc1"], cell="habix_bias").splitlines()
    assert lines == text.splitlines()[:2] + [".ends"]
    with pytest.raises(variant.VariantError, match="no subcircuit habix_bias"):
        variant.edit(NETLIST, remove=["xc1"], cell="habix_bias")


# ------------------------------------------------------------------------------
# The comparator as it stands
# ------------------------------------------------------------------------------

def comparator():
    return (variant.ROOT / variant.netlist("habix_comparator")).read_text()


def drawn_widths(text):
    widths = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() in PATHS:
            widths[words[0].lower()] = float(next(word for word in words if word.startswith("w="))[2:])
    return widths


def test_drawn_width_gives_product_back():
    # Only the junction figures may change, by their rounding
    text = comparator()
    widths = drawn_widths(text)
    assert sorted(widths) == PATHS
    edited = variant.edit(text, widths=widths).splitlines()
    for before, after in zip(text.splitlines(), edited):
        if before.split()[:1] and before.split()[0].lower() in PATHS:
            assert before.split()[:7] == after.split()[:7]
        else:
            assert before == after
    assert len(edited) == len(text.splitlines())


def test_paths_removed_from_comparator():
    text = comparator()
    lines = variant.edit(text, remove=PATHS).splitlines()
    assert len(lines) == len(text.splitlines()) - 4
    assert not any(line.split()[:1] in (["xm29"], ["xm30"], ["xm31"], ["xm32"]) for line in lines)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_instance():
    with pytest.raises(variant.VariantError, match="xm31 not found"):
        variant.edit(NETLIST, widths={"xm29": 1.0, "xm31": 1.0})


def test_instance_outside_subcircuit_only():
    text = NETLIST.replace("xm30  jn", "xm40  jn")
    with pytest.raises(variant.VariantError, match="xm30 not found"):
        variant.edit(text, remove=["xm30"])


@pytest.mark.parametrize("width", [0.3, 0.0, -1.0, float("nan")])
def test_width_below_least(width):
    with pytest.raises(variant.VariantError, match="least width"):
        variant.edit(NETLIST, widths={"xm29": width})


def test_removed_and_resized():
    with pytest.raises(variant.VariantError, match="both removed and resized"):
        variant.edit(NETLIST, remove=["xm29"], widths={"xm29": 1.0})


def test_copy_outside_build(tmp_path):
    with pytest.raises(variant.VariantError, match="under build/"):
        variant.make_copy(tmp_path / "copy", widths={name: 1.0 for name in PATHS})
    assert not (tmp_path / "copy").exists()


def test_load_on_a_missing_net():
    with pytest.raises(variant.VariantError, match="net tq not found"):
        variant.edit(NETLIST, loads={"fp": 1.0, "tq": 1.0})


@pytest.mark.parametrize("farads", [0.0, -1.0, float("nan")])
def test_load_not_positive(farads):
    with pytest.raises(variant.VariantError, match="no positive load"):
        variant.edit(NETLIST, loads={"fp": farads})


def test_width_without_instances(capsys):
    with pytest.raises(SystemExit) as stop:
        variant.main(["build/scratch", "--width", "1.0"])
    assert stop.value.code == 2
