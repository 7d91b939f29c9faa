# ==============================================================================
# model_bench.py : block runs, parameters and figures of the model
# ==============================================================================

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from habix import model, ramp, spicelog, waves

ROOT  = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
WORKERS   = 2

# Clock of every testbench
PERIOD     = 5e-9
FIRST_EDGE = 1e-9
CLK_FALL   = 3.475e-9
EDGE       = 50e-12

# Whole-circuit ramp, as in the ramp testbench
RAMP_STEPS      = 128
RAMP_STEP       = (model.REFP - model.REFN) / RAMP_STEPS
RAMP_FIRST_EDGE = 21e-9

# Trip search
TRIP_ROUNDS = 12
TRIP_SPAN   = 0.16
TRIP_STOP   = 8.5e-9

# Kick staircase, one level a slice at its ideal transition, and its playback
KICK_LEAD          = 2
KICK_HOLD          = 3
PLAYBACK_STEP      = 20e-12
PLAYBACK_TOLERANCE = 30e-6

# Preamplifier step response
PREAMP_STEP    = 0.002
PREAMP_EARLY   = 24.9e-9
PREAMP_SETTLED = 29.9e-9
PREAMP_STOP    = 30e-9
PREAMP_DRIFT   = 0.01

# Decision time against overdrive, with trip points to 20 uV
DECISION_TAPS   = (1, 4, 7)
DECISION_ROUNDS = 14
OVERDRIVES_UV   = (300, 1000, 3000, 10000, 30000)

# Model runs
SINE_SAMPLES = 4096
SINE_CYCLES  = 127
NOISE_SEED   = 7


# ------------------------------------------------------------------------------
# Environment and decks
# ------------------------------------------------------------------------------

