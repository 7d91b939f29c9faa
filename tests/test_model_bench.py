# ==============================================================================
# test_model_bench.py : block results and decks of the model benches
# ==============================================================================

import numpy as np
import pytest

from habix import model, model_bench, waves

IDEAL = 0.55 + 0.0625 * np.arange(1, 8)


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def trips_log(path, trips_mv):
    # ladder nodes in uV above 0.55 V, to six digits as ngspice echoes them
    current = 0.5 / 8100
    nodes = {"refn": 50 * current, "refp": 0.5 - 50 * current}
    nodes.update({f"tap{k}": current * (50 + 1000 * k) for k in range(1, 8)})
    lines = [f"{name}_uv = {volts * 1e6:.6g}" for name, volts in nodes.items()]
    lines += [f"trip{k}_mv = {trip:.6f}" for k, trip in enumerate(trips_mv, 1)]
    return write(path, lines)


# ------------------------------------------------------------------------------
# Trip points and ladder
# ------------------------------------------------------------------------------

def test_trip_points_and_offsets(tmp_path):
    trips_mv = IDEAL * 1e3 + np.array([3, 3, 3, 3, 3, 1, 0])
    trips = model_bench.read_trips(trips_log(tmp_path / "trips.log", trips_mv))
    params = model_bench.trip_params(trips)
    assert params["segments_ohm"] == pytest.approx([1000.0] * 8, rel=1e-5)
    assert params["taps_v"][0] == pytest.approx(0.55 + 0.5 * 1050 / 8100, abs=1e-7)
    taps = model.ladder_taps([1000.0] * 8, 50.0)
    assert params["offsets_v"] == pytest.approx(trips_mv / 1e3 - taps, abs=1e-6)
    quantizer = model.from_params(params, kick=False, noise=False, decision=False, preamp=False)
    assert quantizer.thresholds == pytest.approx(trips_mv / 1e3, abs=1e-6)


@pytest.mark.parametrize("slice_index", [0, 6], ids=["first", "last"])
@pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])
def test_trip_at_the_span_edge(tmp_path, slice_index, side):
    # 12 rounds over 320 mV end 0.039 mV inside the span when the slice never flips
    trips_mv = IDEAL * 1e3
    trips_mv[slice_index] += side * (160 - 0.039)
    with pytest.raises(waves.WaveError, match=f"slice {slice_index + 1} found no trip point"):
        model_bench.read_trips(trips_log(tmp_path / "trips.log", trips_mv))


def test_trip_log_missing_a_slice(tmp_path):
    path = trips_log(tmp_path / "trips.log", IDEAL * 1e3)
    path.write_text(path.read_text().replace("trip5_mv", "trip5_v"))
    with pytest.raises(waves.WaveError, match="no trip5_mv"):
        model_bench.read_trips(path)


# ------------------------------------------------------------------------------
# Decision time and noise
# ------------------------------------------------------------------------------

def decision_lines(delay=lambda k, edge, overdrive: 1.5 - 0.01 * k - 1e-5 * overdrive, trips_mv=IDEAL * 1e3):
    lines = []
    for edge in ("rise", "fall"):
        for k in (1, 4, 7):
            lines.append(f"trip_tap{k}_{edge}_mv = {trips_mv[k - 1] + 2.5:.6f}")
            lines += [f"delay_tap{k}_{edge}_{overdrive}uv_ns = {delay(k, edge, overdrive):.6f}"
                      for overdrive in model_bench.OVERDRIVES_UV]
    return lines


def test_decision_table(tmp_path):
    table = model_bench.read_decision(write(tmp_path / "decision.log", decision_lines()))
    assert table["rise"].shape == (3, len(model_bench.OVERDRIVES_UV))
    assert table["rise"][2, 0] == pytest.approx(1.5 - 0.07 - 1e-5 * model_bench.OVERDRIVES_UV[0])


def test_decision_that_did_not_flip(tmp_path):
    lines = decision_lines(lambda k, edge, overdrive: -1 if (k, edge, overdrive) == (4, "fall", 300) else 1.2)
    with pytest.raises(waves.WaveError, match="tap 4 did not decide"):
        model_bench.read_decision(write(tmp_path / "decision.log", lines))


def test_decision_trip_at_the_span_edge(tmp_path):
    trips_mv = IDEAL * 1e3
    trips_mv[6] -= 160 - 0.005 + 2.5
    with pytest.raises(waves.WaveError, match="tap 7 found no trip point"):
        model_bench.read_decision(write(tmp_path / "decision.log", decision_lines(trips_mv=trips_mv)))


