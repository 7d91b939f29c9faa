# ==============================================================================
# test_ramp.py : ramp code errors and transition levels
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from habix import ramp, waves

PERIOD     = 5e-9
FIRST_EDGE = 2.5e-9
STEPS      = 128
LSB        = 0.0625
RAMP_STEP  = LSB / 16


def ideal_codes():
    return np.arange(STEPS) // 16


def shifted_codes(shifts):
    # shifts[k - 1] moves transition k by that many ramp steps
    edges = 16 * np.arange(1, 8) + np.asarray(shifts)
    return np.array([np.count_nonzero(edges <= sample) for sample in range(STEPS)])


def write_ramp(path, codes, high=1.8, end=None):
    # Sample i is registered at the edge after its own and held until the next
    times, values = [0.0], [0]
    for sample, code in enumerate(codes):
        register = FIRST_EDGE + (sample + 1) * PERIOD
        times += [register + 0.10e-9, register + 0.15e-9]
        values += [values[-1], code]
    if end is None:
        end = FIRST_EDGE + (len(codes) + 1.8) * PERIOD
    times.append(end)
    values.append(values[-1])
    times, values = np.array(times), np.array(values)
    keep = times <= end
    columns = {"time": times[keep]}
    for bit in range(3):
        columns[f"v(code{bit})"] = high * ((values[keep] >> bit) & 1)
    waves.write(path, columns)
    return path


