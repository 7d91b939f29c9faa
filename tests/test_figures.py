# ==============================================================================
# test_figures.py : run log figures and their RST table
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "design"))

import figures  # noqa: E402


def write_log(folder, bench, corner, text, name="run.log"):
    path = folder / "spec" / bench / corner / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


DECISION = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tck                 =  1.127983e-08
tout1               =  1.210740e-08
trip_tap1_rise_mv = -1.76758
delay_tap1_rise_ns = 0.82757
decision_time_ns = 0.82757
"""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_echo_and_measure_lines(tmp_path):
    write_log(tmp_path / "run", "decision", "tt", DECISION)
    run = figures.Run(str(tmp_path / "run"))
    assert run.figures["decision.decision_time_ns"] == [0.82757]
    assert run.figures["decision.trip_tap1_rise_mv"] == [-1.76758]
    assert run.figures["decision.tck"] == [pytest.approx(1.127983e-08)]
    assert "decision.TEMP" not in run.figures


@pytest.mark.parametrize("values", [(3.0, 5.5), (5.5, 3.0)], ids=["worst_last", "worst_first"])
def test_worst_of_names(tmp_path, values):
    write_log(tmp_path / "run", "kick_sweep", "tt",
              f"kick_a_mv = {values[0]}\nkick_b_mv = {values[1]}\n")
    run = figures.Run(str(tmp_path / "run"))
    assert run.value("kick_sweep.kick_a_mv|kick_sweep.kick_b_mv") == 5.5
    assert run.value("kick_sweep.kick_a_mv") == values[0]


@pytest.mark.parametrize("values", [(-2.0, 1.0), (1.0, -2.0)], ids=["worst_last", "worst_first"])
def test_repeated_figure_gives_its_worst(tmp_path, values):
    write_log(tmp_path / "run", "ramp", "tt", f"code_errors = {values[0]}\ncode_errors = {values[1]}\n")
    assert figures.Run(str(tmp_path / "run")).value("ramp.code_errors") == 1.0


def test_folders_of_a_glob_are_joined(tmp_path):
    write_log(tmp_path / "decision_hot", "decision", "ff_hot", DECISION)
    write_log(tmp_path / "kickback_hot", "kickback", "ff_hot", "kickback_mv = 61.2\n")
    run = figures.Run(str(tmp_path / "*_hot"))
    assert run.value("decision.decision_time_ns") == 0.82757
    assert run.value("kickback.kickback_mv") == 61.2


def test_post_script_log(tmp_path):
    write_log(tmp_path / "run", "kick_sweep", "tt", "Doing analysis at TEMP = 27\n")
    write_log(tmp_path / "run", "kick_sweep", "tt", "kickback_mv = 9.6378\nkick_sweep_055_mv = 9.6378\n",
              name="post.log")
    run = figures.Run(str(tmp_path / "run"))
    assert run.value("kick_sweep.kickback_mv") == 9.6378


def test_post_script_error(tmp_path):
    write_log(tmp_path / "run", "kickback", "tt", "")
    write_log(tmp_path / "run", "kickback", "tt", "error: kick_055.txt: no such file\n", name="post.log")
    run = figures.Run(str(tmp_path / "run"))
    assert run.value("kickback.kickback_mv") == "error"


def test_why_a_figure_is_missing(tmp_path):
    write_log(tmp_path / "run", "decision", "ss_cold",
              "delay_tap1_rise_ns = 1.2\nerror: 2 decisions did not flip one cycle after the history\n")
    write_log(tmp_path / "run", "kickback", "ss_cold", "kick_055_mv = 3\n")
    run = figures.Run(str(tmp_path / "run"))
    assert run.value("decision.decision_time_ns") == "error"
    assert run.errors["decision"] == "2 decisions did not flip one cycle after the history"
    assert run.value("kickback.kickback_mv") == "no figure"
    assert run.value("ramp.code_errors") == "not run"


def test_failed_measure_kept_in_order(tmp_path):
    text = DECISION + (
        "Error: measure  tout1  when(WHEN) : out of interval\n"
        " meas tran tout1 when v(out1)=0.9 cross=last failed!\n"
        "delay_tap1_fall_ns = 0.82757\n")
    write_log(tmp_path / "run", "decision", "tt", text)
    run = figures.Run(str(tmp_path / "run"))
    assert run.failed == {"decision.tout1"}
    assert run.failed_before["decision.delay_tap1_rise_ns"] == frozenset()
    assert run.failed_before["decision.delay_tap1_fall_ns"] == {"decision.tout1"}


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_no_folder(tmp_path):
    with pytest.raises(figures.LogError, match="no run folder"):
        figures.Run(str(tmp_path / "absent_*"))


def test_folder_without_log(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    with pytest.raises(figures.LogError, match="no run log"):
        figures.Run(str(tmp_path / "run"))


@pytest.mark.parametrize("value", ["0.8.2", "nan", "inf", "1.2ns"])
def test_garbled_figure(tmp_path, value):
    write_log(tmp_path / "run", "decision", "tt", f"{DECISION}decision_time_ns = {value}\n")
    with pytest.raises(figures.LogError, match=r"run.log:7: decision_time_ns"):
        figures.Run(str(tmp_path / "run"))


def test_bench_run_twice(tmp_path):
    write_log(tmp_path / "a", "decision", "tt", DECISION)
    write_log(tmp_path / "b", "decision", "ss_cold", DECISION)
    with pytest.raises(figures.LogError, match="more than once"):
        figures.Run(str(tmp_path / "*"))


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_table_layout():
    text = figures.table(["Figure", "tt"], [["decision (ns)", "0.828"], ["kick", "error"]])
    assert text.splitlines() == [
        "=============  =====",
        "Figure         tt",
        "=============  =====",
        "decision (ns)  0.828",
        "kick           error",
        "=============  =====",
    ]


def test_cell_digits():
    assert figures.cell(0.82757, 3) == "0.828"
    assert figures.cell(-1.76758, 2) == "-1.77"
    assert figures.cell("no figure", 3) == "no figure"


def test_report_columns_and_notes(tmp_path, capsys):
    write_log(tmp_path / "tt", "decision", "tt", DECISION)
    write_log(tmp_path / "cold", "decision", "ss_cold", "error: 1 decisions did not flip\n")
    status = figures.main(["--run", f"tt={tmp_path / 'tt'}", "--run", f"cold={tmp_path / 'cold'}",
                           "--figure", "decision (ns)=decision.decision_time_ns"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[3].split() == ["decision", "(ns)", "0.828", "error"]
    assert lines[-1] == "cold, decision: 1 decisions did not flip"


@pytest.mark.parametrize("argv", [
    ["--run", "tt", "--figure", "t=decision.decision_time_ns"],
    ["--run", "tt={folder}", "--figure", "t=decision_time_ns"],
    ["--run", "tt={folder}", "--figure", "=decision.decision_time_ns"],
    ["--run", "tt={folder}/absent", "--figure", "t=decision.decision_time_ns"],
], ids=["run_without_label", "figure_without_bench", "figure_without_label", "absent_folder"])
def test_bad_arguments_fail(tmp_path, capsys, argv):
    write_log(tmp_path / "tt", "decision", "tt", DECISION)
    argv = [entry.format(folder=tmp_path / "tt") for entry in argv]
    assert figures.main(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error:")
