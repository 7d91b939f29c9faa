# ==============================================================================
# test_injection.py : decision figures of the injection path sweep
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "design"))

import figures  # noqa: E402
import injection  # noqa: E402

FAILED_TOUT1 = ("Error: measure  tout1  when(WHEN) : out of interval\n"
                " meas tran tout1 when v(out1)=0.9 cross=last failed!\n")


def decision_log(rise, fall, fail_rise="", fail_fall=""):
    """Decision run log; rise and fall map a tap to its delay (ns)."""
    lines = ["tck                 =  1.127983e-08", fail_rise]
    lines += [f"delay_tap{tap}_rise_ns = {value}" for tap, value in rise.items()]
    lines += ["tck                 =  1.127983e-08", fail_fall]
    lines += [f"delay_tap{tap}_fall_ns = {value}" for tap, value in fall.items()]
    return "\n".join(lines) + "\n"


def make_run(folder, text):
    path = folder / "spec" / "decision" / "ss_cold" / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return figures.Run(str(folder))


# ------------------------------------------------------------------------------
# Delay of a tap
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(1.31, 1.62), (1.62, 1.31)],
                         ids=["fall_worse", "rise_worse"])
def test_worst_edge(tmp_path, rise, fall):
    run = make_run(tmp_path, decision_log({1: rise, 7: 0.9}, {1: fall, 7: 0.8}))
    assert injection.delay(run, "1") == 1.62
    assert injection.delay(run, "1", ["rise"]) == rise
    assert injection.delay(run, "7") == 0.9


def test_failed_crossing_marks_its_own_edge(tmp_path):
    # the falling search leaves tout1's rising value in place, a stale delay
    run = make_run(tmp_path, decision_log({1: 1.3, 7: 0.9}, {1: 1.3, 7: 0.8},
                                          fail_fall=FAILED_TOUT1))
    assert injection.delay(run, "1", ["rise"]) == 1.3
    assert injection.delay(run, "1", ["fall"]) == "no flip"
    assert injection.delay(run, "1") == "no flip"
    assert injection.delay(run, "7") == 0.9


def test_failed_rising_crossing(tmp_path):
    run = make_run(tmp_path, decision_log({1: 1.3}, {1: 1.2}, fail_rise=FAILED_TOUT1))
    assert injection.delay(run, "1", ["rise"]) == "no flip"
    assert injection.delay(run, "1", ["fall"]) == 1.2


def test_crossing_before_the_clock(tmp_path):
    run = make_run(tmp_path, decision_log({1: -3.9}, {1: 1.2}))
    assert injection.delay(run, "1") == "no flip"


def test_missing_delay(tmp_path):
    run = make_run(tmp_path, decision_log({7: 0.9}, {7: 0.8}))
    assert injection.delay(run, "1") == "no figure"


# ------------------------------------------------------------------------------
# Best width
# ------------------------------------------------------------------------------

def sweep_runs(tmp_path, delays):
    runs = []
    for width, (tap1, tap7) in delays.items():
        runs.append((width, make_run(tmp_path / injection.width_name(width),
                                     decision_log({1: tap1, 7: tap7}, {1: tap1, 7: tap7}))))
    return runs


@pytest.mark.parametrize("order", [1, -1], ids=["narrow_first", "wide_first"])
def test_best_width_by_worse_tap(tmp_path, order):
    # 0.5 has the fastest tap 1 but the slowest tap 7
    delays = {0.5: (1.20, 1.70), 1.0: (1.40, 1.45), 2.0: (1.60, 1.30)}
    runs = sweep_runs(tmp_path, delays)[::order]
    assert injection.best_width(runs) == 1.0


def test_width_without_flip_is_passed_over(tmp_path):
    runs = sweep_runs(tmp_path, {0.5: (-1.0, 0.9), 1.0: (1.6, 1.5)})
    assert injection.best_width(runs) == 1.0


def test_tie_goes_to_narrower(tmp_path):
    runs = sweep_runs(tmp_path, {1.5: (1.4, 1.2), 0.7: (1.4, 1.3)})
    assert injection.best_width(runs) == 0.7


def test_no_width_decides(tmp_path):
    runs = sweep_runs(tmp_path, {0.5: (-1.0, 0.9), 1.0: (1.6, -0.2)})
    with pytest.raises(ValueError, match="no width decided"):
        injection.best_width(runs)


def test_width_names():
    assert injection.width_name(0.5) == "width_0p5"
    assert injection.width_name(1.0) == "width_1"
    assert injection.width_name(0.42) == "width_0p42"


# ------------------------------------------------------------------------------
# Bad arguments
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("argv", [
    ["sweep", "--widths", "0.5", "0.5"],
    ["sweep", "--widths", "-1"],
    ["sweep", "--widths", "wide"],
    ["-j", "3", "compare"],
], ids=["repeated", "negative", "not_a_number", "three_jobs"])
def test_bad_arguments_fail(argv):
    with pytest.raises(SystemExit) as stop:
        injection.main(argv)
    assert stop.value.code == 2
