# ==============================================================================
# test_flow_report.py : encoder violations and slack from routed reports
# ==============================================================================

import json
import pathlib

import pytest

from habix import flow_report

CASES     = pathlib.Path(__file__).parent / "cases"
ENDPOINTS = ("code[0]$_DFF_PN0_/D", "code[1]$_DFF_PN0_/D", "code[0]")


def write_route(path, drc=0, **extra):
    metrics = {"detailedroute__route__net": 40, flow_report.DRC_METRIC: drc, **extra}
    path.write_text(json.dumps(metrics))
    return path


def write_corner(path, corner, setup, hold, antenna=0, buffers=0, extra=()):
    lines = [f"corner         {corner}"]
    lines += [f"setup          {name:24s} {slack:.4f}" for name, slack in zip(ENDPOINTS, setup)]
    lines += [f"hold           {name:24s} {slack:.4f}" for name, slack in zip(ENDPOINTS, hold)]
    lines += [f"antenna_nets   {antenna}", f"therm_buffers  {buffers}", *extra]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, route, slow, fast, endpoints=3):
    argv = ["--route", str(route), "--slow", str(slow), "--fast", str(fast),
            "--endpoints", str(endpoints), "--period", "5"]
    status = flow_report.main(argv)
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines) if status == 0 else {}
    return status, lines, figures


def assert_failed(result, message):
    status, lines, _ = result
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("error:")
    assert message in lines[0]


@pytest.fixture
def reports(tmp_path):
    route = write_route(tmp_path / "route.json")
    slow = write_corner(tmp_path / "slow.rpt", "slow", (0.9, 0.3, 2.0), (0.5, 0.2, 1.5))
    fast = write_corner(tmp_path / "fast.rpt", "fast", (2.5, 2.6, 3.5), (0.25, 0.15, 1.1))
    return route, slow, fast


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_routed_run(capsys):
    # slow and fast reports of one routed run of the encoder
    status, _, figures = run(capsys, CASES / "flow_route.json", CASES / "flow_routed_slow.rpt",
                             CASES / "flow_routed_fast.rpt", endpoints=6)
    assert status == 0
    assert figures == {"violations": "0",
                       "setup_slack_slow_ns": "0.6376", "hold_slack_slow_ns": "0.4124",
                       "setup_slack_fast_ns": "2.6157", "hold_slack_fast_ns": "0.2065"}


def test_worst_endpoint_each_check(capsys, reports):
    status, _, figures = run(capsys, *reports)
    assert status == 0
    assert float(figures["setup_slack_slow_ns"]) == pytest.approx(0.3)
    assert float(figures["hold_slack_slow_ns"]) == pytest.approx(0.2)
    assert float(figures["setup_slack_fast_ns"]) == pytest.approx(2.5)
    assert float(figures["hold_slack_fast_ns"]) == pytest.approx(0.15)


def test_negative_slack_kept_with_its_sign(capsys, tmp_path, reports):
    route, _, fast = reports
    slow = write_corner(tmp_path / "late.rpt", "slow", (0.4, -0.25, 1.0), (0.5, 0.6, 0.7))
    status, _, figures = run(capsys, route, slow, fast)
    assert status == 0
    assert float(figures["setup_slack_slow_ns"]) == pytest.approx(-0.25)


@pytest.mark.parametrize("order", [(0.1, 0.7), (0.7, 0.1)])
def test_worst_in_both_orders(capsys, tmp_path, reports, order):
    route, _, fast = reports
    slow = write_corner(tmp_path / "order.rpt", "slow", (order[0], order[1], 2.0), (0.5, 0.5, 0.5))
    status, _, figures = run(capsys, route, slow, fast)
    assert status == 0
    assert float(figures["setup_slack_slow_ns"]) == pytest.approx(0.1)


@pytest.mark.parametrize("antenna", [(2, 0), (0, 2)])
def test_violations_add_drc_and_worst_antenna(capsys, tmp_path, antenna):
    route = write_route(tmp_path / "route.json", drc=3)
    slow = write_corner(tmp_path / "slow.rpt", "slow", (1, 1, 1), (1, 1, 1), antenna=antenna[0])
    fast = write_corner(tmp_path / "fast.rpt", "fast", (1, 1, 1), (1, 1, 1), antenna=antenna[1])
    status, _, figures = run(capsys, route, slow, fast)
    assert status == 0
    assert figures["violations"] == "5"


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_route(capsys, tmp_path, reports):
    _, slow, fast = reports
    assert_failed(run(capsys, tmp_path / "none.json", slow, fast), "No such file")


def test_route_without_drc_count(capsys, tmp_path, reports):
    _, slow, fast = reports
    route = tmp_path / "bare.json"
    route.write_text(json.dumps({"detailedroute__route__net": 40}))
    assert_failed(run(capsys, route, slow, fast), "no detailedroute__route__drc_errors")


def test_route_not_json(capsys, tmp_path, reports):
    _, slow, fast = reports
    route = tmp_path / "cut.json"
    route.write_text('{"detailedroute__route__drc_errors": ')
    assert_failed(run(capsys, route, slow, fast), "not JSON")


def test_missing_corner_report(capsys, tmp_path, reports):
    route, slow, _ = reports
    assert_failed(run(capsys, route, slow, tmp_path / "none.rpt"), "No such file")


def test_corners_swapped(capsys, reports):
    route, slow, fast = reports
    assert_failed(run(capsys, route, fast, slow), "not 'slow'")


def test_unknown_line(capsys, tmp_path, reports):
    route, _, fast = reports
    slow = write_corner(tmp_path / "odd.rpt", "slow", (1, 1, 1), (1, 1, 1), extra=["Error: STA-1234"])
    assert_failed(run(capsys, route, slow, fast), "unknown line")


def test_garbled_slack(capsys, tmp_path, reports):
    route, _, fast = reports
    slow = write_corner(tmp_path / "garbled.rpt", "slow", (1, 1), (1, 1, 1),
                        extra=["setup          code[1]                  0.6x"])
    assert_failed(run(capsys, route, slow, fast), "not a number")


def test_untimed_path(capsys, tmp_path, reports):
    route, _, fast = reports
    slow = write_corner(tmp_path / "untimed.rpt", "slow", (1, 1), (1, 1, 1),
                        extra=["setup          code[0]                  INF"])
    assert_failed(run(capsys, route, slow, fast), "not timed")


def test_endpoint_missing(capsys, reports):
    assert_failed(run(capsys, *reports, endpoints=4), "3 setup endpoints timed, 4 expected")


def test_missing_count(capsys, tmp_path, reports):
    route, slow, fast = reports
    text = slow.read_text().replace("antenna_nets   0\n", "")
    slow.write_text(text)
    assert_failed(run(capsys, route, slow, fast), "no antenna_nets")


def test_buffer_on_therm(capsys, tmp_path, reports):
    route, _, fast = reports
    slow = write_corner(tmp_path / "buffered.rpt", "slow", (1, 1, 1), (1, 1, 1), buffers=1)
    assert_failed(run(capsys, route, slow, fast), "buffer pins on THERM")