class Setting:
    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT")
                   if not environ.get(name)]
        if missing:
            raise waves.WaveError(f"no {', '.join(missing)} in the environment; run under signoff")
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.cells = str(Path(environ["PDK_ROOT"]) / CELLS)
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.seed = environ.get("SIGNOFF_SEED", "")
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
        except ValueError:
            raise waves.WaveError(f"SIGNOFF_VDD '{environ['SIGNOFF_VDD']}' is not a number") from None
        for path in (self.header, self.netlist, self.cells):
            if not Path(path).is_file():
                raise waves.WaveError(f"{path}: no such file")
        if not self.folder.is_dir():
            raise waves.WaveError(f"{self.folder}: no such folder")

    def values(self):
        return {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": str(ROOT), "CELLS": self.cells}


def fill(template, values):
    text = template
    for name, value in values.items():
        text = text.replace("{{" + name + "}}", str(value))
    if "{{" in text:
        start = text.index("{{")
        raise waves.WaveError(f"deck placeholder {text[start:text.index('}}', start) + 2]} has no value")
    return text


def deck(name, values):
    return fill((DECKS / f"{name}.sp").read_text(), values)


def from_testbench(setting, name, cells=False):
    # A testbench of bench/ as it stands, with the run's header and netlist
    # below its banner and its own includes made absolute. Its supply
    # parameter comes from the header. A command deck includes the kit's
    # standard cells itself.
    front = [f".include {setting.header}", f".include {setting.netlist}"]
    if cells:
        front.append(f".include {setting.cells}")
    source = (ROOT / "bench" / f"{name}.sp").read_text().splitlines()
    if "" not in source:
        raise waves.WaveError(f"bench/{name}.sp: no blank line after its banner")
    banner = source.index("")
    lines = source[:banner] + [""] + front
    for line in source[banner:]:
        if line.startswith(".param vdd="):
            continue
        if line.startswith(".include "):
            path = line.split(None, 1)[1].strip()
            line = f".include {(ROOT / 'bench' / path).resolve()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def noise_deck(setting):
    return from_testbench(setting, "noise")


def ramp_deck(setting):
    return from_testbench(setting, "ramp", cells=True)


def kick_source(levels):
    # Level j holds from its step to the next, and is judged in its last cycle
    points = [f"vsrc   vsrc   0      pwl 0 {levels[0]:.7f}"]
    judged = []
    for index, level in enumerate(levels):
        first = 0 if index == 0 else KICK_LEAD + KICK_HOLD * index
        last = KICK_LEAD + KICK_HOLD * (index + 1) - 1
        judged.append(last)
        if index:
            change = CLK_FALL + (first - 1) * PERIOD
            points.append(f"+ {change:.4e} {levels[index - 1]:.7f} {change + EDGE:.4e} {level:.7f}")
    stop = FIRST_EDGE + (judged[-1] + 1) * PERIOD
    return "\n".join(points), judged, stop


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(folder, name, text):
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text(SPICEINIT)
    (where / f"{name}.sp").write_text(text)
    log = where / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise waves.WaveError(f"{log}: ngspice stopped with status {status}")
    problem = spicelog.failure(log.read_text(errors="replace"))
    if problem:
        raise waves.WaveError(f"{log}: {problem}")
    return where


def simulate_chains(folder, chains):
    # One worker a chain. A deck is made when its turn comes, so it can use the
    # results of the runs before it in its chain.
    runs = {}

    def work(chain):
        for name, make in chain:
            runs[name] = simulate(folder, name, make(runs))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for future in [pool.submit(work, chain) for chain in chains]:
            future.result()
    return runs


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------

def check_trip(log, k, trip, rounds, what="slice"):
    # a search that ran against its span's edge found no trip point
    centre = model.REFN + k * model.LSB
    if abs(trip - centre) > TRIP_SPAN - 2 * TRIP_SPAN / 2 ** rounds:
        raise waves.WaveError(f"{log}: {what} {k} found no trip point within {TRIP_SPAN * 1e3:g} mV of {centre:g} V")


def read_trips(log):
    # ladder nodes in uV above the REFN source
    names = ["refp_uv", "refn_uv"] + [f"tap{k}_uv" for k in range(1, 8)] + [f"trip{k}_mv" for k in range(1, 8)]
    figures = spicelog.read_figures(log, names)
    node = {name: model.REFN + figures[f"{name}_uv"] * 1e-6 for name in ["refp", "refn"] + [f"tap{k}" for k in range(1, 8)]}
    taps = np.array([node[f"tap{k}"] for k in range(1, 8)])
    trips = np.array([figures[f"trip{k}_mv"] for k in range(1, 8)]) / 1e3
    for k, trip in enumerate(trips, 1):
        check_trip(log, k, trip, TRIP_ROUNDS)
    return {"refp_v": node["refp"], "refn_v": node["refn"], "taps_v": taps, "trips_v": trips}


def read_decision(log):
    names = []
    for k in DECISION_TAPS:
        for edge in ("rise", "fall"):
            names.append(f"trip_tap{k}_{edge}_mv")
            names += [f"delay_tap{k}_{edge}_{overdrive}uv_ns" for overdrive in OVERDRIVES_UV]
    figures = spicelog.read_figures(log, names)
    table = {}
    for edge in ("rise", "fall"):
        rows = []
        for k in DECISION_TAPS:
            check_trip(log, k, figures[f"trip_tap{k}_{edge}_mv"] / 1e3, DECISION_ROUNDS, "tap")
            row = [figures[f"delay_tap{k}_{edge}_{overdrive}uv_ns"] for overdrive in OVERDRIVES_UV]
            for overdrive, delay in zip(OVERDRIVES_UV, row):
                if delay <= 0:
                    raise waves.WaveError(f"{log}: slice at tap {k} did not decide ({edge}) "
                                          f"{overdrive} uV past its trip point")
            rows.append(row)
        table[edge] = np.array(rows)
    return table


def read_noise(log):
    # Input-referred total at each tap: the preamplifier's part and the
    # comparator's own, divided by the preamplifier's gain, in quadrature
    names = ["input_noise_mv"] + [f"total_noise_tap{k}_mv" for k in DECISION_TAPS]
    figures = spicelog.read_figures(log, names)
    rms = np.array([figures[f"total_noise_tap{k}_mv"] for k in DECISION_TAPS]) / 1e3
    if np.any(rms < 0):
        raise waves.WaveError(f"{log}: a negative noise figure")
    return rms


def read_preamp(log):
    # The output must have settled within 1 % of its change over the last
    # 5 ns, or the 63 % point was read against a level still moving.
    names = [f"{kind}_tap{k}{unit}" for k in DECISION_TAPS
             for kind, unit in (("tau", "_ns"), ("gain", ""), ("drift", "_uv"))]
    figures = spicelog.read_figures(log, names)
    taus = []
    for k in DECISION_TAPS:
        tau, gain = figures[f"tau_tap{k}_ns"], figures[f"gain_tap{k}"]
        if tau <= 0:
            raise waves.WaveError(f"{log}: preamplifier at tap {k} never reached 63 % of its step")
        if gain <= 0:
            raise waves.WaveError(f"{log}: preamplifier at tap {k} has a gain of {gain:g}")
        change = gain * PREAMP_STEP * 1e6
        if abs(figures[f"drift_tap{k}_uv"]) > PREAMP_DRIFT * change:
            raise waves.WaveError(f"{log}: preamplifier at tap {k} had not settled by "
                                  f"{PREAMP_SETTLED * 1e9:g} ns")
        taus.append(tau)
    return np.array(taus)


def corners(x, y, tolerance):
    # Fewest samples whose straight lines stay within the tolerance of every
    # sample, first and last kept. Each PWL corner is a simulator breakpoint.
    keep, start = [0], 0
    while start < x.size - 1:
        end = start + 1
        while end + 1 < x.size:
            span = slice(start, end + 2)
            chord = y[start] + (y[end + 1] - y[start]) * (x[span] - x[start]) / (x[end + 1] - x[start])
            if np.max(np.abs(y[span] - chord)) > tolerance:
                break
            end += 1
        keep.append(end)
        start = end
    return np.array(keep)


def kick_playback(path, judged):
    # Each slice's end of the VIN wire against the source, from the two cycles
    # that end its level's judged cycle, shifted onto the trip search's two
    # decisions. The clock paths of both testbenches are alike, so the CLK
    # source edges align the two runs.
    names = ["time", "v(vsrc)"] + [f"v(xdut.vin_{k})" for k in range(1, 8)]
    table = waves.read(path, names)
    time = table["time"]
    grid = np.arange(0, TRIP_STOP + PLAYBACK_STEP / 2, PLAYBACK_STEP)
    sources = []
    for index, cycle in enumerate(judged):
        k = index + 1
        shift = (cycle - 1) * PERIOD
        kick = waves.value_at(time, table[f"v(xdut.vin_{k})"] - table["v(vsrc)"], grid + shift)
        kept = corners(grid, kick, PLAYBACK_TOLERANCE)
        points = [f"{moment:.4e} {value:.7f}" for moment, value in zip(grid[kept], kick[kept])]
        lines = [f"vk{k}    k{k}     s{k}     pwl("]
        lines += ["+ " + " ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
        lines.append("+ )")
        sources.append("\n".join(lines))
    return sources


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def trip_params(trips):
    segments = model.ladder_segments(trips["taps_v"], trips["refn_v"], trips["refp_v"])
    return {"segments_ohm": segments.tolist(), "source_ohm": model.SOURCE_OHM,
            "taps_v": trips["taps_v"].tolist(), "trips_v": trips["trips_v"].tolist(),
            "offsets_v": (trips["trips_v"] - trips["taps_v"]).tolist()}


def trip_lag(tau_ns):
    # The trip search steps its input one ramp step at the CLK falling edge,
    # half a cycle before the decision, so an unsettled preamplifier makes a
    # trip point read high by the part of the step still missing. The model
    # filters its own input, so this part is taken off the offsets.
    return RAMP_STEP * np.exp(-model.HALF_PERIOD / (np.asarray(tau_ns, dtype=float) * 1e-9))


def trips_deck(setting, kicks=None):
    if kicks is None:
        kicks = [f"vk{k}    k{k}     s{k}     dc 0" for k in range(1, 8)]
    values = dict(setting.values(), STEP=f"{RAMP_STEP:.8f}", SPAN=TRIP_SPAN, ROUNDS=TRIP_ROUNDS)
    values.update({f"KICK{k}": kick for k, kick in enumerate(kicks, 1)})
    return deck("trips", values)


def kick_deck(setting):
    source, _, stop = kick_source(model.ideal_levels())
    return deck("kick", dict(setting.values(), SOURCE=source, STOP=f"{stop:.4e}"))


def decision_deck(setting):
    overdrives = " ".join(str(value) for value in OVERDRIVES_UV)
    return deck("decision", dict(setting.values(), SPAN=TRIP_SPAN, ROUNDS=DECISION_ROUNDS, OVERDRIVES=overdrives))


def preamp_deck(setting):
    return deck("preamp", dict(setting.values(), STEP=PREAMP_STEP, EARLY=f"{PREAMP_EARLY:.4e}",
                               SETTLED=f"{PREAMP_SETTLED:.4e}", STOP=f"{PREAMP_STOP:.4e}"))


def playback_deck(setting, runs):
    _, judged, _ = kick_source(model.ideal_levels())
    return trips_deck(setting, kick_playback(runs["kick"] / "kick.txt", judged))


def block_chains(setting):
    # The whole-circuit kick run and the trip search that plays it back take
    # about as long as the other three block runs together.
    kick = [("kick", lambda runs: kick_deck(setting)),
            ("kicktrips", lambda runs: playback_deck(setting, runs))]
    slices = [("trips", lambda runs: trips_deck(setting)),
              ("preamp", lambda runs: preamp_deck(setting)),
              ("decision", lambda runs: decision_deck(setting)),
              ("noise", lambda runs: noise_deck(setting))]
    return kick, slices


def block_params(runs):
    trips = read_trips(runs["trips"] / "trips.log")
    params = trip_params(trips)

    # input-referred kick at each slice's own level
    kicked = read_trips(runs["kicktrips"] / "kicktrips.log")
    params["kick_levels_v"] = model.ideal_levels().tolist()
    params["kick_v"] = (trips["trips_v"] - kicked["trips_v"]).tolist()

    # slice offsets without the trip search's settling lag
    tau_ns = read_preamp(runs["preamp"] / "preamp.log")
    params["preamp_taps"] = list(DECISION_TAPS)
    params["preamp_tau_ns"] = tau_ns.tolist()
    lag = trip_lag(np.interp(np.arange(1, 8), DECISION_TAPS, tau_ns))
    params["trip_lag_v"] = lag.tolist()
    params["offsets_v"] = (np.asarray(params["offsets_v"]) - lag).tolist()

    noise_rms = read_noise(runs["noise"] / "noise.log")
    params["noise_taps"] = list(DECISION_TAPS)
    params["noise_rms_v"] = noise_rms.tolist()

    delays = read_decision(runs["decision"] / "decision.log")
    params["decision_taps"] = list(DECISION_TAPS)
    params["decision_overdrive_v"] = [overdrive * 1e-6 for overdrive in OVERDRIVES_UV]
    params["decision_rise_ns"] = delays["rise"].tolist()
    params["decision_fall_ns"] = delays["fall"].tolist()
    return params


def write_json(path, content, command):
    content = dict(content, generated_by=f"python3 -m habix.model_bench {command}, from the run's own simulations")
    with open(path, "w") as output:
        json.dump(content, output, indent=1)
        output.write("\n")


def stamp(params, setting):
    return dict(params, corner=setting.corner, seed=setting.seed, vdd=setting.vdd)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def transistor_levels(folder, vdd):
    options = ["--period", "5e-9", "--first-edge", str(RAMP_FIRST_EDGE), "--steps", str(RAMP_STEPS),
               "--start", str(model.REFN), "--stop", str(model.REFP), "--refn", str(model.REFN),
               "--refp", str(model.REFP), "--vdd", str(vdd)]
    figures = ramp.measure(ramp.parser().parse_args([str(folder / "ramp.txt")] + options))
    levels = np.array([figures[f"transition{k}_v"] for k in range(1, 8)])
    return levels, figures["code_errors"]


def bench_model(setting):
    # the whole-circuit ramp takes as long as all the block runs
    kick, slices = block_chains(setting)
    runs = simulate_chains(setting.folder, [[("ramp", lambda runs: ramp_deck(setting))], kick + slices])
    params = stamp(block_params(runs), setting)
    write_json(setting.folder / "params.json", params, "model")

    quantizer = model.from_params(params)
    levels, counts = model.ramp_levels(quantizer, RAMP_STEPS)
    _, noisy = model.ramp_levels(quantizer, RAMP_STEPS, rng=np.random.default_rng(NOISE_SEED))
    measured, code_errors = transistor_levels(runs["ramp"], setting.vdd)
    measured_counts = np.diff(np.concatenate(([0], np.round((measured - model.REFN) / RAMP_STEP), [RAMP_STEPS])))
    write_json(setting.folder / "histograms.json", {
        "ramp_steps": RAMP_STEPS, "ramp_start_v": model.REFN, "ramp_stop_v": model.REFP,
        "ramp_model": counts.tolist(), "ramp_model_noise": noisy.tolist(),
        "ramp_transistors": measured_counts.astype(int).tolist(),
    }, "model")

    figures = {"transition_gap_lsb": model.worst_gap_lsb(levels, measured),
               "ramp_code_errors": int(code_errors)}
    for k in range(1, 8):
        figures[f"model_transition{k}_v"] = float(levels[k - 1])
        figures[f"transistor_transition{k}_v"] = float(measured[k - 1])
    for k, tau in zip(DECISION_TAPS, params["preamp_tau_ns"]):
        figures[f"preamp_tau_tap{k}_ns"] = float(tau)
    return figures


def bench_sndr(setting):
    runs = simulate_chains(setting.folder, block_chains(setting))
    params = stamp(block_params(runs), setting)
    write_json(setting.folder / "params.json", params, "sndr")

    quantizer = model.from_params(params)
    seed = NOISE_SEED + (int(setting.seed) if setting.seed.isdigit() else 0)
    codes = quantizer.codes(model.sine_input(SINE_SAMPLES, SINE_CYCLES), np.random.default_rng(seed))
    sndr = model.sndr_db(codes, SINE_CYCLES)
    levels, counts = model.ramp_levels(quantizer, RAMP_STEPS)
    write_json(setting.folder / "histograms.json", {
        "sine_samples": SINE_SAMPLES, "sine_cycles": SINE_CYCLES, "sine_model": model.histogram(codes).tolist(),
        "ramp_steps": RAMP_STEPS, "ramp_start_v": model.REFN, "ramp_stop_v": model.REFP,
        "ramp_model": counts.tolist(),
    }, "sndr")
    return {"sndr_db": sndr}


def bench_levels(setting):
    runs = simulate_chains(setting.folder, [[("trips", lambda runs: trips_deck(setting))]])
    params = stamp(trip_params(read_trips(runs["trips"] / "trips.log")), setting)
    write_json(setting.folder / "params.json", params, "levels")

    quantizer = model.from_params(params, kick=False, noise=False, decision=False, preamp=False)
    levels, counts = model.ramp_levels(quantizer, RAMP_STEPS)
    write_json(setting.folder / "histograms.json", {
        "ramp_steps": RAMP_STEPS, "ramp_start_v": model.REFN, "ramp_stop_v": model.REFP,
        "ramp_model": counts.tolist(),
    }, "levels")

    figures = {"level_error_lsb": model.worst_gap_lsb(levels, model.ideal_levels())}
    for k in range(1, 8):
        figures[f"model_transition{k}_v"] = float(levels[k - 1])
    return figures


BENCHES = {"model": bench_model, "sndr": bench_sndr, "levels": bench_levels}


def parser():
    options = waves.FigureParser(prog="python3 -m habix.model_bench",
                                 description="Block runs, parameters and figures of the behavioural model.")
    options.add_argument("bench", choices=sorted(BENCHES))
    return options


def measure(args):
    return BENCHES[args.bench](Setting())


def main(argv=None):
    return waves.run(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
