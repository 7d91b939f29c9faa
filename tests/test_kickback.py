# ==============================================================================
# test_kickback.py : input node kickback and kickback ratio
# ==============================================================================

import numpy as np
import pytest

from habix import kickback, waves

PERIOD     = 5e-9
FIRST_EDGE = 1e-9
CYCLES     = 10


def node_wave(level, kicks):
    # kicks maps a cycle to its peak offset (V), reached 0.1 ns after the edge
    times, values = [0.0], [level]
    for cycle in range(1, CYCLES + 1):
        edge = FIRST_EDGE + (cycle - 1) * PERIOD
        times += [edge, edge + 0.1e-9, edge + 0.3e-9]
        values += [level, level + kicks.get(cycle, 0.0), level]
    times.append(FIRST_EDGE + CYCLES * PERIOD + 1e-9)
    values.append(level)
    return np.array(times), np.array(values)


def write_node(path, level, kicks, reference=None, end=None, others=None):
    time, node = node_wave(level, kicks)
    columns = {"time": time, "v(vin)": node}
    if reference is not None:
        columns["v(in_nmos)"] = node_wave(level, reference)[1]
    for name, (other_level, other_kicks) in (others or {}).items():
        columns[name] = node_wave(other_level, other_kicks)[1]
    if end is not None:
        keep = time <= end
        columns = {name: values[keep] for name, values in columns.items()}
    waves.write(path, columns)
    return path


def run(capsys, paths, *extra):
    argv = [*map(str, paths), "--node", "v(vin)", "--period", str(PERIOD),
            "--first-edge", str(FIRST_EDGE), "--cycles", "3", "8", *extra]
    status = kickback.main(argv)
    lines = capsys.readouterr().out.splitlines()
    figures = {}
    for line in lines:
        if not line.startswith("error:"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, lines, figures


def assert_failed(result, message):
    status, lines, _ = result
    assert status == 2
    assert len(lines) == 1 and lines[0].startswith("error:")
    assert message in lines[0]


# ------------------------------------------------------------------------------
# Node kick
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kicks", [{3: 3e-3, 5: -5e-3}, {3: -5e-3, 5: 3e-3}],
                         ids=["worst_last", "worst_first"])
