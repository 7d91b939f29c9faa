# ==============================================================================
# test_spicelog.py : named figures from an ngspice log
# ==============================================================================

import pytest

from habix import spicelog, waves

LOG = """
Circuit: * trips.sp : trip points of seven slices at their own ladder taps
tck                 =  1.10239e-08
refn_mv = 553.087
trip1_mv = 618.086
Note: Simulation executed from .control section
"""


def test_figures_by_name():
    figures = spicelog.figures(LOG, ["refn_mv", "trip1_mv"])
    assert figures == {"refn_mv": pytest.approx(553.087), "trip1_mv": pytest.approx(618.086)}


def test_other_lines_are_left_alone():
    assert spicelog.figures(LOG, ["tck"])["tck"] == pytest.approx(1.10239e-08)


def test_missing_figure():
    with pytest.raises(waves.WaveError, match="no trip2_mv"):
        spicelog.figures(LOG, ["trip1_mv", "trip2_mv"])


def test_optional_figure_may_be_absent():
    figures = spicelog.figures(LOG, ["trip1_mv"], optional=["trip2_mv"])
    assert set(figures) == {"trip1_mv"}


def test_figure_printed_twice():
    with pytest.raises(waves.WaveError, match="twice"):
        spicelog.figures(LOG + "trip1_mv = 618.1\n", ["trip1_mv"])


@pytest.mark.parametrize("value", ["$&trip", "nan", "inf", "618.0 mV", ""])
def test_figure_that_is_not_a_number(value):
    with pytest.raises(waves.WaveError):
        spicelog.figures(f"trip1_mv = {value}\n", ["trip1_mv"])


def test_optional_figure_is_still_checked():
    with pytest.raises(waves.WaveError):
        spicelog.figures("trip1_mv = 1\ntrip2_mv = nan\n", ["trip1_mv"], optional=["trip2_mv"])


@pytest.mark.parametrize("line", [
    "Error: no such vector v(out8)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node \"xs1.fp\"",
    "tran simulation(s) aborted",
    "error: 2 decisions did not flip one cycle after the history",
])
def test_failed_run(tmp_path, line):
    path = tmp_path / "run.log"
    path.write_text(LOG + line + "\n")
    with pytest.raises(waves.WaveError):
        spicelog.read_figures(path, ["trip1_mv"])


def test_clean_run(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    assert spicelog.read_figures(path, ["trip1_mv"])["trip1_mv"] == pytest.approx(618.086)


def test_missing_log(tmp_path):
    with pytest.raises(waves.WaveError, match="no such file"):
        spicelog.read_figures(tmp_path / "run.log", ["trip1_mv"])
