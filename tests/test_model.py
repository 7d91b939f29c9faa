# ==============================================================================
# test_model.py : behavioural model and its parameter file
# ==============================================================================

import json
import math

import numpy as np
import pytest

from habix import model

LSB       = 0.0625
RAMP_STEP = 0.5 / 128
IDEAL     = 0.55 + LSB * np.arange(1, 8)


def ideal_quantizer(**options):
    return model.Quantizer(model.ladder_taps([1000.0] * 8, 0.0), np.zeros(7), **options)


def fitted_sndr_db(codes, cycles):
    # Least-squares sine fit at the known frequency, apart from the FFT
    phase = 2 * np.pi * cycles * np.arange(codes.size) / codes.size
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(codes.size)])
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ weights
    return 10 * math.log10((weights[0] ** 2 + weights[1] ** 2) / 2 / np.mean(residual ** 2))


def params_file(tmp_path, **changes):
    params = {
        "segments_ohm": [1000.0] * 8, "source_ohm": 50.0, "offsets_v": [0.0] * 7,
        "kick_levels_v": IDEAL.tolist(), "kick_v": [0.0] * 7,
        "noise_taps": [1, 4, 7], "noise_rms_v": [0.0005] * 3,
        "decision_taps": [1, 4, 7], "decision_overdrive_v": [0.001, 0.01],
        "decision_rise_ns": [[1.4, 1.2]] * 3, "decision_fall_ns": [[1.3, 1.1]] * 3,
        "preamp_taps": [1, 4, 7], "preamp_tau_ns": [0.8, 0.6, 0.5],
    }
    params.update(changes)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    return path


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

def test_ideal_ladder_taps():
    assert model.ladder_taps([1000.0] * 8, 0.0) == pytest.approx(IDEAL, abs=1e-12)


def test_ladder_with_both_sources():
    # 0.5 V over 8 kohm and two 50 ohm sources
    taps = model.ladder_taps([1000.0] * 8, 50.0)
    assert taps[0] == pytest.approx(0.55 + 0.5 * 1050 / 8100, abs=1e-9)
    assert taps[6] == pytest.approx(1.05 - 0.5 * 1050 / 8100, abs=1e-9)
    assert taps[3] == pytest.approx(0.8, abs=1e-12)


def test_unequal_segment_moves_taps_above_it():
    segments = [1000.0] * 8
    segments[0] = 1100.0
    taps = model.ladder_taps(segments, 0.0)
    assert taps[0] == pytest.approx(0.55 + 0.5 * 1100 / 8100)
    assert taps[1] == pytest.approx(0.55 + 0.5 * 2100 / 8100)


def test_segments_from_ladder_nodes():
    segments = np.array([990.0, 1000, 1010, 1000, 995, 1005, 1000, 1000])
    taps = model.ladder_taps(segments, 50.0)
    current = 0.5 / (100 + segments.sum())
    refn_node, refp_node = 0.55 + 50 * current, 1.05 - 50 * current
    assert model.ladder_segments(taps, refn_node, refp_node) == pytest.approx(segments, rel=1e-9)


def test_segments_need_rising_nodes():
    taps = model.ladder_taps([1000.0] * 8, 50.0)[::-1]
    with pytest.raises(model.ModelError):
        model.ladder_segments(taps, 0.553, 1.047)


# ------------------------------------------------------------------------------
# Transition levels on the ramp
# ------------------------------------------------------------------------------

def test_ideal_levels_on_the_ramp():
    levels, counts = model.ramp_levels(ideal_quantizer())
    assert levels == pytest.approx(IDEAL, abs=1e-12)
    assert counts.tolist() == [16] * 8


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
def test_offset_moves_its_level(sign):
    offsets = np.zeros(7)
    offsets[2] = sign * 4 * RAMP_STEP
    levels, _ = model.ramp_levels(model.Quantizer(IDEAL, offsets))
    expected = IDEAL.copy()
    expected[2] += sign * 4 * RAMP_STEP
    assert levels == pytest.approx(expected, abs=1e-12)


def test_kick_lowers_the_levels():
    # VIN seen 4 steps high trips every slice 4 steps early
    quantizer = ideal_quantizer(kick_levels=IDEAL, kick=np.full(7, 4 * RAMP_STEP))
    levels, _ = model.ramp_levels(quantizer)
    assert levels == pytest.approx(IDEAL - 4 * RAMP_STEP, abs=1e-12)


def test_kick_against_vin():
    quantizer = ideal_quantizer(kick_levels=[0.6, 1.0], kick=[0.01, -0.01])
    assert quantizer.kick_at([0.5, 0.6, 0.8, 1.0, 1.1]) == pytest.approx([0.01, 0.01, 0, -0.01, -0.01])


