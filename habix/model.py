# ==============================================================================
# model.py : Habix behavioural model of the flash quantizer
# ==============================================================================

import json
import math

import numpy as np

from habix import ramp

SLICES      = 7
CODES       = SLICES + 1
REFN        = 0.55
REFP        = 1.05
LSB         = (REFP - REFN) / CODES
HALF_PERIOD = 2.5e-9
SOURCE_OHM  = 50.0
INPUT_TAU   = 1e3 * 1e-12      # 1 kohm into the 1 pF DAC node


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------

def ladder_taps(segments, source_ohm, refn=REFN, refp=REFP):
    # segments run from REFN up to REFP, eight of them for seven taps
    segments = np.asarray(segments, dtype=float)
    if segments.shape != (CODES,) or np.any(segments <= 0) or source_ohm < 0:
        raise ModelError("the ladder needs eight positive segments and a source resistance of at least 0")
    current = (refp - refn) / (2 * source_ohm + np.sum(segments))
    return refn + current * (source_ohm + np.cumsum(segments)[:-1])


def ladder_segments(taps, refn_node, refp_node, refn=REFN, source_ohm=SOURCE_OHM):
    # Segments from the node voltages of a ladder run, with the current that
    # the REFN source delivers through its 50 ohm.
    nodes = np.concatenate(([refn_node], np.asarray(taps, dtype=float), [refp_node]))
    current = (refn_node - refn) / source_ohm
    drops = np.diff(nodes)
    if current <= 0 or np.any(drops <= 0):
        raise ModelError("ladder nodes do not rise from REFN to REFP")
    return drops / current


# ------------------------------------------------------------------------------
# Decision time against overdrive
# ------------------------------------------------------------------------------

class DecisionTime:
    # Below the smallest overdrive measured, the time grows with ln(1/v) at the
    # slope of the two smallest points, as regeneration does.

    def __init__(self, taps, overdrives, rise, fall):
        self.taps = np.asarray(taps, dtype=float)
        self.overdrives = np.asarray(overdrives, dtype=float)
        self.rise = np.asarray(rise, dtype=float)
        self.fall = np.asarray(fall, dtype=float)
        shape = (self.taps.size, self.overdrives.size)
        if self.taps.size < 1 or self.overdrives.size < 2:
            raise ModelError("decision time needs at least one tap and two overdrives")
        if self.rise.shape != shape or self.fall.shape != shape:
            raise ModelError(f"decision times must be {shape[0]} taps by {shape[1]} overdrives")
        if np.any(self.overdrives <= 0) or np.any(np.diff(self.overdrives) <= 0):
            raise ModelError("overdrives must be positive and rising")
        if np.any(self.taps[1:] <= self.taps[:-1]):
            raise ModelError("decision taps must be rising")
        if not (np.all(self.rise > 0) and np.all(self.fall > 0)):
            raise ModelError("every decision time must be positive")

    def at_tap(self, table, tap):
        # linear in tap index between the measured taps
        return np.array([np.interp(tap, self.taps, column) for column in table.T])

    def time(self, tap, overdrive, rising):
        curve = self.at_tap(self.rise if rising else self.fall, tap)
        logs = np.log(self.overdrives)
        overdrive = np.abs(np.asarray(overdrive, dtype=float))
        with np.errstate(divide="ignore"):
            where = np.log(overdrive)
        slope = (curve[1] - curve[0]) / (logs[1] - logs[0])
        inside = np.interp(np.clip(where, logs[0], logs[-1]), logs, curve)
        below = curve[0] + slope * (where - logs[0])
        return np.where(where < logs[0], below, inside)


# ------------------------------------------------------------------------------
# Preamplifier settling
# ------------------------------------------------------------------------------

def preamp_filter(vin, tau, delay=HALF_PERIOD):
    # Each level is held from its step, a delay before its decision, until the
    # next step, and the preamplifier output follows it with one pole:
    # p[n] = u[n] + (p(step) - u[n]) exp(-delay / tau), where p(step) is
    # p[n-1] relaxed toward u[n-1] for the rest of the cycle. The output starts
    # settled on the first level. tau holds one time constant (s) a row of vin.
    vin = np.asarray(vin, dtype=float)
    tau = np.asarray(tau, dtype=float)
    rows = np.atleast_2d(vin)
    if rows.ndim != 2 or tau.shape not in ((), (rows.shape[0],)):
        raise ModelError("the preamplifier filter needs one time constant a row of levels")
    if np.any(tau < 0) or not np.all(np.isfinite(tau)) or delay <= 0 or delay > 2 * HALF_PERIOD:
        raise ModelError("the preamplifier filter needs time constants of at least 0 and a delay inside the cycle")
    with np.errstate(divide="ignore"):
        inside = np.where(tau > 0, np.exp(-delay / np.where(tau > 0, tau, 1.0)), 0.0)
        rest = np.where(tau > 0, np.exp(-(2 * HALF_PERIOD - delay) / np.where(tau > 0, tau, 1.0)), 0.0)
    inside = np.broadcast_to(inside, rows.shape[:1])
    rest = np.broadcast_to(rest, rows.shape[:1])

    output = np.empty_like(rows)
    if rows.shape[1] == 0:
        return output if vin.ndim > 1 else output[0]
    previous_level = rows[:, 0]
    previous_output = rows[:, 0]
    for sample in range(rows.shape[1]):
        level = rows[:, sample]
        at_step = previous_level + (previous_output - previous_level) * rest
        output[:, sample] = level + (at_step - level) * inside
        previous_level, previous_output = level, output[:, sample]
    return output if vin.ndim > 1 else output[0]


