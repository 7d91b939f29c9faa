# ==============================================================================
# test_breakdown.py : offset breakdown parsing and arithmetic
# ==============================================================================

import math

import pytest

from habix import breakdown
from habix.breakdown import BreakdownError

COMPARATOR = """\
* two devices, one on a continuation line
.subckt habix_comparator vdd vss inp inn ck ckb outp outn
xm1   fp   inp  tn   vss  sky130_fd_pr__nfet_01v8_lvt w=2.4  l=1
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
xm40  ck   inp  ck   vss  sky130_fd_pr__nfet_01v8_lvt w=1.6  l=1    ad=0.464 as=0.464 pd=3.78 ps=3.78
xm13  tp   ckb  vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
.ends habix_comparator
"""

PREAMP = """\
.subckt habix_preamp vdd vss inp inn bias outp outn
xm1    outn   inp    tail   vss   sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58
xm4    outn   outn   vdd    vdd   sky130_fd_pr__pfet_01v8_lvt  w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
.ends habix_preamp
"""

SLICE = """\
.subckt habix_slice vdd vss inp inn bias ck ckb out
xpre  vdd vss inp inn bias ap an habix_preamp
xcomp vdd vss ap an ck ckb outp outn habix_comparator
xlatch vdd vss outp outn q habix_srlatch
.ends habix_slice
"""

HEADER = "device,model,w,l,gate_offset_v,trip_tap1_mv,trip_tap4_mv,trip_tap7_mv\n"