def run(capsys, path, *extra):
    argv = [str(path), "--period", str(PERIOD), "--first-edge", str(FIRST_EDGE),
            "--steps", str(STEPS), "--start", "0.55", "--stop", "1.05",
            "--refn", "0.55", "--refp", "1.05", "--vdd", "1.8", *extra]
    status = ramp.main(argv)
    lines = capsys.readouterr().out.splitlines()
    figures = {}
    for line in lines:
        if not line.startswith("error:"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, lines, figures


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_ideal_ramp(tmp_path, capsys):
    status, lines, figures = run(capsys, write_ramp(tmp_path / "ramp.txt", ideal_codes()))
    assert status == 0
    assert figures["code_errors"] == 0
    assert figures["transition_error_lsb"] == 0
    for k in range(1, 8):
        assert figures[f"transition{k}_v"] == pytest.approx(0.55 + k * LSB, abs=1e-9)
    assert lines[0] == "code_errors = 0"


def test_ramp_wider_than_references(tmp_path, capsys):
    # One LSB of overrange each side, still 16 samples an LSB
    codes = np.clip(np.arange(160) // 16 - 1, 0, 7)
    path = write_ramp(tmp_path / "ramp.txt", codes)
    _, _, figures = run(capsys, path, "--steps", "160", "--start", "0.4875", "--stop", "1.1125")
    assert figures["code_errors"] == 0
    assert figures["transition_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["transition1_v"] == pytest.approx(0.6125, abs=1e-9)


def test_every_transition_late_by_two_steps(tmp_path, capsys):
    codes = shifted_codes([2] * 7)
    _, _, figures = run(capsys, write_ramp(tmp_path / "ramp.txt", codes))
    assert figures["code_errors"] == 0
    assert figures["transition_error_lsb"] == pytest.approx(2 / 16)
    assert figures["transition4_v"] == pytest.approx(0.55 + 4 * LSB + 2 * RAMP_STEP, abs=1e-9)


@pytest.mark.parametrize("shifts", [[3, 0, 0, 0, 0, 0, -1], [1, 0, 0, 0, 0, 0, -3]],
                         ids=["worst_first", "worst_last"])
def test_worst_transition(tmp_path, capsys, shifts):
    _, _, figures = run(capsys, write_ramp(tmp_path / "ramp.txt", shifted_codes(shifts)))
    assert figures["transition_error_lsb"] == pytest.approx(3 / 16)


def test_code_that_drops_once(tmp_path, capsys):
    codes = ideal_codes()
    codes[40] = 1
    _, _, figures = run(capsys, write_ramp(tmp_path / "ramp.txt", codes))
    assert figures["code_errors"] == 1
    assert figures["transition_error_lsb"] == pytest.approx(1 / 16)


def test_code_two_off_and_falling_counts_once(tmp_path, capsys):
    codes = ideal_codes()
    codes[60] = 1
    _, _, figures = run(capsys, write_ramp(tmp_path / "ramp.txt", codes))
    assert figures["code_errors"] == 1


def test_code_two_above_then_falling_back(tmp_path, capsys):
    codes = ideal_codes()
    codes[50] = 5
    _, _, figures = run(capsys, write_ramp(tmp_path / "ramp.txt", codes))
    assert figures["code_errors"] == 2


def test_missing_code(tmp_path, capsys):
    codes = ideal_codes()
    codes[80:88] = 4
    codes[88:96] = 6
    _, _, figures = run(capsys, write_ramp(tmp_path / "ramp.txt", codes))
    assert figures["code_errors"] == 1
    assert figures["transition5_v"] == pytest.approx(figures["transition6_v"])


def test_bits_read_against_half_vdd(tmp_path, capsys):
    path = write_ramp(tmp_path / "ramp.txt", ideal_codes(), high=0.95)
    assert run(capsys, path)[2]["code_errors"] == 0
    _, _, figures = run(capsys, path, "--vdd", "2.0")
    assert figures["code_errors"] > 0


def test_transition_levels_count_a_bubble():
    # a code 0 inside code 1 counts below transition 1 only
    codes = ideal_codes()
    codes[20] = 0
    levels = ramp.transition_levels(codes, 0.55, RAMP_STEP)
    assert levels[0] == pytest.approx(0.55 + 17 * RAMP_STEP)
    assert levels[1] == pytest.approx(0.55 + 32 * RAMP_STEP)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def assert_failed(result, message):
    status, lines, _ = result
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("error:")
    assert message in lines[0]


def test_file_ends_before_last_read(tmp_path, capsys):
    last_read = FIRST_EDGE + (STEPS + 0.5) * PERIOD
    path = write_ramp(tmp_path / "ramp.txt", ideal_codes(), end=last_read - 0.1e-9)
    assert_failed(run(capsys, path), "before the last sample")


def test_file_ending_at_last_read(tmp_path, capsys):
    last_read = FIRST_EDGE + (STEPS + 0.5) * PERIOD
    path = write_ramp(tmp_path / "ramp.txt", ideal_codes(), end=last_read)
    assert run(capsys, path)[0] == 0


def test_missing_file(tmp_path, capsys):
    assert_failed(run(capsys, tmp_path / "absent.txt"), "no such file")


def test_garbled_line(tmp_path, capsys):
    path = write_ramp(tmp_path / "ramp.txt", ideal_codes())
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:30] + "#" + lines[100][31:]
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run(capsys, path), "ramp.txt:101")


def test_absent_column(tmp_path, capsys):
    path = tmp_path / "ramp.txt"
    waves.write(path, {"time": [0.0, 1e-6], "v(code0)": [0, 0], "v(code1)": [0, 0]})
    assert_failed(run(capsys, path), "no column v(code2)")


def test_bad_option(tmp_path, capsys):
    path = write_ramp(tmp_path / "ramp.txt", ideal_codes())
    assert_failed(run(capsys, path, "--period", "nan"), "--period")
    assert_failed(run(capsys, path, "--refp", "0.5"), "--refp")


def test_module_entry_point(tmp_path):
    project = Path(__file__).resolve().parents[1]
    result = subprocess.run([sys.executable, "-m", "habix.ramp", str(tmp_path / "absent.txt"),
                             "--period", "5e-9", "--first-edge", "0", "--start", "0.55",
                             "--stop", "1.05", "--refn", "0.55", "--refp", "1.05", "--vdd", "1.8"],
                            cwd=project, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stdout.startswith("error:")