def test_worst_kick_over_cycles(tmp_path, capsys, kicks):
    path = write_node(tmp_path / "vin_0p80.txt", 0.8, kicks)
    status, _, figures = run(capsys, [path])
    assert status == 0
    assert figures["kickback_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["kick_vin_0p80_mv"] == pytest.approx(5.0, abs=1e-6)


def test_cycles_outside_range_are_ignored(tmp_path, capsys):
    path = write_node(tmp_path / "vin.txt", 0.8, {2: 20e-3, 3: 1e-3, 8: 2e-3, 9: 30e-3})
    assert run(capsys, [path])[2]["kickback_mv"] == pytest.approx(2.0, abs=1e-6)


def test_kick_measured_from_own_level(tmp_path, capsys):
    low = write_node(tmp_path / "vin-0.60.txt", 0.6, {4: 2e-3})
    high = write_node(tmp_path / "vin-1.00.txt", 1.0, {6: -4e-3})
    for order in ([low, high], [high, low]):
        status, lines, figures = run(capsys, order)
        assert status == 0
        assert figures == pytest.approx({"kickback_mv": 4.0, "kick_vin_0_60_mv": 2.0,
                                         "kick_vin_1_00_mv": 4.0}, abs=1e-6)
        assert lines[0].startswith("kickback_mv = ")


def test_level_read_before_the_edge(tmp_path):
    # The node is 1 mV high until 10 ps before the edge, so only a level read
    # at 20 ps before it sees the full 4 mV step.
    edge = 1e-9
    time = np.array([0.0, edge - 10e-12, edge - 5e-12, edge + 0.5e-9, 3e-9])
    node = np.array([0.501, 0.501, 0.5, 0.497, 0.5])
    assert kickback.worst_kick(time, node, edge, 1e-9, (1, 1)) == pytest.approx(4e-3)


def test_stem_names():
    assert kickback.stem_name("runs/vin-0.60.txt") == "vin_0_60"
    assert kickback.stem_name("0p8.txt") == "file_0p8"


# ------------------------------------------------------------------------------
# Ratio
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("swap", [False, True], ids=["least_last", "least_first"])
def test_ratio_is_least_over_files(tmp_path, capsys, swap):
    first = write_node(tmp_path / "a.txt", 0.7, {4: 1e-3}, reference={4: -5e-3})
    second = write_node(tmp_path / "b.txt", 0.9, {5: -2e-3}, reference={6: 9e-3})
    paths = [second, first] if swap else [first, second]
    status, _, figures = run(capsys, paths, "--ratio", "--reference", "v(in_nmos)")
    assert status == 0
    assert figures["ratio"] == pytest.approx(4.5, rel=1e-6)
    assert figures["ratio_a"] == pytest.approx(5.0, rel=1e-6)


def test_ratio_with_quiet_node(tmp_path, capsys):
    path = write_node(tmp_path / "a.txt", 0.7, {}, reference={4: 5e-3})
    assert_failed(run(capsys, [path], "--ratio", "--reference", "v(in_nmos)"), "no kick")


def test_ratio_needs_reference(tmp_path, capsys):
    path = write_node(tmp_path / "a.txt", 0.7, {4: 1e-3})
    assert_failed(run(capsys, [path], "--ratio"), "--reference")


# ------------------------------------------------------------------------------
# Preamplifier outputs
# ------------------------------------------------------------------------------

OUTPUTS = ["--also", "v(xhabix.ap)", "--also", "v(xnmos.an)"]


@pytest.mark.parametrize("swap", [False, True], ids=["worst_last", "worst_first"])
def test_output_kick_is_worst_over_files(tmp_path, capsys, swap):
    first = write_node(tmp_path / "ratio_055.txt", 0.55, {4: 1e-3}, reference={4: 4e-3},
                       others={"v(xhabix.ap)": (1.1, {3: -6e-3}), "v(xnmos.an)": (1.2, {5: 2e-3})})
    second = write_node(tmp_path / "ratio_105.txt", 1.05, {4: 1e-3}, reference={4: 4e-3},
                        others={"v(xhabix.ap)": (1.1, {7: 3e-3}), "v(xnmos.an)": (1.2, {8: -9e-3})})
    paths = [second, first] if swap else [first, second]
    status, _, figures = run(capsys, paths, "--ratio", "--reference", "v(in_nmos)", *OUTPUTS)
    assert status == 0
    assert figures["ratio"] == pytest.approx(4.0, rel=1e-6)
    assert figures["kick_xhabix_ap_mv"] == pytest.approx(6.0, abs=1e-6)
    assert figures["kick_xhabix_ap_ratio_055_mv"] == pytest.approx(6.0, abs=1e-6)
    assert figures["kick_xhabix_ap_ratio_105_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["kick_xnmos_an_mv"] == pytest.approx(9.0, abs=1e-6)
    assert figures["kick_xnmos_an_ratio_055_mv"] == pytest.approx(2.0, abs=1e-6)


def test_output_kick_outside_cycles_ignored(tmp_path, capsys):
    path = write_node(tmp_path / "a.txt", 0.8, {4: 1e-3}, reference={4: 2e-3},
                      others={"v(xhabix.ap)": (1.1, {2: 50e-3, 9: 50e-3, 6: 1.5e-3})})
    figures = run(capsys, [path], "--ratio", "--reference", "v(in_nmos)", "--also", "v(xhabix.ap)")[2]
    assert figures["kick_xhabix_ap_mv"] == pytest.approx(1.5, abs=1e-6)


def test_output_kick_without_ratio(tmp_path, capsys):
    path = write_node(tmp_path / "a.txt", 0.8, {4: 1e-3}, others={"v(xhabix.an)": (1.1, {5: 2.5e-3})})
    status, _, figures = run(capsys, [path], "--also", "v(xhabix.an)")
    assert status == 0
    assert figures == pytest.approx({"kickback_mv": 1.0, "kick_a_mv": 1.0, "kick_xhabix_an_mv": 2.5,
                                     "kick_xhabix_an_a_mv": 2.5}, abs=1e-6)


def test_output_absent(tmp_path, capsys):
    path = write_node(tmp_path / "a.txt", 0.8, {4: 1e-3}, reference={4: 2e-3})
    assert_failed(run(capsys, [path], "--ratio", "--reference", "v(in_nmos)", "--also", "v(xhabix.ap)"),
                  "no column v(xhabix.ap)")


def test_output_named_twice(tmp_path, capsys):
    path = write_node(tmp_path / "a.txt", 0.8, {4: 1e-3}, others={"v(xhabix.ap)": (1.1, {5: 1e-3})})
    assert_failed(run(capsys, [path], "--also", "v(xhabix.ap)", "--also", "V(xhabix.ap)"), "twice")


def test_node_names():
    assert kickback.node_name("v(xhabix.ap)") == "xhabix_ap"
    assert kickback.node_name("V(XNMOS.AN)") == "xnmos_an"
    with pytest.raises(waves.WaveError):
        kickback.node_name("v(.)")


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_file_ends_inside_last_cycle(tmp_path, capsys):
    end = FIRST_EDGE + 8 * PERIOD - 1e-9
    path = write_node(tmp_path / "vin.txt", 0.8, {3: 1e-3}, end=end)
    assert_failed(run(capsys, [path]), "before cycle 8 ends")


def test_one_bad_file_fails_the_run(tmp_path, capsys):
    good = write_node(tmp_path / "good.txt", 0.8, {3: 1e-3})
    assert_failed(run(capsys, [good, tmp_path / "absent.txt"]), "no such file")


def test_garbled_line(tmp_path, capsys):
    path = write_node(tmp_path / "vin.txt", 0.8, {3: 1e-3})
    lines = path.read_text().splitlines()
    lines[5] = lines[5] + " 0.0"
    path.write_text("\n".join(lines) + "\n")
    assert_failed(run(capsys, [path]), "vin.txt:6")


def test_absent_node(tmp_path, capsys):
    path = write_node(tmp_path / "vin.txt", 0.8, {3: 1e-3})
    assert_failed(run(capsys, [path], "--node", "v(in_habix)"), "no column v(in_habix)")


def test_bad_cycles(tmp_path, capsys):
    path = write_node(tmp_path / "vin.txt", 0.8, {3: 1e-3})
    assert_failed(run(capsys, [path], "--cycles", "0", "4"), "--cycles")
    assert_failed(run(capsys, [path], "--cycles", "5", "4"), "--cycles")


def test_files_after_options(tmp_path, capsys):
    first = write_node(tmp_path / "a.txt", 0.7, {4: 1e-3})
    second = write_node(tmp_path / "b.txt", 0.9, {5: 3e-3})
    argv = [str(first), "--node", "v(vin)", "--cycles", "3", "8", str(second),
            "--period", str(PERIOD), "--first-edge", str(FIRST_EDGE)]
    assert kickback.main(argv) == 0
    assert capsys.readouterr().out.splitlines()[0] == "kickback_mv = 3"
