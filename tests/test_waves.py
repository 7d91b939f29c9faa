# ==============================================================================
# test_waves.py : wrdata reader and waveform helpers
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from habix import waves

CASES = Path(__file__).parent / "cases"

HEADER = " time           v(a)           i(v1)\n"


def write_text(tmp_path, text, name="table.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_reads_ngspice_table():
    table = waves.read(CASES / "wrdata_pulse.txt", ["v(a)", "I(VVDD)"])
    assert list(table) == ["time", "v(a)", "v(b)", "i(v1)", "i(vvdd)"]
    assert table["time"].size == 26
    assert table["time"][0] == pytest.approx(1.0001e-9, rel=1e-12)
    assert table["v(a)"][-1] == 1.8
    assert np.all(table["i(vvdd)"] == -1.8e-4)


def test_write_then_read(tmp_path):
    time = np.array([0.0, 1e-13, 2.5e-12, 1e-9])
    path = tmp_path / "round.txt"
    waves.write(path, {"time": time, "v(x)": [0.0, 0.1, -0.2, 1.8]})
    table = waves.read(path)
    assert np.allclose(table["time"], time, rtol=1e-9, atol=0)
    assert np.allclose(table["v(x)"], [0.0, 0.1, -0.2, 1.8], rtol=1e-9)


def test_error_is_value_error():
    assert issubclass(waves.WaveError, ValueError)


def test_missing_file(tmp_path):
    with pytest.raises(waves.WaveError, match="no such file"):
        waves.read(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("",                                                     "empty"),
    ("\n  \n",                                               "empty"),
    (HEADER,                                                 "no data rows"),
    (HEADER + " 0 0 0\n 1e-9 0.5\n",                         r"table.txt:3: 2 values"),
    (HEADER + " 0 0 0\n 1e-9 0.5 0 7\n",                     r"table.txt:3: 4 values"),
    (HEADER + " 0 0 0\n 1e-9 0.5 1.0e-3x\n",                 "'1.0e-3x' is not a number"),
    (HEADER + " 0 0 0\n 1e-9 nan 0\n",                       "not finite"),
    (HEADER + " 0 0 0\n 1e-9 0 0\n 1e-9 0 0\n",              r"table.txt:4: time 1e-09 does not increase"),
    (HEADER + " 0 0 0\n 2e-9 0 0\n 1e-9 0 0\n",              "does not increase"),
    (" v(a) i(v1)\n 0 0\n 1 1\n",                            "no time column"),
    (" 0 0 0\n 1e-9 0 0\n",                                  "vector names"),
    (" time v(a) v(a)\n 0 0 0\n",                            "repeated column v\\(a\\)"),
])
def test_bad_table(tmp_path, text, message):
    with pytest.raises(waves.WaveError, match=message):
        waves.read(write_text(tmp_path, text))


def test_absent_column(tmp_path):
    path = write_text(tmp_path, HEADER + " 0 0 0\n 1e-9 0 0\n")
    with pytest.raises(waves.WaveError, match=r"no column v\(code0\), v\(code1\)"):
        waves.read(path, ["v(a)", "v(code0)", "v(code1)"])


# ------------------------------------------------------------------------------
# Signal helpers
# ------------------------------------------------------------------------------

def test_value_at_uneven_steps():
    time = np.array([0.0, 1e-12, 1e-9, 4e-9])
    signal = np.array([0.0, 0.0, 1.0, -2.0])
    assert np.allclose(waves.value_at(time, signal, [0.5e-9, 2e-9, 4e-9]),
                       [0.499 / 0.999, 0.0, -2.0])


def test_value_at_outside_table():
    time = np.array([0.0, 1e-9])
    with pytest.raises(waves.WaveError):
        waves.value_at(time, np.zeros(2), [1.1e-9])
    with pytest.raises(waves.WaveError):
        waves.value_at(time, np.zeros(2), [-1e-12])


def test_value_at_rounded_end():
    time = np.array([0.0, 6.4499999e-7])
    assert waves.value_at(time, np.array([0.0, 1.0]), [6.45e-7])[0] == 1.0


def test_crossings_on_ngspice_edge():
    table = waves.read(CASES / "wrdata_pulse.txt")
    moments, directions = waves.crossings(table["time"], table["v(a)"], 0.9)
    assert moments == pytest.approx([1.025e-9], rel=1e-9)
    assert list(directions) == [1]


def test_crossings_both_directions():
    time = np.array([0.0, 1.0, 3.0, 4.0, 8.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0, 1.0])
    moments, directions = waves.crossings(time, signal, 1.0)
    assert moments == pytest.approx([0.5, 3.5])
    assert list(directions) == [1, -1]


def test_crossing_touching_level_is_not_counted_twice():
    time = np.arange(5.0)
    signal = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    moments, directions = waves.crossings(time, signal, 1.0)
    assert moments == pytest.approx([1.0, 3.0])
    assert list(directions) == [1, -1]


def test_average_uneven_steps():
    # A linear signal averages to its mid-window value, which a plain mean of
    # unevenly spaced samples would miss.
    time = np.concatenate((np.linspace(0, 1e-9, 200), [2e-9, 4e-9, 10e-9]))
    signal = 3.0 + 1e9 * time
    assert waves.average(time, signal, 0.3e-9, 7.3e-9) == pytest.approx(3.0 + 3.8, rel=1e-12)


def test_average_of_pulse():
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0])
    signal = np.array([0.0, 0.0, 4.0, 0.0, 0.0])
    assert waves.average(time, signal, 0.5, 9.5) == pytest.approx(4.0 / 9.0)
