# ==============================================================================
# test_curves.py : figures read for the datasheet curves
# ==============================================================================

import importlib.util
import json
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).parents[1] / "doc" / "plots" / "curves.py"
spec = importlib.util.spec_from_file_location("curves", SCRIPT)
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

OVERDRIVES = (100, 1000)


def write_decision(path, delays):
    # delays maps (microvolts, tap, edge) to ns; other lines are ngspice chatter
    lines = ["trip_tap1_rise_mv = 3.0", "tck                 =  1.1e-08"]
    lines += [f"delay_tap{tap}_{edge}_{microvolts}uv_ns = {value}"
              for (microvolts, tap, edge), value in delays.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def delays(value=1.0, **changed):
    table = {(microvolts, tap, edge): value
             for microvolts in OVERDRIVES for tap in (1, 4, 7) for edge in ("rise", "fall")}
    for key, delay in changed.items():
        microvolts, tap, edge = key.split("_")
        table[(int(microvolts), int(tap), edge)] = delay
    return table


# ------------------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow", ["100_1_rise", "100_7_fall"])
def test_worst_delay_each_overdrive(tmp_path, slow):
    log = write_decision(tmp_path / "run.log", delays(1.2, **{slow: 2.4}))
    assert curves.read_decision(log) == [(0.1, pytest.approx(2.4)), (1.0, pytest.approx(1.2))]


def test_no_decision_is_not_a_delay(tmp_path):
    log = write_decision(tmp_path / "run.log", delays(1.2, **{"100_4_rise": -1}))
    points = curves.read_decision(log)
    assert points[0] == (0.1, None)
    assert points[1] == (1.0, pytest.approx(1.2))


def test_missing_delay(tmp_path):
    table = delays()
    del table[(1000, 7, "fall")]
    with pytest.raises(curves.CurveError, match="not six an overdrive"):
        curves.read_decision(write_decision(tmp_path / "run.log", table))


def test_missing_decision_log(tmp_path):
    with pytest.raises(curves.CurveError, match="no decision_sweep output"):
        curves.read_decision(tmp_path / "run.log")


# ------------------------------------------------------------------------------
# Kick
# ------------------------------------------------------------------------------

def test_kick_levels_in_volts(tmp_path):
    log = tmp_path / "post.log"
    lines = [f"kick_sweep_{level:03d}_mv = {level / 10}" for level in range(105, 50, -5)]
    log.write_text("kickback_mv = 10.5\n" + "\n".join(lines) + "\n")
    points = curves.read_kick(log)
    assert points[0] == (0.55, pytest.approx(5.5))
    assert points[-1] == (1.05, pytest.approx(10.5))


def test_kick_level_missing(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("kick_sweep_055_mv = 3.1\nkick_sweep_060_mv = 2.4\n")
    with pytest.raises(curves.CurveError, match="2 kick_sweep figures, 11 expected"):
        curves.read_kick(log)


def test_kick_garbled(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("".join(f"kick_sweep_{level:03d}_mv = 3.x\n" for level in range(55, 110, 5)))
    with pytest.raises(ValueError):
        curves.read_kick(log)


def test_revision_2_on_the_same_levels(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("".join(f"kick_sweep_{level:03d}_mv = 0.1\n" for level in range(55, 110, 5)))
    levels = [point[0] for point in curves.read_kick(log)]
    for corner in curves.CORNERS:
        assert [point[0] for point in curves.revision_2_kick(corner)] == levels
    assert curves.revision_2_kick("ss_cold")[3] == (0.70, 1.54)
    assert curves.revision_2_kick("ff_hot")[0] == (0.55, 10.73)


def test_kick_plot_written(tmp_path):
    for corner in curves.CORNERS:
        folder = tmp_path / "spec" / "kick_sweep" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(
            "".join(f"kick_sweep_{level:03d}_mv = 0.1\n" for level in range(55, 110, 5)))
        (folder / "cells.spice").write_text("* habix_slice\n")
    out = tmp_path / "kick_vin.png"
    curves.plot_kick(tmp_path, out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------

def write_histograms(run, **changed):
    folder = run / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    content = {"ramp_steps": 128, "ramp_model": [14, 16, 17, 17, 16, 18, 16, 14],
               "ramp_transistors": [14, 16, 17, 16, 17, 17, 18, 13], **changed}
    (folder / "histograms.json").write_text(json.dumps(content))
    return run


def test_density_counts(tmp_path):
    counts, steps = curves.read_density(write_histograms(tmp_path))
    assert steps == 128
    assert counts["ramp_model"][5] == 18 and counts["ramp_transistors"][6] == 18


def test_density_count_missing(tmp_path):
    run = write_histograms(tmp_path, ramp_transistors=[14, 16, 17, 16, 17, 17, 18])
    with pytest.raises(curves.CurveError, match="not 8 counts adding up to 128"):
        curves.read_density(run)


def test_density_without_transistors(tmp_path):
    run = write_histograms(tmp_path)
    path = run / "spec" / "model" / "tt" / "histograms.json"
    content = json.loads(path.read_text())
    del content["ramp_transistors"]
    path.write_text(json.dumps(content))
    with pytest.raises(curves.CurveError, match="not a model histogram file"):
        curves.read_density(run)


def test_density_missing_run(tmp_path):
    with pytest.raises(curves.CurveError, match="no model bench output"):
        curves.read_density(tmp_path)


# ------------------------------------------------------------------------------
# View of a run
# ------------------------------------------------------------------------------

def test_view_of_an_extracted_run(tmp_path):
    (tmp_path / "cells.spice").write_text("* habix_slice, extracted by Magic\n.subckt habix_slice a b\n")
    assert curves.view(tmp_path) == "extracted"


def test_view_of_a_schematic_run(tmp_path):
    (tmp_path / "cells.spice").write_text("* habix_slice\n.subckt habix_slice a b\n.ends\n")
    assert curves.view(tmp_path) == "schematic"


def test_view_without_a_netlist(tmp_path):
    with pytest.raises(curves.CurveError, match="no netlist"):
        curves.view(tmp_path)