def test_input_lag_on_the_ramp():
    # The DAC node still lags by exp(-2.5) of a step at the comparison
    vin, step = model.ramp_input(128)
    assert step == pytest.approx(RAMP_STEP)
    assert vin[0] == pytest.approx(0.55 + step / 2 - step * math.exp(-2.5))


@pytest.mark.parametrize("worst", [0, 6], ids=["worst_first", "worst_last"])
def test_worst_gap(worst):
    levels = IDEAL.copy()
    levels[worst] += 3 * RAMP_STEP
    levels[6 - worst] -= RAMP_STEP
    assert model.worst_gap_lsb(levels, IDEAL) == pytest.approx(3 / 16)
    assert model.worst_gap_lsb(IDEAL, levels) == pytest.approx(3 / 16)


def test_gap_needs_seven_levels():
    with pytest.raises(model.ModelError):
        model.worst_gap_lsb(IDEAL[:6], IDEAL[:6])


# ------------------------------------------------------------------------------
# Ones count, noise and decision time
# ------------------------------------------------------------------------------

def test_ones_count_with_a_bubble():
    bits = np.array([[1, 0, 1, 0, 0, 0, 0], [1, 1, 1, 1, 1, 1, 1], [0] * 7])
    assert model.ones_count(bits).tolist() == [2, 7, 0]


def test_noise_between_taps():
    quantizer = ideal_quantizer(noise_taps=[1, 4, 7], noise_rms=[0.3e-3, 0.6e-3, 0.9e-3])
    assert quantizer.noise_sigma() == pytest.approx(np.arange(3, 10) * 0.1e-3)


def test_noise_spreads_a_held_level():
    quantizer = ideal_quantizer(noise_taps=[1, 7], noise_rms=[2e-3, 2e-3])
    vin = np.full(20000, IDEAL[3] + 2e-3)
    high = np.mean(quantizer.bits(vin, np.random.default_rng(1))[:, 3])
    assert high == pytest.approx(0.841, abs=0.01)


def decision(rise, fall):
    return model.DecisionTime([1, 7], [1e-3, 1e-2], [rise, rise], [fall, fall])


def test_decision_time_below_the_table():
    # ln(1/v) at the slope of the two smallest overdrives
    times = decision([2.0, 1.5], [2.0, 1.5])
    assert times.time(4, 1e-4, rising=True) == pytest.approx(2.5)
    assert times.time(4, 1e-2, rising=True) == pytest.approx(1.5)
    assert times.time(4, -1e-3, rising=False) == pytest.approx(2.0)


def test_late_decision_holds_the_latch():
    # rising decisions come after the half cycle below 0.63 mV of overdrive
    quantizer = ideal_quantizer(decision=decision([2.4, 1.9], [1.0, 0.8]))
    vin = IDEAL[3] + np.array([-0.01, 1e-4, 2e-3, -1e-4])
    assert quantizer.bits(vin)[:, 3].tolist() == [0, 0, 1, 0]
    assert ideal_quantizer().bits(vin)[:, 3].tolist() == [0, 1, 1, 0]


# ------------------------------------------------------------------------------
# Preamplifier filter
# ------------------------------------------------------------------------------

def test_step_after_one_tau_reaches_63_percent():
    # the decision comes one time constant after the step
    tau = model.HALF_PERIOD
    output = model.preamp_filter([0.0, 1.0, 1.0], tau)
    assert output[0] == 0.0
    assert output[1] == pytest.approx(1 - math.exp(-1), abs=1e-12)
    assert output[1] == pytest.approx(0.632, abs=1e-3)
    # one more whole cycle, three time constants in all
    assert output[2] == pytest.approx(1 - math.exp(-3), abs=1e-12)


def test_falling_step_and_own_tau_a_row():
    output = model.preamp_filter([[1.0, 0.0], [1.0, 0.0]], [model.HALF_PERIOD, model.HALF_PERIOD / 2])
    assert output[0, 1] == pytest.approx(math.exp(-1), abs=1e-12)
    assert output[1, 1] == pytest.approx(math.exp(-2), abs=1e-12)


def test_zero_tau_passes_levels():
    levels = [0.6, 0.9, 0.7]
    assert model.preamp_filter(levels, 0.0) == pytest.approx(levels)


def test_filter_needs_good_tau():
    with pytest.raises(model.ModelError):
        model.preamp_filter([0.0, 1.0], -1e-9)
    with pytest.raises(model.ModelError):
        model.preamp_filter([[0.0, 1.0]] * 2, [1e-9] * 3)