def write_trials(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_devices_joins_continuation_lines():
    found = breakdown.devices(COMPARATOR)
    assert [device.name for device in found] == ["xm1", "xm40", "xm13"]
    assert found[0].gate == "inp" and found[0].w == 2.4 and found[0].l == 1


def test_input_devices_leave_out_compensation():
    names = [device.name for device in breakdown.input_devices(breakdown.devices(COMPARATOR))]
    assert names == ["xm1"]


def test_sigma_from_kit_coefficient():
    xm1, _, xm13 = breakdown.devices(COMPARATOR)
    assert xm1.sigma_mv() == pytest.approx(5.456 / math.sqrt(2.4), rel=1e-9)
    assert xm13.sigma_mv() == pytest.approx(5.856 / math.sqrt(0.6), rel=1e-9)


def test_unknown_model_fails():
    text = COMPARATOR.replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_g5v0d10v5 ")
    with pytest.raises(BreakdownError, match="no mismatch coefficient"):
        breakdown.devices(text)[2].sigma_mv()


def test_trial_copy_offsets_one_gate():
    copy = breakdown.trial_block(COMPARATOR, "habix_comparator", "xm13", 0.005)
    lines = copy.splitlines()
    assert lines[0].startswith(".subckt habix_comparator_trial ")
    assert "xm13 tp trial_gate vdd vdd" in copy
    assert "vtrial trial_gate ckb dc 0.005" in copy
    assert "xm1 " in copy and "fp   inp  tn" in copy


def test_trial_copy_of_missing_device_fails():
    with pytest.raises(BreakdownError, match="no device xm99"):
        breakdown.trial_block(COMPARATOR, "habix_comparator", "xm99", 0.005)


def test_trial_copy_of_preamp_offsets_diode_gate_only():
    copy = breakdown.trial_block(PREAMP, "habix_preamp", "xm4", -0.005)
    assert copy.startswith(".subckt habix_preamp_trial ")
    assert "xm4 outn trial_gate vdd vdd" in copy
    assert "vtrial trial_gate outn dc -0.005" in copy


def test_trial_slice_renames_both_blocks():
    copy = breakdown.trial_slice(SLICE)
    assert "habix_preamp_trial" in copy and "habix_comparator_trial" in copy
    assert copy.splitlines()[0].startswith(".subckt habix_slice_trial ")


def test_trial_slice_without_preamp_fails():
    text = SLICE.replace("xpre  vdd vss inp inn bias ap an habix_preamp\n", "")
    with pytest.raises(BreakdownError, match="0 instances of habix_preamp"):
        breakdown.trial_slice(text)


def test_split_name():
    assert breakdown.split_name("xpre.xm4") == ("habix_preamp", "xm4")
    assert breakdown.split_name("xcomp.xm11") == ("habix_comparator", "xm11")
    for name in ("xm4", "xlatch.xm1", "xpre."):
        with pytest.raises(BreakdownError, match="is not a device"):
            breakdown.split_name(name)


def test_missing_subckt_fails():
    with pytest.raises(BreakdownError, match="no complete"):
        breakdown.devices(COMPARATOR.replace(".ends habix_comparator\n", ""))


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def test_read_trips():
    log = "noise\noffset_tap1_mv = -2.5\noffset_tap4_mv = 0.25\noffset_tap7_mv = 1\n"
    assert breakdown.read_trips(log) == {1: -2.5, 4: 0.25, 7: 1.0}


@pytest.mark.parametrize("log, message", [
    ("offset_tap1_mv = 1\noffset_tap4_mv = 2\n", "offset_tap7_mv printed 0 times"),
    ("offset_tap1_mv = 1\noffset_tap4_mv = 2\noffset_tap7_mv = 1.2.3\n", "not a number"),
    ("offset_tap1_mv = 1\noffset_tap4_mv = nan\noffset_tap7_mv = 3\n", "not finite"),
])
def test_read_trips_rejects_bad_logs(log, message):
    with pytest.raises(BreakdownError, match=message):
        breakdown.read_trips(log)


def test_sensitivity_sign_and_scale():
    # input +5 mV on the positive input's gate moves the trip 4 mV down
    assert breakdown.sensitivity(1.0, -3.0, 0.005) == pytest.approx(-0.8)
    assert breakdown.sensitivity(1.0, 5.0, -0.005) == pytest.approx(-0.8)


def test_shares_and_root_sum_square(tmp_path):
    path = write_trials(tmp_path / "trials.csv", [
        "none,,0,0,0,1.0,0.0,-1.0",
        # xm1 sigma 5.456 / sqrt(2.4 x 1) = 3.5219 mV, sensitivity -0.8 at tap 1
        "xcomp.xm1,sky130_fd_pr__nfet_01v8_lvt,2.4,1,0.005,-3.0,-5.0,-6.0",
        # xm13 sigma 5.856 / sqrt(0.6) = 7.5600 mV, sensitivity +0.1 at tap 1
        "xpre.xm13,sky130_fd_pr__pfet_01v8,4,0.15,0.005,1.5,0.0,-1.0",
        "xcomp.xm1,sky130_fd_pr__nfet_01v8_lvt,2.4,1,-0.005,5.0,5.0,4.0",
    ])
    table = breakdown.shares(breakdown.read_rows(path))
    tap1 = {name: (gain, share) for name, gain, _, share in table[1]}
    assert tap1["xcomp.xm1"][0] == pytest.approx(-0.8)
    assert tap1["xcomp.xm1"][1] == pytest.approx(0.8 * 3.52190, rel=1e-4)
    assert tap1["xpre.xm13"][1] == pytest.approx(0.1 * 7.55998, rel=1e-4)
    assert [entry[0] for entry in table[1]] == ["xcomp.xm1", "xpre.xm13"]
    assert breakdown.root_sum_square([3, 4]) == pytest.approx(5)
    lines, figures = breakdown.report(breakdown.read_rows(path), {1: 4.0})
    assert figures["rss_tap1_mv"] == pytest.approx(math.hypot(2.81752, 0.75600), rel=1e-4)
    assert any("30 samples: 4.000 mV" in line for line in lines)


def test_trials_without_base_fail(tmp_path):
    path = write_trials(tmp_path / "trials.csv", [
        "xm1,sky130_fd_pr__nfet_01v8_lvt,2.4,1,0.005,-3.0,-5.0,-6.0",
    ])
    with pytest.raises(BreakdownError, match="0 runs without a gate offset"):
        breakdown.shares(breakdown.read_rows(path))


def test_garbled_trials_fail(tmp_path):
    path = write_trials(tmp_path / "trials.csv", ["none,,0,0,0,1.0,zero,-1.0"])
    with pytest.raises(BreakdownError, match="not a number"):
        breakdown.read_rows(path)
    path.write_text("device,trip\nnone,1\n")
    with pytest.raises(BreakdownError, match="columns"):
        breakdown.read_rows(path)
    with pytest.raises(BreakdownError, match="no such file"):
        breakdown.read_rows(tmp_path / "missing.csv")


def test_report_command_fails_on_missing_file(tmp_path, capsys):
    assert breakdown.main(["report", str(tmp_path / "missing.csv")]) == 2
    assert capsys.readouterr().out.startswith("error:")


def test_shares_sort_in_either_order(tmp_path):
    rows = [
        "none,,0,0,0,0.0,0.0,0.0",
        "xm13,sky130_fd_pr__pfet_01v8,4,0.15,0.005,0.5,0.0,0.0",
        "xm1,sky130_fd_pr__nfet_01v8_lvt,2.4,1,0.005,-4.0,0.0,0.0",
    ]
    for order in (rows, [rows[0], rows[2], rows[1]]):
        table = breakdown.shares(breakdown.read_rows(write_trials(tmp_path / "trials.csv", order)))
        assert [entry[0] for entry in table[1]] == ["xm1", "xm13"]


# ------------------------------------------------------------------------------
# Sampled figures
# ------------------------------------------------------------------------------

VALUES = """\
row,where,value,unit,netlist
offset_tap1,"tt temp=27.0, sigma of 30 samples",10.5,mV,schematic
offset_tap4,"tt temp=-40.0, sigma of 30 samples",9.0,mV,schematic
offset_tap4,"tt temp=27.0, sigma of 30 samples",6.5,mV,schematic
power,tt,0.9,mW,schematic
"""


def test_read_sampled_takes_27_c(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert breakdown.read_sampled(path) == {1: 10.5, 4: 6.5}


def test_read_sampled_rejects_missing_or_garbled(tmp_path):
    with pytest.raises(BreakdownError, match="no such file"):
        breakdown.read_sampled(tmp_path / "missing.csv")
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("10.5", "ten"))
    with pytest.raises(BreakdownError, match="not a number"):
        breakdown.read_sampled(path)