def noise_lines(totals, comparator=0.9):
    # the comparator's own figure at its input sits beside each total
    lines = []
    for k, total in zip((1, 4, 7), totals):
        lines += [f"noise_tap{k}_nmos_mv = {comparator}", f"comparator_noise_tap{k}_mv = {comparator / 3}",
                  f"total_noise_tap{k}_mv = {total}"]
    return lines + [f"input_noise_mv = {max(totals)}"]


def test_noise_is_the_input_referred_total(tmp_path):
    rms = model_bench.read_noise(write(tmp_path / "noise.log", noise_lines([0.52, 0.45, 0.48])))
    assert rms == pytest.approx([0.52e-3, 0.45e-3, 0.48e-3])


def test_noise_keeps_the_tap_order(tmp_path):
    rms = model_bench.read_noise(write(tmp_path / "noise.log", noise_lines([0.3, 0.6, 0.9])))
    assert list(rms) == pytest.approx([0.3e-3, 0.6e-3, 0.9e-3])
    rms = model_bench.read_noise(write(tmp_path / "noise.log", noise_lines([0.9, 0.6, 0.3])))
    assert list(rms) == pytest.approx([0.9e-3, 0.6e-3, 0.3e-3])


def test_noise_without_a_figure(tmp_path):
    # the noise testbench prints no input_noise_mv unless every tap decided
    lines = noise_lines([0.5, 0.5, 0.5])[:-1]
    with pytest.raises(waves.WaveError, match="no input_noise_mv"):
        model_bench.read_noise(write(tmp_path / "noise.log", lines))


def test_noise_without_a_tap_total(tmp_path):
    lines = [line for line in noise_lines([0.5, 0.5, 0.5]) if not line.startswith("total_noise_tap4")]
    with pytest.raises(waves.WaveError, match="total_noise_tap4_mv"):
        model_bench.read_noise(write(tmp_path / "noise.log", lines))


def test_noise_garbled(tmp_path):
    lines = [line.replace("= 0.45", "= abc") for line in noise_lines([0.52, 0.45, 0.48])]
    with pytest.raises(waves.WaveError):
        model_bench.read_noise(write(tmp_path / "noise.log", lines))


# ------------------------------------------------------------------------------
# Preamplifier time constant
# ------------------------------------------------------------------------------

def preamp_lines(tau=(0.9, 0.7, 0.6), gain=(4.0, 4.5, 5.0), drift=(2.0, -3.0, 1.0)):
    lines = []
    for index, k in enumerate((1, 4, 7)):
        lines += [f"tau_tap{k}_ns = {tau[index]}", f"gain_tap{k} = {gain[index]}",
                  f"drift_tap{k}_uv = {drift[index]}"]
    return lines


def test_preamp_time_constants(tmp_path):
    taus = model_bench.read_preamp(write(tmp_path / "preamp.log", preamp_lines()))
    assert taus == pytest.approx([0.9, 0.7, 0.6])


@pytest.mark.parametrize("change, message", [
    ({"tau": (0.9, -1, 0.6)}, "tap 4 never reached 63 %"),
    ({"gain": (4.0, 4.5, -5.0)}, "tap 7 has a gain"),
    ({"drift": (100.0, 0.0, 0.0)}, "tap 1 had not settled"),
    ({"drift": (0.0, 0.0, -120.0)}, "tap 7 had not settled"),
], ids=["no_crossing", "negative_gain", "drift_up", "drift_down"])
def test_preamp_run_rejected(tmp_path, change, message):
    # 1 % of a 2 mV step at a gain of 4 to 5 is 80 to 100 uV
    with pytest.raises(waves.WaveError, match=message):
        model_bench.read_preamp(write(tmp_path / "preamp.log", preamp_lines(**change)))


def test_preamp_log_missing_a_tap(tmp_path):
    with pytest.raises(waves.WaveError, match="tau_tap7_ns"):
        model_bench.read_preamp(write(tmp_path / "preamp.log", preamp_lines()[:-3]))


def test_trip_lag_of_a_step():
    # a step read half a cycle after it, through 2.5 ns: exp(-1) of a step is missing
    assert model_bench.trip_lag([2.5]) == pytest.approx([model_bench.RAMP_STEP * 0.36788], rel=1e-4)
    assert model_bench.trip_lag([0.5, 1.0])[0] < model_bench.trip_lag([0.5, 1.0])[1]


# ------------------------------------------------------------------------------
# Kick staircase and playback
# ------------------------------------------------------------------------------

def test_kick_staircase():
    source, judged, stop = model_bench.kick_source(IDEAL)
    assert judged == [4, 7, 10, 13, 16, 19, 22]
    assert stop == pytest.approx(1e-9 + 23 * 5e-9)
    lines = source.splitlines()
    assert lines[0].endswith("pwl 0 0.6125000")
    # level 2 steps in on the CLK falling edge that ends cycle 4
    assert lines[1].split()[1:] == ["2.3475e-08", "0.6125000", "2.3525e-08", "0.6750000"]


