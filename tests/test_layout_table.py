# ==============================================================================
# test_layout_table.py : slice drawing takes its sizes from the netlist
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("habix_slice_layout", ROOT / "layout" / "habix_slice.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

CHILD = """* child
.subckt child vdd vss a y
xm1 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4
+ l=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
xm2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends child
"""

TOP = """* top
.include child.spice
.subckt top vdd vss a y
xinner vdd vss a mid child
xm3 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends top
"""


def write(folder, child=CHILD):
    (folder / "child.spice").write_text(child)
    (folder / "top.spice").write_text(TOP)
    return str(folder / "top.spice")


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def test_flat_names_and_sizes(tmp_path):
    devices = layout.netlist_devices(write(tmp_path), "top")
    assert devices == {
        "xinner.xm1": ("nfet_01v8_lvt", 2.4, 1.0),
        "xinner.xm2": ("pfet_01v8", 0.84, 0.15),
        "xm3":        ("nfet_01v8", 0.65, 0.15),
    }


def test_multiplier_refused(tmp_path):
    path = write(tmp_path, CHILD.replace("l=0.15", "l=0.15 m=2"))
    with pytest.raises(SystemExit):
        layout.netlist_devices(path, "top")


def test_other_element_refused(tmp_path):
    path = write(tmp_path, CHILD.replace(".ends", "cwire y vss 1f\n.ends"))
    with pytest.raises(SystemExit, match="cwire"):
        layout.netlist_devices(path, "top")


def test_missing_length_refused(tmp_path):
    path = write(tmp_path, CHILD.replace("+ l=1 ", "+ "))
    with pytest.raises(SystemExit):
        layout.netlist_devices(path, "top")


# ------------------------------------------------------------------------------
# Table against netlist
# ------------------------------------------------------------------------------

TABLE = {
    "xinner.xm1": ("y",   "a",   "vss", "an", (-1, 1)),
    "xinner.xm2": ("y",   "a",   "vdd", "ap", (1,)),
    "xm3":        ("y",   "mid", "vss", "bn", (2,)),
}


def test_table_matches(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "DEVICES", TABLE)
    layout.check_table(layout.netlist_devices(write(tmp_path), "top"))


@pytest.mark.parametrize("drop", ["table", "netlist"])
def test_missing_device_fails(tmp_path, monkeypatch, drop):
    table = dict(TABLE)
    devices = layout.netlist_devices(write(tmp_path), "top")
    if drop == "table":
        del table["xm3"]
    else:
        del devices["xm3"]
    monkeypatch.setattr(layout, "DEVICES", table)
    with pytest.raises(SystemExit, match="xm3"):
        layout.check_table(devices)


def test_wrong_row_fails(tmp_path, monkeypatch):
    table = dict(TABLE, xm3=("y", "mid", "vdd", "bp", (2,)))
    monkeypatch.setattr(layout, "DEVICES", table)
    with pytest.raises(SystemExit, match="xm3"):
        layout.check_table(layout.netlist_devices(write(tmp_path), "top"))


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def test_split_keeps_width():
    assert layout.split(2.4, (-2, 2)) == (1, 1.2)
    count, finger = layout.split(4.8, (-2, 2))
    assert count == 2 and finger == pytest.approx(1.2)
    count, finger = layout.split(2.5, (-4,))
    assert count == 2 and finger == pytest.approx(1.25)


def test_places_mirror():
    row = [
        ("a", "n", slot, index, "nfet_01v8", 1.0, length, "d", "g", "s")
        for slot, index, length in [(-1, 0, 1.0), (-1, 1, 1.0), (1, 0, 1.0), (1, 1, 1.0), (-2, 0, 0.15), (3, 0, 0.15)]
    ]
    where = layout.places(row)
    assert where[-1, 0] == -where[1, 0] and where[-1, 1] == -where[1, 1]
    assert 0 < where[1, 0] < where[1, 1] < -where[-2, 0] < where[3, 0]


def test_places_axis_and_clear():
    row = [
        ("a", "n", slot, 0, "nfet_01v8", 1.0, 0.15, "d", "g", "s")
        for slot in (0, -1, 1)
    ]
    where = layout.places(row)
    assert where[0, 0] == 0 and where[1, 0] == pytest.approx(2.1) and where[-1, 0] == -where[1, 0]
    cleared = layout.places(row[1:], clear=1.0)
    assert cleared[1, 0] == pytest.approx(2.05) and cleared[-1, 0] == -cleared[1, 0]