# ------------------------------------------------------------------------------
# Quantizer
# ------------------------------------------------------------------------------

class Quantizer:
    # Comparator k trips when P_k(VIN) + kick(VIN) + noise_k passes tap_k +
    # offset_k, where P_k is VIN through slice k's preamplifier pole and the
    # offset is the systematic offset plus the mismatch offset of the run that
    # measured it. The kick is the input-referred effect of the shared VIN
    # node's disturbance at each level, on the slice that trips there. A
    # decision that would flip its SR latch later than the half cycle leaves
    # the latch holding its last state.

    def __init__(self, taps, offsets, kick_levels=None, kick=None, noise_taps=None,
                 noise_rms=None, decision=None, preamp_taps=None, preamp_tau=None):
        self.taps = np.asarray(taps, dtype=float)
        self.offsets = np.asarray(offsets, dtype=float)
        if self.taps.shape != (SLICES,) or self.offsets.shape != (SLICES,):
            raise ModelError("taps and offsets need one value a slice")
        if kick is None:
            self.kick_levels, self.kick = np.array([REFN, REFP]), np.zeros(2)
        else:
            self.kick_levels = np.asarray(kick_levels, dtype=float)
            self.kick = np.asarray(kick, dtype=float)
            if (self.kick_levels.ndim != 1 or self.kick.shape != self.kick_levels.shape
                    or np.any(np.diff(self.kick_levels) <= 0)):
                raise ModelError("the kick needs rising levels and one value a level")
        if noise_rms is None:
            self.noise_taps, self.noise_rms = np.array([1.0]), np.zeros(1)
        else:
            self.noise_taps = np.asarray(noise_taps, dtype=float)
            self.noise_rms = np.asarray(noise_rms, dtype=float)
            if self.noise_taps.shape != self.noise_rms.shape or np.any(self.noise_rms < 0):
                raise ModelError("noise needs one rms value of at least 0 a tap")
        if preamp_tau is None:
            self.preamp_taps, self.preamp_tau = np.array([1.0]), np.zeros(1)
        else:
            self.preamp_taps = np.asarray(preamp_taps, dtype=float)
            self.preamp_tau = np.asarray(preamp_tau, dtype=float)
            if (self.preamp_taps.ndim != 1 or self.preamp_tau.shape != self.preamp_taps.shape
                    or np.any(np.diff(self.preamp_taps) <= 0) or np.any(self.preamp_tau < 0)):
                raise ModelError("the preamplifier needs rising taps and one time constant of at least 0 a tap")
        self.decision = decision
        for name in ("taps", "offsets", "kick_levels", "kick", "noise_rms", "preamp_tau"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise ModelError(f"{name} holds a value that is not finite")

    @property
    def thresholds(self):
        return self.taps + self.offsets

    def kick_at(self, vin):
        # linear between levels, held flat beyond the outer ones
        return np.interp(np.asarray(vin, dtype=float), self.kick_levels, self.kick)

    def noise_sigma(self):
        return np.interp(np.arange(1, SLICES + 1), self.noise_taps, self.noise_rms)

    def tau(self):
        return np.interp(np.arange(1, SLICES + 1), self.preamp_taps, self.preamp_tau)

    def bits(self, vin, rng=None):
        vin = np.asarray(vin, dtype=float)
        filtered = preamp_filter(np.tile(vin, (SLICES, 1)), self.tau())
        seen = filtered + self.kick_at(vin)
        if rng is not None:
            seen = seen + rng.standard_normal(seen.shape) * self.noise_sigma()[:, None]
        overdrive = seen - self.thresholds[:, None]
        wanted = overdrive > 0
        if self.decision is None:
            return wanted.T.astype(int)

        # SR latch, sample by sample
        late = np.zeros_like(wanted)
        for slice_index in range(SLICES):
            tap = slice_index + 1
            rise = self.decision.time(tap, overdrive[slice_index], rising=True)
            fall = self.decision.time(tap, overdrive[slice_index], rising=False)
            late[slice_index] = np.where(wanted[slice_index], rise, fall) > HALF_PERIOD * 1e9
        held = np.zeros_like(wanted)
        state = np.zeros(SLICES, dtype=bool)
        for sample in range(vin.size):
            changes = wanted[:, sample] != state
            state = np.where(changes & late[:, sample], state, wanted[:, sample])
            held[:, sample] = state
        return held.T.astype(int)

    def codes(self, vin, rng=None):
        return ones_count(self.bits(vin, rng))


def ones_count(bits):
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != SLICES:
        raise ModelError("the ones count needs seven bits a sample")
    return bits.sum(axis=1)


# ------------------------------------------------------------------------------
# Slow ramp and code density
# ------------------------------------------------------------------------------

def ramp_input(steps, start=REFN, stop=REFP, settle=True):
    # Each step lands half a cycle before its comparison through the DAC
    # node's time constant, so the node still lags by that part of a step.
    step = (stop - start) / steps
    vin = start + (np.arange(steps) + 0.5) * step
    if settle:
        vin = vin - step * math.exp(-HALF_PERIOD / INPUT_TAU)
    return vin, step


def histogram(codes):
    return np.bincount(np.asarray(codes), minlength=CODES)


def ramp_levels(quantizer, steps=128, start=REFN, stop=REFP, settle=True, rng=None):
    vin, step = ramp_input(steps, start, stop, settle)
    codes = quantizer.codes(vin, rng)
    return ramp.transition_levels(codes, start, step), histogram(codes)


def ideal_levels():
    return REFN + np.arange(1, CODES) * LSB


def worst_gap_lsb(levels, reference):
    levels, reference = np.asarray(levels, dtype=float), np.asarray(reference, dtype=float)
    if levels.shape != (SLICES,) or reference.shape != (SLICES,):
        raise ModelError("a gap needs seven levels on each side")
    return float(np.max(np.abs(levels - reference)) / LSB)


# ------------------------------------------------------------------------------
# Sine SNDR
# ------------------------------------------------------------------------------

def sine_input(samples, cycles, amplitude=(REFP - REFN) / 2, centre=(REFP + REFN) / 2, phase=0.1):
    if math.gcd(samples, cycles) != 1 or not 0 < cycles < samples / 2:
        raise ModelError("a coherent sine needs cycles prime to the samples and below Nyquist")
    return centre + amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def sndr_db(codes, cycles):
    # every bin but DC and the signal's, up to Nyquist
    codes = np.asarray(codes, dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if not 0 < cycles < spectrum.size - 1:
        raise ModelError("the signal bin lies outside the band")
    signal = spectrum[cycles]
    rest = np.sum(spectrum[1:]) - signal
    if signal <= 0 or rest <= 0:
        raise ModelError("the spectrum has no signal or no error")
    return 10 * math.log10(signal / rest)


def sine_sndr(quantizer, samples=4096, cycles=127, rng=None):
    return sndr_db(quantizer.codes(sine_input(samples, cycles), rng), cycles)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def field(params, name, shape=None):
    if name not in params:
        raise ModelError(f"parameter file has no {name}")
    try:
        value = np.asarray(params[name], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not numeric") from None
    if shape is not None and value.shape != shape:
        raise ModelError(f"parameter {name} has shape {value.shape}, not {shape}")
    if not np.all(np.isfinite(value)):
        raise ModelError(f"parameter {name} holds a value that is not finite")
    return value


def load_params(path):
    try:
        with open(path) as source:
            params = json.load(source)
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(params, dict):
        raise ModelError(f"{path}: not a parameter file")
    return params


def from_params(params, ladder=True, kick=True, noise=True, decision=True, preamp=True):
    segments = field(params, "segments_ohm", (CODES,))
    source = float(field(params, "source_ohm", ()))
    offsets = field(params, "offsets_v", (SLICES,))
    taps = ladder_taps(segments, source) if ladder else ideal_levels()
    options = {}
    if kick:
        options["kick_levels"] = field(params, "kick_levels_v")
        options["kick"] = field(params, "kick_v", options["kick_levels"].shape)
    if noise:
        options["noise_taps"] = field(params, "noise_taps")
        options["noise_rms"] = field(params, "noise_rms_v", options["noise_taps"].shape)
    if preamp:
        options["preamp_taps"] = field(params, "preamp_taps")
        options["preamp_tau"] = field(params, "preamp_tau_ns", options["preamp_taps"].shape) * 1e-9
    if decision:
        options["decision"] = DecisionTime(field(params, "decision_taps"), field(params, "decision_overdrive_v"),
                                           field(params, "decision_rise_ns"), field(params, "decision_fall_ns"))
    return Quantizer(taps, offsets, **options)