def test_corners_hold_a_line_to_two_points():
    x = np.linspace(0, 1, 101)
    assert model_bench.corners(x, 3 * x + 1, 1e-9).tolist() == [0, 100]


def test_corners_within_tolerance():
    x = np.linspace(0, 8.5e-9, 426)
    y = 0.03 * np.exp(-((x - 1.1e-9) / 5e-11) ** 2) - 0.005 * np.sin(x / 1e-9)
    kept = model_bench.corners(x, y, 30e-6)
    assert kept[0] == 0 and kept[-1] == x.size - 1
    assert kept.size < x.size / 2
    assert np.max(np.abs(np.interp(x, x[kept], y[kept]) - y)) <= 30e-6


def test_playback_of_the_kick(tmp_path):
    # VIN 2 mV above the source in every judged cycle of slice 3
    _, judged, stop = model_bench.kick_source(IDEAL)
    time = np.linspace(0, stop, 5001)
    columns = {"time": time, "v(vsrc)": np.full(time.size, 0.7)}
    for k in range(1, 8):
        columns[f"v(xdut.vin_{k})"] = 0.7 + (0.002 if k == 3 else 0.0) + 0 * time
    path = tmp_path / "kick.txt"
    waves.write(path, columns)
    sources = model_bench.kick_playback(path, judged)
    assert len(sources) == 7
    assert sources[2].startswith("vk3    k3     s3     pwl(")
    values = [float(word) for line in sources[2].splitlines()[1:-1] for word in line.split()[2::2]]
    assert values == pytest.approx([0.002] * len(values))


def test_playback_of_a_short_run(tmp_path):
    _, judged, _ = model_bench.kick_source(IDEAL)
    time = np.linspace(0, 50e-9, 101)
    columns = {"time": time, "v(vsrc)": 0.7 + 0 * time}
    columns.update({f"v(xdut.vin_{k})": 0.7 + 0 * time for k in range(1, 8)})
    waves.write(tmp_path / "kick.txt", columns)
    with pytest.raises(waves.WaveError):
        model_bench.kick_playback(tmp_path / "kick.txt", judged)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_fill_leaves_no_placeholder():
    assert model_bench.fill("x {{A}} {{A}}", {"A": 1}) == "x 1 1"
    with pytest.raises(waves.WaveError, match="{{B}}"):
        model_bench.fill("x {{A}} {{B}}", {"A": 1})


class Setting:
    header = "/run/header.spice"
    netlist = "/run/cells.spice"
    cells = "/kit/cells.spice"

    def values(self):
        return {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": "/project", "CELLS": "/kit/cells.spice"}


@pytest.mark.parametrize("name", ["noise", "ramp"])
def test_deck_from_a_testbench(name):
    lines = {"noise": model_bench.noise_deck, "ramp": model_bench.ramp_deck}[name](Setting()).splitlines()
    assert lines[0].startswith("* ===") and lines[1] == f"* {name}.sp" + lines[1][len(name) + 5:]
    includes = [line for line in lines if line.startswith(".include")]
    assert includes[:2] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert (".include /kit/cells.spice" in includes) == (name == "ramp")
    assert all(line.split()[1].startswith("/") and "../" not in line for line in includes)
    assert not any(line.startswith(".param vdd=") for line in lines)


def test_ramp_deck_holds_the_whole_circuit():
    lines = model_bench.ramp_deck(Setting()).splitlines()
    assert any(line.endswith("/spice/habix_top.spice") for line in lines)
    assert any(line.endswith("/bench/ramp_vin.inc") for line in lines)


@pytest.mark.parametrize("name", ["trips", "kick", "decision", "preamp"])
def test_decks_are_filled(name):
    setting = Setting()
    text = {"trips": model_bench.trips_deck, "kick": model_bench.kick_deck,
            "decision": model_bench.decision_deck, "preamp": model_bench.preamp_deck}[name](setting)
    assert "{{" not in text
    assert ".include /run/header.spice" in text


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_bench_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["levels"]) == 2
    assert capsys.readouterr().out.startswith("error: no SIGNOFF_HEADER")


def test_unknown_bench(capsys):
    assert model_bench.main(["ramp"]) == 2
    assert capsys.readouterr().out.startswith("error:")


def test_setting_with_a_missing_netlist(tmp_path):
    environ = {"SIGNOFF_HEADER": str(write(tmp_path / "header.spice", ["* tt"])),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_VDD": "1.8", "PDK_ROOT": "/opt/pdk"}
    with pytest.raises(waves.WaveError, match="cells.spice: no such file"):
        model_bench.Setting(environ)
