# ==============================================================================
# test_power.py : supply power and bit activity
# ==============================================================================

import numpy as np
import pytest

from habix import power, waves

BITS  = [f"therm{k}" for k in range(7)] + [f"code{k}" for k in range(3)]
START = 20e-9
STOP  = 80e-9


def square(time, first_rise, width=5e-9, toggles=99):
    # Bit rises at first_rise, then alternates every width for toggles edges
    edges = first_rise + width * np.arange(toggles)
    return 1.8 * (np.searchsorted(edges, time, side="right") % 2)


def write_bench(path, currents=(-0.5e-3, -0.2e-3, 0.1e-3), quiet=None):
    # Fine steps near 31 ns and coarse ones elsewhere, as ngspice gives
    time = np.unique(np.concatenate((np.linspace(0, 100e-9, 401),
                                     np.linspace(30.05e-9, 31.95e-9, 300))))
    columns = {"time": time}
    for voltage, current, name in zip((1.8, 1.05, 0.55), currents, ("vdd", "refp", "refn")):
        columns[f"v({name})"] = np.full(time.size, voltage)
        columns[f"i(v{name})"] = np.full(time.size, current)
    for index, bit in enumerate(BITS):
        columns[f"v({bit})"] = square(time, 21e-9 + 0.3e-9 * index)
    for bit, values in (quiet or {}).items():
        columns[f"v({bit})"] = values(time)
    waves.write(path, columns)
    return path


def run(capsys, path, *extra):
    argv = [str(path), "--from", str(START), "--to", str(STOP), "--vdd", "1.8", *extra]
    status = power.main(argv)
    lines = capsys.readouterr().out.splitlines()
    return status, lines


def assert_failed(result, message):
    status, lines = result
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("error:")
    assert message in lines[0]


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_constant_supplies(tmp_path, capsys):
    # 1.8 V x 0.5 mA + 1.05 V x 0.2 mA delivered, 0.55 V x 0.1 mA taken back by REFN
    status, lines = run(capsys, write_bench(tmp_path / "power.txt"))
    assert status == 0
    assert lines == [lines[0]]
    name, value = lines[0].split(" = ")
    assert name == "power_mw"
    assert float(value) == pytest.approx(0.9 + 0.21 - 0.055, rel=1e-9)


def test_refn_sign(tmp_path, capsys):
    path = write_bench(tmp_path / "power.txt", currents=(0.0, 0.0, -0.2e-3))
    status, lines = run(capsys, path)
    assert lines == ["power_mw = 0.11"]


def test_average_over_uneven_steps(tmp_path, capsys):
    # VDD current ramps from 0 to 2 mA over the run, so the average over the
    # window is its value at the window's middle (50 ns, 1 mA).
    path = write_bench(tmp_path / "power.txt", currents=(0.0, 0.0, 0.0))
    table = waves.read(path)
    table["i(vvdd)"] = -2e-3 * table["time"] / 100e-9
    waves.write(path, table)
    status, lines = run(capsys, path)
    assert status == 0
    assert float(lines[0].split(" = ")[1]) == pytest.approx(1.8, rel=1e-6)


# ------------------------------------------------------------------------------
# Bit activity
# ------------------------------------------------------------------------------

def test_idle_bits_fail_the_bench(tmp_path, capsys):
    stuck = {"therm3": lambda time: square(time, 30e-9, toggles=1),
             "code2": lambda time: np.zeros(time.size)}
    result = run(capsys, write_bench(tmp_path / "power.txt", quiet=stuck))
    assert_failed(result, "therm3, code2 did not both rise and fall")


def test_toggles_outside_window_do_not_count(tmp_path, capsys):
    early = {"code0": lambda time: square(time, 2e-9, toggles=4)}
    assert_failed(run(capsys, write_bench(tmp_path / "power.txt", quiet=early)), "code0")


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    assert_failed(run(capsys, tmp_path / "absent.txt"), "no such file")


def test_truncated_file(tmp_path, capsys):
    path = write_bench(tmp_path / "power.txt")
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:200]) + lines[200][:40])
    assert_failed(run(capsys, path), "power.txt:201")


def test_window_past_the_end(tmp_path, capsys):
    path = write_bench(tmp_path / "power.txt")
    assert_failed(run(capsys, path, "--to", "120e-9"), "after the table ends")


def test_absent_column(tmp_path, capsys):
    path = write_bench(tmp_path / "power.txt")
    table = waves.read(path)
    del table["i(vrefn)"]
    waves.write(path, table)
    assert_failed(run(capsys, path), "no column i(vrefn)")


def test_empty_window(tmp_path, capsys):
    path = write_bench(tmp_path / "power.txt")
    assert_failed(run(capsys, path, "--from", "80e-9"), "--to must be later")


# ------------------------------------------------------------------------------
# Split by source
# ------------------------------------------------------------------------------

def test_split_by_source(tmp_path, capsys):
    status, lines = run(capsys, write_bench(tmp_path / "power.txt"),
                        "--supply", "vdd", "--supply", "refp", "--supply", "refn")
    assert status == 0
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["power_mw"]) == pytest.approx(1.055, rel=1e-9)
    assert float(figures["power_vdd_uw"]) == pytest.approx(900, rel=1e-9)
    assert float(figures["power_refp_uw"]) == pytest.approx(210, rel=1e-9)
    assert float(figures["power_refn_uw"]) == pytest.approx(-55, rel=1e-9)


def test_split_needs_every_named_source(tmp_path, capsys):
    path = write_bench(tmp_path / "power.txt")
    assert_failed(run(capsys, path, "--supply", "vdd", "--supply", "vdd_clk"), "no column v(vdd_clk)")
    assert_failed(run(capsys, path, "--supply", "vdd", "--supply", "vdd"), "named twice")