def test_ramp_lag_through_the_filter():
    # A ramp of s a cycle lags by s a / (1 - b) once settled, where a is
    # exp(-2.5 ns / tau) and b exp(-5 ns / tau): 1.979 steps at 10 ns, so
    # every level moves up by two whole steps.
    tau = 10e-9
    ramp = 0.55 + RAMP_STEP * np.arange(64)
    lag = RAMP_STEP * math.exp(-0.25) / (1 - math.exp(-0.5))
    assert ramp[-1] - model.preamp_filter(ramp, tau)[-1] == pytest.approx(lag, rel=1e-9)
    quantizer = ideal_quantizer(preamp_taps=[1, 7], preamp_tau=[tau, tau])
    levels, _ = model.ramp_levels(quantizer, settle=False)
    plain, _ = model.ramp_levels(ideal_quantizer(), settle=False)
    assert levels - plain == pytest.approx(np.full(7, 2 * RAMP_STEP), abs=1e-12)


def test_tau_between_taps():
    quantizer = ideal_quantizer(preamp_taps=[1, 4, 7], preamp_tau=[0.3e-9, 0.6e-9, 0.9e-9])
    assert quantizer.tau() == pytest.approx(np.arange(3, 10) * 0.1e-9)


# ------------------------------------------------------------------------------
# Sine SNDR
# ------------------------------------------------------------------------------

def test_ideal_sndr():
    # A full-scale sine on an ideal 3-bit quantizer gives 19.52 dB, a little
    # below 6.02 N + 1.76 dB, which assumes an error uniform and apart from
    # the signal.
    quantizer = ideal_quantizer()
    codes = quantizer.codes(model.sine_input(4096, 127))
    assert model.sndr_db(codes, 127) == pytest.approx(fitted_sndr_db(codes.astype(float), 127), abs=0.01)
    assert model.sine_sndr(quantizer) == pytest.approx(19.52, abs=0.05)
    assert model.sine_sndr(quantizer) == pytest.approx(6.02 * 3 + 1.76, abs=0.5)


def test_offsets_lower_the_sndr():
    offsets = np.array([1, -1, 1, -1, 1, -1, 1]) * 0.4 * LSB
    assert model.sine_sndr(model.Quantizer(IDEAL, offsets)) < model.sine_sndr(ideal_quantizer()) - 1


def test_sine_must_be_coherent():
    with pytest.raises(model.ModelError):
        model.sine_input(4096, 128)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file(tmp_path):
    quantizer = model.from_params(model.load_params(params_file(tmp_path)))
    assert quantizer.thresholds == pytest.approx(model.ladder_taps([1000.0] * 8, 50.0))
    assert model.sine_sndr(quantizer, rng=np.random.default_rng(1)) > 19


def test_parameter_file_offsets_add_to_taps(tmp_path):
    offsets = [0.001, 0, 0, 0, 0, 0, -0.002]
    params = model.load_params(params_file(tmp_path, offsets_v=offsets))
    thresholds = model.from_params(params).thresholds
    taps = model.ladder_taps([1000.0] * 8, 50.0)
    assert thresholds[0] == pytest.approx(taps[0] + 0.001)
    assert thresholds[6] == pytest.approx(taps[6] - 0.002)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="no such file"):
        model.load_params(tmp_path / "params.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"segments_ohm": [1000, 1000,')
    with pytest.raises(model.ModelError, match="not a parameter file"):
        model.load_params(path)


def test_parameter_file_of_a_list(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("[1, 2, 3]")
    with pytest.raises(model.ModelError):
        model.load_params(path)


@pytest.mark.parametrize("changes", [
    {"offsets_v": [0.0] * 6},
    {"offsets_v": ["low"] + [0.0] * 6},
    {"segments_ohm": [1000.0] * 7 + [-5.0]},
    {"kick_v": [0.0] * 6},
    {"noise_rms_v": [0.0005, -0.0001, 0.0005]},
    {"decision_rise_ns": [[1.4, 1.2]] * 2},
    {"source_ohm": None},
    {"preamp_tau_ns": [0.8, 0.6]},
    {"preamp_tau_ns": [0.8, -0.6, 0.5]},
], ids=["short", "text", "negative_segment", "kick_short", "negative_noise", "decision_short", "null",
        "tau_short", "negative_tau"])
def test_bad_parameter(tmp_path, changes):
    with pytest.raises(model.ModelError):
        model.from_params(model.load_params(params_file(tmp_path, **changes)))


def test_missing_parameter(tmp_path):
    params = model.load_params(params_file(tmp_path))
    del params["offsets_v"]
    with pytest.raises(model.ModelError, match="no offsets_v"):
        model.from_params(params)


def test_parameter_not_finite(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(params_file(tmp_path).read_text().replace('"source_ohm": 50.0', '"source_ohm": NaN'))
    with pytest.raises(model.ModelError, match="not finite"):
        model.from_params(model.load_params(path))
